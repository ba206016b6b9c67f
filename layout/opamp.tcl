# Op-amp layout

# Sizes of the drawn units. MOS: finger width, length, fingers (input pair:
# fingers a side). rppd: width, unit length, units in series. cap_cmim:
# side, columns, rows.
array set size {
    pair  {27.15 0.5  20}
    M5    {25    1    6}
    M11   {18.75 0.5  4}
    MB    {5     1    1}
    MB2   {5     1    1}
    MNB   {5     1    1}
    M3    {21.45 1    2}
    M13   {25.85 1    4}
    M15   {10    1    8}
    M16   {10    1    8}
    M17   {10    1    2}
    M18   {4     0.5  1}
    M19   {4     0.5  1}
    MP    {2     0.4  1}
    MN    {2     0.45 1}
    MW    {10    0.45 2}
    RCM   {1     48   8}
    RC    {2     15.19 1}
    RW    {2     9.76 1}
    RS    {1     28.75 4}
    CC    {22.25 2    2}
    CS    {10    1    1}
}

# Input pair units along the row, one drain strip each, dummies at both ends
set pair_units {A B B A A B B A A B B A A B B A A B B A}

# Channel trunks, top to bottom
set trunks {VDD IBIAS NBIAS TAIL INP INN O1N O1P CMG CZN CZP RW1 RW2 OUTP OUTN
            CMFBO DA CTAIL SENSE SP SN VCM PD PDB RCW CLAMP VSS}

# Pins that stay in the top cell as ports
set ports {VDD VSS INP INN OUTP OUTN SP SN VCM IBIAS PD PDB RCW CLAMP}

# Nulling resistor to Miller capacitor, the capacitor's top plate net
set miller_node(1) CZN
set miller_node(2) CZP

set gap 3.0
set track_pitch 0.6
set trunk_pitch 1.0
set top_row_y 2.5

# Generator geometry: finger pitch l + 0.38, gate contacts 0.22 past the
# diffusion, ring Metal1 0.69 (PMOS, with its NWell) or 0.34 inside the cell.
set finger_extra 0.38
set gate_offset 0.22

drc off
set spare 0
units microns
snap internal
load opamp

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

proc via {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Generate a device in a free spot, return its bounding box. The generator
# names only the first instance of a cell, so repeats are placed by getcell,
# and Magic refuses a copy on top of another.
proc generate {inst gen args} {
    global generated spare
    incr spare
    box [expr {1000 + 200 * $spare}]um 0 [expr {1000 + 200 * $spare}]um 0
    set key [list $gen {*}$args]
    if {[info exists generated($key)]} {
        select clear
        select cell [getcell $generated($key)]
        identify $inst
    } else {
        magic::gencell sg13g2::$gen $inst {*}$args
        load opamp
        set generated($key) [instance list celldef $inst]
    }
    select clear
    select cell $inst
    return [box values]
}

# Move an instance so its box starts at x y
proc move_to {inst x y} {
    select cell $inst
    move to [g $x]um [g $y]um
    select clear
    select cell $inst
    set bbox [box values]
    select clear
    return $bbox
}

# Move a device, or a resistor's row of units, so its box starts at x y
proc move_group {inst x y} {
    global units unit_pitch
    if {![info exists units($inst)]} {return [move_to $inst $x $y]}
    set k 0
    foreach part $units($inst) {
        set last [move_to $part [expr {$x + $k * $unit_pitch($inst)}] $y]
        incr k
    }
    return [list [g $x] [g $y] [lindex $last 2] [lindex $last 3]]
}

proc mos_params {kind w l nf} {
    set common [list w $w l $l nf $nf guard 1 viasrc 90 viadrn 90]
    if {$nf > 1} {lappend common conn_gates 1}
    return $common
}

# Tracks for vertical Metal4, three classes interleaved so rows never share one
proc tracks {x1 x2 class} {
    global track_pitch
    set step [expr {3 * $track_pitch}]
    set k [expr {int(ceil(($x1 - $class * $track_pitch) / $step))}]
    set found {}
    while {1} {
        set x [g [expr {($k * 3 + $class) * $track_pitch}]]
        if {$x > $x2} break
        lappend found $x
        incr k
    }
    return $found
}

proc nearest_track {x class} {
    global track_pitch
    set step [expr {3 * $track_pitch}]
    set k [expr {round(($x - $class * $track_pitch) / $step)}]
    return [g [expr {($k * 3 + $class) * $track_pitch}]]
}

# Drop from a pin at x y to its trunk on Metal4
proc drop {net x y {from m3}} {
    global trunk_y reach
    set yt $trunk_y($net)
    if {$from eq "m3"} {via via3 $x $y}
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$yt + ($yt < $y ? -0.15 : 0.15)}]
    via via3 $x $yt
    lappend reach($net) $x
}

