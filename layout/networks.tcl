# Section network layouts

# Each cell is mirrored about x = 0: the P half on the left, the N half on the
# right. Arrays sit in the top row, devices in the bottom row, and the nets run on
# Metal3 trunks in the channel between them.

# Arrays from the axis outwards: instance, cell, A and B nets of the P half
set arrays(real_pole_net) {
    CF cap_trim_real_pole {OP VN}
}
set arrays(biquad_low_q_net) {
    C1 cap_trim_low_q_c1 {XA XB}
    C2 cap_trim_low_q_c2 {OP VN}
}
set arrays(biquad_high_q_net) {
    C1 cap_trim_high_q_c1 {XA XB}
    C2 cap_trim_high_q_c2 {OP VN}
}

# P and N names of each net
set pairs(real_pole_net) {IP IN OP ON VN VP MIP MIN GIP GIN MFP MFN}
set pairs(biquad_low_q_net) {IP IN OP ON VN VP R1P R1N XA XB}
set pairs(biquad_high_q_net) {IP IN GP GN OP ON VN VP R1P R1N G1P G1N M2P M2N M3P M3N XA XB}

# Channel trunks, top first, as P names; the nets in full run across both halves.
# The arrays' nets come first, so that their landings stay clear of the devices'
# drops. Each C1 half array reaches both X nodes, so XA and XB run in full, one
# pitch apart, the only place where the halves differ.
set channel(real_pole_net) {OP VN IP MIP GIP MFP WC WCB GS GSB VDD VSS}
set channel(biquad_low_q_net) {XA XB OP VN IP R1P WC WCB VDD VSS}
set channel(biquad_high_q_net) {XA XB OP VN IP GP R1P G1P M2P M3P WC WCB GS GSB VDD VSS}
set full {XA XB WC WCB GS GSB VDD VSS}

# Devices of the P half from the axis outwards. MOS: name, type, fingers of 10 um,
# and drain gate source bulk. Resistor: name, units, unit length, and the nets at
# its inner and outer ends. Each T-gate sits at the end of its resistor that barely moves.
set devices(real_pole_net) {
    mos SGI n 6  {GIP GS VN VSS}
    mos SGI p 12 {GIP GSB VN VDD}
    res RGI 8 19.41 {GIP MIP}
    mos SI n 14  {MIP WC VN VSS}
    mos SI p 28  {MIP WCB VN VDD}
    res RIN 1 15.93 {MIP IP}
    res RF 1 20.63 {OP MFP}
    mos SF n 14  {MFP WC VN VSS}
    mos SF p 28  {MFP WCB VN VDD}
    res RGF 8 19.41 {MFP VN}
}
set devices(biquad_low_q_net) {
    res R2 1 10.18 {XA VN}
    res R3 1 20.63 {XA OP}
    mos S1 n 14  {R1P WC XA VSS}
    mos S1 p 28  {R1P WCB XA VDD}
    res R1 1 20.63 {R1P IP}
}
set devices(biquad_high_q_net) {
    res R3 1 6.77 {XA M3P}
    mos S3 n 36  {M3P WC VN VSS}
    mos S3 p 72  {M3P WCB VN VDD}
    res RG3 8 18.73 {M3P VN}
    res R2 1 9.79 {OP M2P}
    mos S2 n 26  {M2P WC XA VSS}
    mos S2 p 52  {M2P WCB XA VDD}
    res RG2 2 15.60 {M2P XA}
    res R1 1 9.79 {IP R1P}
    mos S1 n 26  {R1P WC XA VSS}
    mos S1 p 52  {R1P WCB XA VDD}
    res RG 2 20.63 {GP G1P}
    mos SG n 8   {G1P GS XA VSS}
    mos SG p 16  {G1P GSB XA VDD}
}

set ports {IP IN GP GN OP ON VP VN WC WCB GS GSB VDD VSS}
# the arrays' Metal3 trunks, top first
set thin_nets {VSS VDD T3 T2 T1 T0 TB3 TB2 TB1 TB0}

# Draw one cell a run, named by NETWORK: a second gds write in one run of Magic
# leaves pSD out of the rppd cells that the first one wrote.
if {![info exists env(NETWORK)] || ![info exists devices($env(NETWORK))]} {
    puts stderr "networks: set NETWORK to one of [lsort [array names devices]]"
    exit 1
}

# Spacings. The array gap leaves room for an inner array's two TopMetal1 drops, the
# axis gap for the supplies' drops, and a 2 um unit has 1 um of space as in the op-amp.
set gap 3.0
set array_gap 12.0
set axis_gap 10.0
set trunk_pitch 1.0
set unit_pitch 3.0

drc off
units microns
snap internal
gds readonly true

# Round to the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc fail {message} {
    puts stderr "networks: $message"
    exit 1
}

# Generate a device, or copy one already generated; the generator names only the
# first instance of a cell, so copies come from getcell
proc generate {inst gen args} {
    global generated top
    box -5000um 0 -5000um 0
    set key [list $gen {*}$args]
    if {[info exists generated($key)]} {
        select clear
        select cell [getcell $generated($key)]
        identify $inst
    } else {
        magic::gencell sg13g2::$gen $inst {*}$args
        load $top
        set generated($key) [instance list celldef $inst]
    }
    select clear
    select cell $inst
    return [box values]
}

proc bounds {inst} {
    select clear
    select cell $inst
    set found [box values]
    select clear
    return $found
}

# Move an instance so its box is centred on x y
proc centre {inst x y} {
    lassign [bounds $inst] x1 y1 x2 y2
    select cell $inst
    move to [g [expr {$x - ($x2 - $x1) / 2.0}]]um [g [expr {$y - ($y2 - $y1) / 2.0}]]um
    return [bounds $inst]
}

# Metal4 from a landing up or down to the net's trunk
proc drop {net x y width} {
    global trunk_y reach
    set yt $trunk_y($net)
    pad via3 $x $y $width [expr {max($width, 0.3)}]
    rect m4 [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] [expr {$yt + ($yt > $y ? 0.25 : -0.25)}]
    pad via3 $x $yt $width 0.5
    lappend reach($net) [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]
}

# Metal3 stub from a pin at x y to a track, then the drop
proc pin {net x y track} {
    set x1 [expr {min($x, $track) - 0.15}]
    set x2 [expr {max(max($x, $track) + 0.15, $x1 + 0.6)}]
    rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    drop $net $track $y 0.3
}

# One MOS of a T-gate, ring top at y = 0, pins up to the channel. dir is 1 in the
# P half and -1 in the N half, so the N half's wiring mirrors the P half's.
proc mos {inst type nf nets x dir} {
    if {$type eq "n"} {
        lassign {0.45 sg13_hv_nmos} l gen
    } else {
        lassign {0.4 sg13_hv_pmos} l gen
    }
    lassign $nets drain gate source bulk
    lassign [generate $inst $gen w 10 l $l nf $nf guard 1 viasrc 90 viadrn 90 conn_gates 1] x1 y1 x2 y2
    set span [expr {$x2 - $x1}]
    set cx [expr {$x - $dir * $span / 2.0}]
    set cy [expr {-5.0 - 0.67}]
    centre $inst $cx $cy

    set pitch [expr {$l + 0.38}]
    set bar [expr {$cy + 5.22}]
    set y_out 1.2

    # strips, sources on the even ones
    set sources {}
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {lappend sources $xk} else {lappend drains $xk}
    }

    # drain and source straps, each with a 1 um drop a quarter span from the centre
    set quarter [expr {max(2.0, $span / 4.0)}]
    foreach {strips ya yb xl net} [list \
            $drains [expr {$cy + 0.4}] [expr {$cy + 4.0}] [expr {$cx - $dir * $quarter}] $drain \
            $sources [expr {$cy - 4.0}] [expr {$cy - 0.4}] [expr {$cx + $dir * $quarter}] $source] {
        foreach xk $strips {rect via2 [expr {$xk - 0.15}] $ya [expr {$xk + 0.15}] $yb}
        set lo [expr {min([lindex $strips 0] - 0.15, $xl - 0.5)}]
        set hi [expr {max([lindex $strips end] + 0.15, $xl + 0.5)}]
        rect m3 $lo $ya $hi $yb
        drop $net $xl [expr {($ya + $yb) / 2.0}] 1.0
    }

    # gate, from the top contact row over the finger next to the centre
    set xg [expr {$cx + $dir * 0.5 * $pitch}]
    rect m2 [expr {$xg - 0.15}] $bar [expr {$xg + 0.15}] [expr {$bar + 0.6}]
    pad via2 $xg [expr {$bar + 0.45}] 0.3 0.3
    rect m3 [expr {$xg - 0.15}] [expr {$bar + 0.3}] [expr {$xg + 0.15}] [expr {$y_out + 0.15}]
    drop $gate $xg $y_out 0.3

    # ring, from its top corner on the outer side
    set xb [expr {$cx - $dir * ($nf * $pitch / 2.0 + 0.44)}]
    rect m1 [expr {$xb - 0.15}] -0.16 [expr {$xb + 0.15}] [expr {$y_out + 0.3}]
    pad via1 $xb $y_out 0.3 0.6
    pad via2 $xb $y_out 0.3 0.6
    drop $bulk $xb $y_out 0.3
    return [expr {$x - $dir * $span}]
}