# Metal3 stub from an anchor to a track, then the drop
proc pin {net xa ya xt} {
    set x1 [expr {min($xa, $xt) - 0.15}]
    set x2 [expr {max(max($xa, $xt) + 0.15, $x1 + 0.6)}]
    rect m3 $x1 [expr {$ya - 0.15}] $x2 [expr {$ya + 0.15}]
    drop $net $xt $ya
}

# Row placement: a centre group, then pairs of groups mirrored about x = 0
proc group_width {group} {
    global slot
    set width 0
    foreach inst $group {set width [expr {$width + $slot($inst)}]}
    return $width
}

proc place_row {centre pairs align y} {
    global slot bbox gap
    set placed {}
    set width [group_width $centre]
    set x [expr {-$width / 2.0}]
    foreach inst $centre {
        lappend placed $inst [expr {$x + $slot($inst) / 2.0}]
        set x [expr {$x + $slot($inst)}]
    }
    set edge [expr {$width / 2.0}]
    foreach pair $pairs {
        lassign $pair left right
        set width [expr {max([group_width $left], [group_width $right])}]
        set x $edge
        foreach inst $left {
            lappend placed $inst [expr {-($x + $slot($inst) / 2.0)}]
            set x [expr {$x + $slot($inst)}]
        }
        set x $edge
        foreach inst $right {
            lappend placed $inst [expr {$x + $slot($inst) / 2.0}]
            set x [expr {$x + $slot($inst)}]
        }
        set edge [expr {$edge + $width}]
    }
    foreach {inst cx} $placed {
        lassign $bbox($inst) x1 y1 x2 y2
        set w [expr {$x2 - $x1}]
        set h [expr {$y2 - $y1}]
        if {$align eq "bottom"} {set yb $y} else {set yb [expr {$y - $h}]}
        set bbox($inst) [move_group $inst [expr {$cx - $w / 2.0}] $yb]
    }
    return $edge
}

# Generate the devices
array set kind {}
proc mos {inst type unit nets} {
    global size kind bbox dev slot gap
    lassign $size($unit) w l nf
    set kind($inst) $type
    set dev($inst) [list $w $l $nf {*}$nets]
    set bbox($inst) [generate $inst sg13_hv_$type {*}[mos_params $type $w $l $nf]]
    lassign $bbox($inst) x1 y1 x2 y2
    set pins [expr {[lindex $nets 2] eq [lindex $nets 3] ? 3 : 4}]
    set slot($inst) [expr {max($x2 - $x1 + $gap, $pins * 1.8 + 1.8)}]
}