# Ends of a resistor unit's cell, top first, from its labels
proc unit_ends {def} {
    global top
    load $def
    select top cell
    lassign [box values] c1 c2
    set ends {}
    foreach name {R1 R2} {
        findlabel $name
        lassign [box values] lx ly
        lappend ends [list [expr {$lx - $c1}] [expr {$ly - $c2}]]
    }
    load $top
    return [lsort -real -decreasing -index 1 $ends]
}

# A row of straight rppd units in series with a dummy unit at each end, unit tops
# at y = 0. The dummies are shorted by Metal2 and tied to VSS, so LVS drops them.
proc res_row {name count length nets x dir} {
    global unit_pitch
    lassign $nets inner outer
    set parts [list ${name}_D1]
    for {set k 1} {$k <= $count} {incr k} {lappend parts ${name}_$k}
    lappend parts ${name}_D2
    set ends {}
    set k 0
    foreach part $parts {
        lassign [generate $part rppd w 2 l $length bar 0 guard 0] x1 y1 x2 y2
        set ux [expr {$x - $dir * (1.0 + $k * $unit_pitch)}]
        select cell $part
        move to [g [expr {$ux - 1.0}]]um [g [expr {$y1 - $y2}]]um
        lassign [bounds $part] x1 y1
        set pins {}
        foreach end [unit_ends [instance list celldef $part]] {
            lassign $end ex ey
            lappend pins [list [expr {$x1 + $ex}] [expr {$y1 + $ey}]]
        }
        lappend ends $pins
        incr k
    }

    # dummies
    foreach k [list 0 [expr {$count + 1}]] {
        lassign [lindex $ends $k] upper lower
        lassign $upper xa ya
        lassign $lower xb yb
        rect m2 [expr {$xa - 0.18}] [expr {$yb - 0.18}] [expr {$xa + 0.18}] [expr {$ya + 0.18}]
        pad via2 $xa $ya 0.3 0.3
        pin VSS $xa $ya $xa
    }

    # units joined bottom and top in turn
    for {set k 1} {$k < $count} {incr k} {
        set side [expr {$k % 2 == 1 ? 1 : 0}]
        lassign [lindex $ends $k $side] xa ya
        lassign [lindex $ends [expr {$k + 1}] $side] xb yb
        rect m2 $xa [expr {$ya - 0.18}] $xb [expr {$yb + 0.18}]
    }

    # ends: the inner at the first unit's top, the outer at the last unit's top or
    # bottom; a bottom end rises between the last unit and the dummy
    lassign [lindex $ends 1 0] xa ya
    pad via2 $xa $ya 0.3 0.3
    pin $inner $xa $ya $xa
    set side [expr {$count % 2 == 0 ? 0 : 1}]
    lassign [lindex $ends $count $side] xb yb
    pad via2 $xb $yb 0.3 0.3
    pin $outer $xb $yb [expr {$side == 0 ? $xb : $xb - $dir * $unit_pitch / 2.0}]
    return [expr {$x - $dir * (($count + 2) * $unit_pitch - 1.0)}]
}

# Box and label points of an array cell, in its own coordinates
proc array_geometry {cell} {
    global top thin_nets geometry
    load $cell
    select top cell
    set found [list box [box values]]
    foreach name [list A B {*}$thin_nets] {
        findlabel $name
        lassign [box values] lx1 ly1 lx2 ly2
        lappend found $name [list [expr {($lx1 + $lx2) / 2.0}] [expr {($ly1 + $ly2) / 2.0}]]
    }
    load $top
    set geometry($cell) $found
}

# Place an array with its VSS trunk at y_vss and its edge nearer the axis at
# x_inner; the N half's copy is mirrored. Return the placed box and the cell's own
# box, which map_point needs.
proc place_array {inst cell x_inner y_vss dir} {
    global geometry
    set geo $geometry($cell)
    lassign [dict get $geo box] c1 c2 c3 c4
    lassign [dict get $geo VSS] vx vy
    box 0 0 0 0
    select clear
    select cell [getcell $cell]
    identify $inst
    if {$dir < 0} {sideways}
    set width [expr {$c3 - $c1}]
    set x_left [expr {$dir > 0 ? $x_inner - $width : $x_inner}]
    move to [g $x_left]um [g [expr {$y_vss - ($vy - $c2)}]]um
    lassign [bounds $inst] x1 y1 x2 y2
    return [list $x1 $y1 $x2 $y2 $c1 $c2 $c3]
}

# A point of an array cell where the array is placed
proc map_point {placed dir point} {
    lassign $placed x1 y1 x2 y2 c1 c2 c3
    lassign $point px py
    set gx [expr {$dir > 0 ? $x1 + ($px - $c1) : $x2 - ($px - $c1)}]
    return [list $gx [expr {$y1 + ($py - $c2)}]]
}