# drain gate source bulk
mos M5   pmos M5   {TAIL IBIAS VDD VDD}
mos M11  pmos M11  {OUTP CMFBO VDD VDD}
mos M12  pmos M11  {OUTN CMFBO VDD VDD}
mos MB   pmos MB   {IBIAS IBIAS VDD VDD}
mos MB2  pmos MB2  {NBIAS IBIAS VDD VDD}
mos MNB  nmos MNB  {NBIAS NBIAS VSS VSS}
mos M18  pmos M18  {DA DA VDD VDD}
mos M19  pmos M19  {CMFBO CMFBO VDD VDD}
mos MP1  pmos MP   {IBIAS PDB VDD VDD}
mos MP2  pmos MP   {CMFBO PDB VDD VDD}
mos MP3  pmos MP   {DA PDB VDD VDD}
mos M3   nmos M3   {O1N CMG VSS VSS}
mos M4   nmos M3   {O1P CMG VSS VSS}
mos M13  nmos M13  {OUTP O1N VSS VSS}
mos M14  nmos M13  {OUTN O1P VSS VSS}
mos M15  nmos M15  {DA SENSE CTAIL VSS}
mos M16  nmos M16  {CMFBO VCM CTAIL VSS}
mos M17  nmos M17  {CTAIL NBIAS VSS VSS}
mos MN1  nmos MN   {NBIAS PD VSS VSS}
mos MN2  nmos MN   {CMG PD VSS VSS}
mos MN3  nmos MN   {OUTP CLAMP VSS VSS}
mos MN4  nmos MN   {OUTN CLAMP VSS VSS}
mos MN5  nmos MN   {TAIL PD VSS VSS}
mos MW1  nmos MW   {RW1 RCW CZN VSS}
mos MW2  nmos MW   {RW2 RCW CZP VSS}

# Generate the input pair as one device, two dummy fingers outside the units
lassign $size(pair) w l nf
set pair_nf [expr {2 * $nf + 2}]
set kind(PAIR) pmos
set dev(PAIR) [list $w $l $pair_nf]
set bbox(PAIR) [generate PAIR sg13_hv_pmos w $w l $l nf $pair_nf guard 1 conn_gates 0 viasrc 90 viadrn 90]
lassign $bbox(PAIR) x1 y1 x2 y2
set slot(PAIR) [expr {$x2 - $x1 + $gap}]

# Generate the resistors and capacitors. A resistor is a row of straight
# units in series, because Magic extracts its bent rppd as a broken device.
proc passive {inst gen unit nets} {
    global size bbox slot gap net_of units unit_pitch
    lassign $size($unit) a b c
    set net_of($inst) $nets
    if {$gen eq "rppd"} {
        set units($inst) {}
        for {set k 1} {$k <= $c} {incr k} {
            set part ${inst}_$k
            set box [generate $part rppd w $a l $b bar 0 guard 0]
            lappend units($inst) $part
        }
        lassign $box x1 y1 x2 y2
        set unit_pitch($inst) [expr {$x2 - $x1 + 1.0}]
        set width [expr {$c * $unit_pitch($inst) - 1.0}]
        set bbox($inst) [list $x1 $y1 [expr {$x1 + $width}] $y2]
    } else {
        set bbox($inst) [generate $inst $gen w $a l $a nx $b ny $c]
        set width [expr {[lindex $bbox($inst) 2] - [lindex $bbox($inst) 0]}]
    }
    set slot($inst) [expr {max($width + $gap, 6.0)}]
}

# end nets: resistor first and last unit, capacitor top and bottom plate
passive RC1  rppd     RC  {O1N CZN}
passive RC2  rppd     RC  {O1P CZP}
passive RW1  rppd     RW  {O1N RW1}
passive RW2  rppd     RW  {O1P RW2}
passive RCM1 rppd     RCM {O1N CMG}
passive RCM2 rppd     RCM {O1P CMG}
passive RS1  rppd     RS  {SP SENSE}
passive RS2  rppd     RS  {SN SENSE}
passive CC1  cap_cmim CC  [list $miller_node(1) OUTP]
passive CC2  cap_cmim CC  [list $miller_node(2) OUTN]
passive CS1  cap_cmim CS  {SP SENSE}
passive CS2  cap_cmim CS  {SN SENSE}

# Trunk heights
set index 0
foreach net $trunks {
    set trunk_y($net) [g [expr {-0.5 - $index * $trunk_pitch}]]
    set reach($net) {}
    incr index
}
set channel_bottom [expr {-0.5 - ($index - 1) * $trunk_pitch - 0.5}]

# Place the rows
place_row {PAIR} {{{M5} {MB MB2 MNB}} {{M11} {M12}} {{MP1 MP2 MP3} {M18 M19}}} bottom $top_row_y
set nmos_top [expr {$channel_bottom - 2.0}]
# The switched Rc branches sit in the NMOS row beside their switches, where the
# row has room, so that the passive row keeps its width.
place_row {M17} {{{M15} {M16}} {{MN1 MN2} {MN5}} {{M3} {M4}} {{M13} {M14}} {{MN3} {MN4}}
    {{RW1 MW1} {RW2 MW2}}} top $nmos_top
set nmos_row {M17 M15 M16 MN1 MN2 MN5 M3 M4 M13 M14 MN3 MN4 MW1 MW2}
set nmos_bottom $nmos_top
foreach inst [list RW1 RW2 {*}$nmos_row] {
    set nmos_bottom [expr {min($nmos_bottom, [lindex $bbox($inst) 1])}]
}
set passive_top [expr {$nmos_bottom - 7.0}]
place_row {} {{{RS1} {RS2}} {{CS1} {CS2}} {{RCM1} {RCM2}} {{RC1} {RC2}} {{CC1} {CC2}}} top $passive_top