proc build {cell} {
    global arrays pairs channel full devices ports thin_nets gap array_gap axis_gap
    global trunk_pitch top trunk_y reach geometry
    set top $cell
    load $cell
    puts "networks: $cell"

    # Net names by half
    foreach {p n} $pairs($cell) {
        set name_of($p,1) $p
        set name_of($p,-1) $n
        set name_of($n,1) $n
        set name_of($n,-1) $p
    }
    foreach net $full {
        if {[info exists name_of($net,1)]} continue
        set name_of($net,1) $net
        set name_of($net,-1) $net
    }

    # Channel trunk heights, the same for a net's P and N trunks
    set y 4.0
    foreach net [lreverse $channel($cell)] {
        set names [expr {$net in $full ? [list $net] : [list $name_of($net,1) $name_of($net,-1)]}]
        foreach name $names {
            set trunk_y($name) $y
            set reach($name) {}
        }
        set y [expr {$y + $trunk_pitch}]
    }
    set channel_top [expr {$y - $trunk_pitch}]

    # Devices, mirrored halves, clear of the supplies' drops on the axis
    foreach dir {1 -1} {
        set x [expr {-$dir * $axis_gap / 2.0}]
        set half [expr {$dir > 0 ? "P" : "N"}]
        foreach {kind base size length nets} $devices($cell) {
            set mapped {}
            foreach net $nets {
                if {[info exists name_of($net,$dir)]} {lappend mapped $name_of($net,$dir)} else {lappend mapped $net}
            }
            if {$kind eq "mos"} {
                set x [mos $base$half[string toupper $size] $size $length $mapped $x $dir]
            } else {
                set x [res_row $base$half $size $length $mapped $x $dir]
            }
            set x [expr {$x - $dir * $gap}]
        }
    }

    # Arrays, their VSS trunks aligned, above the channel
    set lowest 0
    foreach {inst array_cell nets} $arrays($cell) {
        array_geometry $array_cell
        lassign [dict get $geometry($array_cell) box] c1 c2
        lassign [dict get $geometry($array_cell) VSS] vx vy
        set lowest [expr {min($lowest, $c2 - $vy)}]
    }
    set y_vss [expr {$channel_top + 4.0 - $lowest}]
    foreach dir {1 -1} {
        set x_inner [expr {-$dir * $axis_gap / 2.0}]
        set half [expr {$dir > 0 ? "P" : "N"}]
        foreach {inst array_cell nets} $arrays($cell) {
            set placed [place_array $inst$half $array_cell $x_inner $y_vss $dir]
            lassign $placed x1 y1 x2 y2
            set outer_edge [expr {$dir > 0 ? $x1 : $x2}]

            # A and B out past the port side on TopMetal1, then down to the channel;
            # A turns further out, so the two never cross
            foreach port {A B} net $nets reach_out {6.5 2.5} {
                set net $name_of($net,$dir)
                lassign [map_point $placed $dir [dict get $geometry($array_cell) $port]] px py
                set xv [expr {$outer_edge - $dir * $reach_out}]
                rect m6 $px [expr {$py - 1.0}] [expr {$xv - $dir * 1.0}] [expr {$py + 1.0}]
                rect m6 [expr {$xv - 1.0}] [expr {$py + 1.0}] [expr {$xv + 1.0}] [expr {$trunk_y($net) - 1.0}]
                pad via5 $xv $trunk_y($net) 1.0 1.0
                pad via4 $xv $trunk_y($net) 0.6 0.6
                pad via3 $xv $trunk_y($net) 0.6 0.5
                lappend reach($net) [expr {$xv - 0.3}] [expr {$xv + 0.3}]
            }
            foreach name $thin_nets {
                set thin_y($name) [lindex [map_point $placed $dir [dict get $geometry($array_cell) $name]] 1]
            }
            set x_inner [expr {$outer_edge - $dir * $array_gap}]
            set span($dir) $outer_edge
        }
    }

    # Array control and supply trunks joined straight across every array
    foreach name $thin_nets {
        rect m3 [expr {$span(1) + 0.5}] [expr {$thin_y($name) - 0.25}] [expr {$span(-1) - 0.5}] [expr {$thin_y($name) + 0.25}]
        if {$name ni {VDD VSS}} {
            box [g -0.15]um [g [expr {$thin_y($name) - 0.2}]]um [g 0.15]um [g [expr {$thin_y($name) + 0.2}]]um
            label $name c m3
            port make
        }
    }

    # Supplies down the axis to their channel trunks, one drop a side
    foreach name {VSS VDD} offset {1.5 3.0} {
        foreach dir {1 -1} {
            set xd [expr {-$dir * $offset}]
            pad via3 $xd $thin_y($name) 0.6 0.5
            rect m4 [expr {$xd - 0.3}] [expr {$trunk_y($name) - 0.25}] [expr {$xd + 0.3}] [expr {$thin_y($name) + 0.25}]
            pad via3 $xd $trunk_y($name) 0.6 0.5
            lappend reach($name) [expr {$xd - 0.3}] [expr {$xd + 0.3}]
        }
    }

    # Draw the trunks and label the ports; XA and XB get plain labels so that the
    # extracted netlist keeps their names
    foreach net [array names reach] {
        if {[llength $reach($net)] == 0} {fail "$cell: trunk $net has no pins"}
        set xs [lsort -real $reach($net)]
        set y $trunk_y($net)
        set x1 [expr {[lindex $xs 0] - 0.4}]
        set x2 [expr {[lindex $xs end] + 0.4}]
        rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        set at [expr {$x2 <= 0 ? $x1 : ($x1 >= 0 ? $x2 - 0.3 : -0.15)}]
        if {$net in $ports || $net in {XA XB}} {
            box [g $at]um [g [expr {$y - 0.2}]]um [g [expr {$at + 0.3}]]um [g [expr {$y + 0.2}]]um
            label $net c m3
            if {$net in $ports} {port make}
        }
    }

    # Write the GDS
    select top cell
    puts "networks: $cell box [box values]"
    gds write build/layout/$cell.gds
}

# Read the arrays as cap_trim.tcl wrote them, then draw
set cell $env(NETWORK)
foreach {inst array_cell nets} $arrays($cell) {
    if {![file exists build/layout/$array_cell.gds]} {fail "no build/layout/$array_cell.gds"}
    gds read build/layout/$array_cell.gds
}
if {[catch {build $cell} message]} {fail "$cell: $message"}
quit -noprompt