# Wire one MOS device: pins face the channel (south for the top row)
proc hook_mos {inst side class} {
    global bbox dev kind finger_extra gate_offset slot
    lassign $dev($inst) w l nf drain gate source bulk
    lassign $bbox($inst) x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + $finger_extra}]
    set inset [expr {$kind($inst) eq "pmos" ? 0.69 : 0.34}]
    set dir [expr {$side eq "s" ? -1 : 1}]
    set half [expr {0.45 * ($w - 0.15) - 0.2}]
    set edge [expr {$side eq "s" ? $y1 : $y2}]
    set ring [expr {$edge - $dir * $inset}]
    set bar [expr {$cy + $dir * ($w / 2.0 + $gate_offset)}]

    # strips, sources on the even ones
    set strips_s {}
    set strips_d {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {lappend strips_s $x} else {lappend strips_d $x}
    }

    # tie the outer source strips to the ring
    set tied {}
    if {$source eq $bulk} {
        set ring_left [expr {$x1 + $inset}]
        set ring_right [expr {$x2 - $inset}]
        rect m1 $ring_left [expr {$cy - 0.15}] [lindex $strips_s 0] [expr {$cy + 0.15}]
        lappend tied [lindex $strips_s 0]
        if {$nf % 2 == 0} {
            rect m1 [lindex $strips_s end] [expr {$cy - 0.15}] $ring_right [expr {$cy + 0.15}]
            lappend tied [lindex $strips_s end]
        }
    }

    # tracks in this device's slot
    set lo [expr {$cx - $slot($inst) / 2.0 + 0.45}]
    set hi [expr {$cx + $slot($inst) / 2.0 - 0.45}]
    set free [tracks $lo $hi $class]
    set ring_track [lindex $free 0]
    set free [lrange $free 1 end]

    # ring to bulk
    set yr [expr {$edge + $dir * 1.5}]
    set xs [expr {min(max($ring_track, $x1 + $inset + 0.3), $x2 - $inset - 0.3)}]
    rect m1 [expr {$xs - 0.15}] [expr {$ring - $dir * 0.16}] [expr {$xs + 0.15}] $yr
    rect m1 [expr {min($xs, $ring_track) - 0.15}] [expr {$yr - 0.15}] [expr {max($xs, $ring_track) + 0.15}] [expr {$yr + 0.15}]
    via via1 $ring_track $yr
    via via2 $ring_track $yr
    rect m2 [expr {$ring_track - 0.15}] [expr {$yr - 0.3}] [expr {$ring_track + 0.15}] [expr {$yr + 0.3}]
    rect m3 [expr {$ring_track - 0.15}] [expr {$yr - 0.3}] [expr {$ring_track + 0.15}] [expr {$yr + 0.3}]
    drop $bulk $ring_track $yr

    # gate, through the contact row nearest the channel
    set gate_track [lindex $free 0]
    set free [lrange $free 1 end]
    if {$nf == 1} {
        set xg $cx
    } else {
        # over a finger, where the bar's via bumps are wider than the stub
        set finger [expr {round(($gate_track - $cx) / $pitch + $nf / 2.0 - 0.5)}]
        set finger [expr {min(max($finger, 0), $nf - 1)}]
        set xg [expr {$cx + ($finger + 0.5 - $nf / 2.0) * $pitch}]
    }
    set yg [expr {$edge + $dir * 0.7}]
    if {$nf == 1} {
        # cover both small contact pads whole, for Metal2 area and notches
        set far [expr {$cy - $dir * ($w / 2.0 + $gate_offset)}]
        rect m2 [expr {$xg - 0.15}] [expr {$bar - $dir * 0.145}] [expr {$xg + 0.15}] [expr {$bar + $dir * 0.6}]
        rect m2 [expr {$xg - 0.15}] [expr {$far + $dir * 0.145}] [expr {$xg + 0.15}] [expr {$far - $dir * 0.6}]
    } else {
        rect m2 [expr {$xg - 0.15}] $bar [expr {$xg + 0.15}] [expr {$bar + $dir * 0.6}]
    }
    via via2 $xg [expr {$bar + $dir * 0.45}]
    rect m3 [expr {$xg - 0.15}] [expr {$bar + $dir * 0.45}] [expr {$xg + 0.15}] $yg
    pin $gate $xg $yg $gate_track

    # drain strap, and a source strap where a source strip is not tied
    set y_d [expr {$cy - $dir * 0.5 * $half}]
    set y_s [expr {$cy + $dir * 0.5 * $half}]
    set drain_track [lindex $free 0]
    set free [lrange $free 1 end]
    strap $strips_d $y_d $drain $drain_track
    set loose {}
    foreach x $strips_s {if {[lsearch $tied $x] < 0} {lappend loose $x}}
    if {$source ne $bulk} {
        strap $strips_s $y_s $source [lindex $free 0]
    } elseif {[llength $loose] > 0} {
        strap $strips_s $y_s "" ""
    }
}

# Metal3 strap over strips, with its pin on a track
proc strap {strips y net track} {
    set xs $strips
    if {$track ne ""} {lappend xs $track}
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.6)}]
    rect m3 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    foreach x $strips {via via2 $x $y}
    if {$track ne ""} {drop $net $track $y}
}

# Wire the input pair
proc hook_pair {} {
    global bbox dev pair_units finger_extra gate_offset slot
    lassign $dev(PAIR) w l nf
    lassign $bbox(PAIR) x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + $finger_extra}]
    set inset 0.69
    set half [expr {0.45 * ($w - 0.15) - 0.2}]
    set top [expr {$cy + $w / 2.0 + $gate_offset}]
    set bottom [expr {$cy - $w / 2.0 - $gate_offset}]

    # strips: sources odd, unit drains even, dummy ends
    set tail_strips {}
    set o1n_strips {}
    set o1p_strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k == 0 || $k == $nf || $k % 2 == 1} {
            lappend tail_strips $x
        } elseif {[lindex $pair_units [expr {$k / 2 - 1}]] eq "A"} {
            lappend o1n_strips $x
        } else {
            lappend o1p_strips $x
        }
    }

    # tie the dummy end strips to the ring
    rect m1 [expr {$x1 + $inset}] [expr {$cy - 0.15}] [lindex $tail_strips 0] [expr {$cy + 0.15}]
    rect m1 [lindex $tail_strips end] [expr {$cy - 0.15}] [expr {$x2 - $inset}] [expr {$cy + 0.15}]

    # gate contacts: each unit's gates meet on a bus at both ends
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
        rect m2 [expr {$x - 0.14}] $top [expr {$x + 0.14}] [expr {$top - 0.95}]
        rect m2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] [expr {$bottom + 0.95}]
        if {$j == 0 || $j == $nf - 1} {
            # dummy gate to the ring
            set ring_inner [expr {$y2 - $inset - 0.16}]
            rect m1 [expr {$x - 0.215}] [expr {$top + 0.1}] [expr {$x + 0.215}] [expr {$ring_inner + 0.05}]
            continue
        }
        set unit [lindex $pair_units [expr {($j - 1) / 2}]]
        if {$unit eq "A"} {
            via via2 $x $top
            via via2 $x [expr {$bottom + 0.8}]
        } else {
            via via2 $x [expr {$top - 0.8}]
            via via2 $x $bottom
        }
    }
    set first [expr {$cx + (1.5 - $nf / 2.0) * $pitch - 0.15}]
    set last [expr {$cx + ($nf - 1.5 - $nf / 2.0) * $pitch + 0.15}]
    foreach {y net} [list $top INP [expr {$top - 0.8}] INN $bottom INN [expr {$bottom + 0.8}] INP] {
        rect m3 $first [expr {$y - 0.15}] $last [expr {$y + 0.15}]
    }

    # straps and pins
    set free [tracks [expr {$cx - 14.0}] [expr {$cx + 14.0}] 0]
    set step [expr {[llength $free] / 7}]
    set picked {}
    for {set i 0} {$i < 7} {incr i} {lappend picked [lindex $free [expr {$i * $step}]]}
    lassign $picked t_inp t_inp2 t_o1n t_tail t_o1p t_inn t_inn2
    strap $tail_strips [expr {$cy + 0.6 * $half}] TAIL $t_tail
    strap $o1n_strips [expr {$cy}] O1N $t_o1n
    strap $o1p_strips [expr {$cy - 0.6 * $half}] O1P $t_o1p
    drop INP $t_inp $top
    drop INN $t_inn [expr {$top - 0.8}]
    drop INN $t_inn2 $bottom
    drop INP $t_inp2 [expr {$bottom + 0.8}]
}

# Terminals of a resistor unit from its labels, top one first
proc unit_ends {part} {
    select clear
    select cell $part
    lassign [box values] x1 y1
    set def [instance list celldef $part]
    load $def
    select top cell
    lassign [box values] c1 c2
    set ends {}
    foreach name {R1 R2} {
        findlabel $name
        lassign [box values] lx ly
        lappend ends [list [expr {$lx - $c1 + $x1}] [expr {$ly - $c2 + $y1}]]
    }
    load opamp
    return [lsort -real -decreasing -index 1 $ends]
}

# Wire one resistor: units joined top and bottom in turn, ends to the trunks
proc hook_res {inst class} {
    global bbox net_of slot units
    set ends {}
    foreach part $units($inst) {lappend ends [unit_ends $part]}
    set count [llength $ends]
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : 0}]
        lassign [lindex $ends $k $side] xa ya
        lassign [lindex $ends [expr {$k + 1}] $side] xb yb
        rect m2 $xa [expr {$ya - 0.18}] $xb [expr {$yb + 0.18}]
    }
    set first [lindex $ends 0 0]
    set last [lindex $ends end [expr {$count % 2 == 0 ? 0 : 1}]]
    lassign $bbox($inst) x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set free [tracks [expr {$cx - $slot($inst) / 2.0 + 0.45}] [expr {$cx + $slot($inst) / 2.0 - 0.45}] $class]
    lassign $net_of($inst) net_a net_b
    lassign $first ax ay
    lassign $last bx by
    if {$ax <= $bx} {
        set ta [lindex $free 0]
        set tb [lindex $free end]
    } else {
        set ta [lindex $free end]
        set tb [lindex $free 0]
    }
    foreach {x y net t} [list $ax $ay $net_a $ta $bx $by $net_b $tb] {
        via via2 $x $y
        pin $net $x $y $t
    }
}

# Wire one cap_cmim array: top plate out on TopMetal1, bottom plate on Metal5
proc hook_cap {inst class} {
    global bbox net_of size
    lassign $bbox($inst) x1 y1 x2 y2
    lassign $net_of($inst) net_top net_bottom
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set unit [string range $inst 0 1]
    lassign $size($unit) side columns rows

    # join the columns of a two-column array
    if {$columns == 2} {
        set upper [expr {$cy + ($side + 1.2) / 2.0}]
        set lower [expr {$cy - ($side + 1.2) / 2.0}]
        rect m6 [expr {$cx - 1.5}] [expr {$upper - 2.0}] [expr {$cx + 1.5}] [expr {$upper + 2.0}]
        rect m5 [expr {$cx - 0.8}] [expr {$lower - 2.0}] [expr {$cx + 0.8}] [expr {$lower + 2.0}]
    }

    set quarter [expr {$side / 4.0}]
    set xt [nearest_track [expr {$cx - $quarter}] $class]
    set xb [nearest_track [expr {$cx + $quarter}] $class]
    # TopMetal1 must reach 0.42 um past every TopVia1 cut
    set plate_top [expr {$y2 - 1.1}]
    rect m6 [expr {$xt - 1.2}] [expr {$plate_top - 1.0}] [expr {$xt + 1.2}] [expr {$y2 + 3.6}]
    rect via5 [expr {$xt - 0.65}] [expr {$y2 + 1.8}] [expr {$xt + 0.65}] [expr {$y2 + 3.1}]
    rect m5 [expr {$xt - 0.65}] [expr {$y2 + 3.1}] [expr {$xt + 0.65}] [expr {$y2 + 4.6}]
    via via4 $xt [expr {$y2 + 4.2}]
    drop $net_top $xt [expr {$y2 + 4.2}] m4
    rect m5 [expr {$xb - 0.5}] [expr {$y2 - 1.0}] [expr {$xb + 0.5}] [expr {$y2 + 4.6}]
    via via4 $xb [expr {$y2 + 4.2}]
    drop $net_bottom $xb [expr {$y2 + 4.2}] m4
}

# Wire the rows
hook_pair
foreach inst {M5 M11 M12 MB MB2 MNB M18 M19 MP1 MP2 MP3} {hook_mos $inst s 0}
foreach inst $nmos_row {hook_mos $inst n 1}
foreach inst {RW1 RW2} {hook_res $inst 1}
foreach inst {RC1 RC2 RCM1 RCM2 RS1 RS2} {hook_res $inst 2}
foreach inst {CC1 CC2 CS1 CS2} {hook_cap $inst 2}

# Draw the trunks and label the ports
foreach net $trunks {
    if {[llength $reach($net)] == 0} {
        puts stderr "trunk $net has no pins"
        exit 1
    }
    set xs [lsort -real $reach($net)]
    set y $trunk_y($net)
    rect m3 [expr {[lindex $xs 0] - 0.4}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.4}] [expr {$y + 0.25}]
    if {[lsearch $ports $net] >= 0} {
        set x [lindex $xs 0]
        box [g [expr {$x - 0.35}]]um [g [expr {$y - 0.2}]]um [g [expr {$x - 0.05}]]um [g [expr {$y + 0.2}]]um
        label $net c m3
        port make
    }
}

# Write the GDS
select top cell
puts "opamp box [box values]"
file mkdir build/layout
gds write build/layout/opamp.gds
quit -noprompt
