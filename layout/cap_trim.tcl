# Capacitor trim array layouts

# Unit side, squares a unit (side by side), switch width a unit
array set cell_size {
    cap_trim_real_pole  {19.92  1 20}
    cap_trim_low_q_c1   {14.72  1 20}
    cap_trim_low_q_c2   {17.69  1 10}
    cap_trim_high_q_c1  {21.41  2 80}
    cap_trim_high_q_c2  {13.93  1 10}
}
set cells {cap_trim_real_pole cap_trim_low_q_c1 cap_trim_low_q_c2 cap_trim_high_q_c1 cap_trim_high_q_c2}

# Common-centroid map: row and column of each bit's units, fixed units elsewhere
set grid 6
set bit_units {
    3 {{0 2} {0 3} {5 2} {5 3} {2 0} {3 0} {2 5} {3 5}}
    2 {{1 1} {1 4} {4 1} {4 4}}
    1 {{2 3} {3 2}}
    0 {{2 2}}
}
array set unit_count {B 21 N3 8 N2 4 N1 2 N0 1}

# Trunks below the array, top to bottom: TopMetal1 for the plates' nets, Metal3 for the rest
set wide_trunks {A B N3 N2 N1 N0}
set thin_trunks {VSS VDD T3 T2 T1 T0 TB3 TB2 TB1 TB0}
set track_order {B N3 N2 N1 N0}

# Pitches, the gap between switches and the switches' finger width
set track_pitch 4.0
set wide_pitch 4.0
set thin_pitch 1.0
set gap 3.0
set finger 10.0

drc off
units microns
snap internal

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
    puts stderr "cap_trim: $message"
    exit 1
}

# Stop on a clamped capacitor: the generator only warns when it cuts a side to 30 um
proc check_cap {def side} {
    set params [cellname list property $def parameters]
    foreach key {w l} {
        set got [dict get $params $key]
        if {abs($got - $side) > 0.0005} {
            fail "$def has $key = $got, asked for $side"
        }
    }
}

# Generate a device, or copy one already generated, and return its box. The
# generator names only the first instance of a cell, so copies come from getcell.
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
        if {$gen eq "cap_cmim"} {check_cap $generated($key) [dict get $args w]}
    }
    select clear
    select cell $inst
    return [box values]
}

# Move an instance so its box is centred on x y, return the new box
proc centre {inst x y} {
    select clear
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [g [expr {$x - ($x2 - $x1) / 2.0}]]um [g [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
    select cell $inst
    set placed [box values]
    select clear
    return $placed
}

# Metal5 from a landing up to a TopMetal1 trunk
proc drop_wide {net x y width} {
    global trunk_y reach
    set yt $trunk_y($net)
    rect m5 [expr {$x - $width / 2.0}] [expr {$y - 0.25}] [expr {$x + $width / 2.0}] $yt
    pad via5 $x $yt [expr {max($width, 0.62)}] 1.0
    lappend reach($net) [expr {$x - max($width, 0.62) / 2.0}] [expr {$x + max($width, 0.62) / 2.0}]
}

# Metal4 from a pin up to a Metal3 trunk
proc drop_thin {net x y} {
    global trunk_y reach
    set yt $trunk_y($net)
    pad via3 $x $y 0.3 0.3
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    pad via3 $x $yt 0.3 0.3
    lappend reach($net) $x
}

# Wire one switch: drain and source on Metal3 straps with Metal5 drops, gate and
# ring on Metal4 drops, all from the top edge
proc hook_mos {inst w l nf nets width} {
    lassign $nets drain gate source bulk
    select clear
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set ring_half [expr {$nf * $pitch / 2.0 + 0.59}]
    set ring_top [expr {$cy + $w / 2.0 + 0.67}]
    set bar [expr {$cy + $w / 2.0 + 0.22}]
    set y_out [expr {$ring_top + 1.2}]

    # strips, sources on the even ones
    set sources {}
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {lappend sources $x} else {lappend drains $x}
    }

    if {$w >= 4} {
        # straps across the strips, each with its drop beside the centre
        set xd [expr {$cx - $width / 2.0 - 0.5}]
        set xs [expr {$cx + $width / 2.0 + 0.5}]
        set ytop [expr {$cy + $w / 2.0 - 1.0}]
        set ybot [expr {$cy - $w / 2.0 + 1.0}]
        foreach {strips ya yb xl net} [list $drains [expr {$cy + 0.4}] $ytop $xd $drain \
                                            $sources $ybot [expr {$cy - 0.4}] $xs $source] {
            foreach x $strips {rect via2 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb}
            set lo [expr {min([lindex $strips 0] - 0.15, $xl - $width / 2.0)}]
            set hi [expr {max([lindex $strips end] + 0.15, $xl + $width / 2.0)}]
            rect m3 $lo $ya $hi $yb
            set ym [expr {($ya + $yb) / 2.0}]
            pad via3 $xl $ym $width 1.0
            pad via4 $xl $ym $width 1.0
            drop_wide $net $xl $ym $width
        }
    } else {
        # hold switch: a via stack on each strip, thin drops straight up
        foreach x [list [lindex $sources 0] [lindex $drains 0]] net [list $source $drain] {
            pad via2 $x $cy 0.3 0.5
            pad via3 $x $cy 0.3 0.5
            pad via4 $x $cy 0.3 0.5
            drop_wide $net $x $cy 0.3
        }
    }

    # gate, from the top contact row
    if {$nf == 1} {
        set xg $cx
        # cover both small contact pads whole, for Metal2 area
        set far [expr {$cy - $w / 2.0 - 0.22}]
        rect m2 [expr {$xg - 0.15}] [expr {$bar - 0.145}] [expr {$xg + 0.15}] [expr {$bar + 0.6}]
        rect m2 [expr {$xg - 0.15}] [expr {$far + 0.145}] [expr {$xg + 0.15}] [expr {$far - 0.6}]
    } else {
        set xg [expr {$cx + (($nf / 2) + 0.5 - $nf / 2.0) * $pitch}]
        rect m2 [expr {$xg - 0.15}] $bar [expr {$xg + 0.15}] [expr {$bar + 0.6}]
    }
    pad via2 $xg [expr {$bar + 0.45}] 0.3 0.3
    rect m3 [expr {$xg - 0.15}] [expr {$bar + 0.3}] [expr {$xg + 0.15}] [expr {$y_out + 0.15}]
    drop_thin $gate $xg $y_out

    # ring, from its top left corner
    set xb [expr {$cx - $ring_half + 0.15}]
    rect m1 [expr {$xb - 0.15}] [expr {$ring_top - 0.16}] [expr {$xb + 0.15}] [expr {$y_out + 0.3}]
    pad via1 $xb $y_out 0.3 0.6
    pad via2 $xb $y_out 0.3 0.6
    drop_thin $bulk $xb $y_out
}

proc build {cell} {
    global cell_size grid bit_units unit_count wide_trunks thin_trunks track_order
    global track_pitch wide_pitch thin_pitch gap finger top trunk_y reach
    lassign $cell_size($cell) side squares wsw
    set top $cell
    load $cell
    array unset trunk_y
    array unset reach
    puts "cap_trim: $cell, unit $side um x $squares, switch $wsw um a unit"

    # Net of each grid place, checked against the unit counts
    for {set r 0} {$r < $grid} {incr r} {
        for {set c 0} {$c < $grid} {incr c} {set net($r,$c) B}
    }
    foreach {bit places} $bit_units {
        foreach place $places {set net([lindex $place 0],[lindex $place 1]) N$bit}
    }
    foreach {name count} [array get unit_count] {
        set found [llength [lsearch -all [array get net] $name]]
        if {$found != $count} {fail "$cell: $found units of $name on the map, $count wanted"}
    }

    # Tracks over each unit column, one per net used there
    set most 0
    for {set c 0} {$c < $grid} {incr c} {
        set used {}
        for {set r 0} {$r < $grid} {incr r} {lappend used $net($r,$c)}
        set tracks($c) {}
        foreach name $track_order {
            if {[lsearch $used $name] >= 0} {lappend tracks($c) $name}
        }
        set most [expr {max($most, [llength $tracks($c)])}]
    }

    # Generate one square for its real size
    generate C_probe cap_cmim w $side l $side
    select cell C_probe
    lassign [box values] x1 y1 x2 y2
    delete
    set h5 [expr {($x2 - $x1) / 2.0}]
    set hp [expr {$h5 - 0.8}]

    # Widen the TopMetal1 plates where a column's outer tracks would put their
    # TopVia2 past the generated plate (13.93 um units); TopMetal1 then reaches
    # a few tens of nm past the MIM
    set plate [expr {max(2 * $hp, $track_pitch * ($most - 1) + 2.0)}]

    # Square pitch: Metal5 plates 0.6 apart, TopMetal1 plates 1.64 apart, two
    # columns' tracks 2 um apart
    set columns [expr {$grid * $squares}]
    set pitch [expr {max(2 * $h5 + 0.6, $plate + 1.64)}]
    for {set sc 0} {$sc < $columns - 1} {incr sc} {
        set n1 [llength $tracks([expr {$sc / $squares}])]
        set n2 [llength $tracks([expr {($sc + 1) / $squares}])]
        set pitch [expr {max($pitch, $track_pitch / 2.0 * ($n1 + $n2))}]
    }
    set pitch [expr {ceil($pitch * 100.0 - 1e-6) / 100.0}]
    puts "cap_trim: $cell, square pitch $pitch um, TopMetal1 plate [g $plate] um"

    # Place the squares, dummy ring included
    set rows $grid
    for {set r -1} {$r <= $rows} {incr r} {
        for {set sc -1} {$sc <= $columns} {incr sc} {
            set core [expr {$r >= 0 && $r < $rows && $sc >= 0 && $sc < $columns}]
            set inst [expr {$core ? "C" : "D"}][expr {$r + 1}]_[expr {$sc + 1}]
            generate $inst cap_cmim w $side l $side
            centre $inst [expr {$sc * $pitch}] [expr {-$r * $pitch}]
            if {$core && $plate > 2 * $hp} {
                pad m6 [expr {$sc * $pitch}] [expr {-$r * $pitch}] $plate $plate
            }
        }
    }
    set left [expr {-$pitch - $h5}]
    set right [expr {$columns * $pitch + $h5}]

    # Join the core bottom plates, A, through the gaps only, never over a MIM
    set core_left [expr {-$h5}]
    set core_right [expr {($columns - 1) * $pitch + $h5}]
    set core_top $h5
    set core_bottom [expr {-($rows - 1) * $pitch - $h5}]
    for {set r 0} {$r < $rows - 1} {incr r} {
        rect m5 $core_left [expr {-$r * $pitch - $h5 + 0.3}] $core_right [expr {-($r + 1) * $pitch + $h5 - 0.3}]
    }
    for {set sc 0} {$sc < $columns - 1} {incr sc} {
        rect m5 [expr {$sc * $pitch + $h5 - 0.3}] $core_bottom [expr {($sc + 1) * $pitch - $h5 + 0.3}] $core_top
    }

    # Join the dummy ring, both plates, and tie the plates together in each gap
    set pairs {}
    foreach r [list -1 $rows] {
        for {set sc -1} {$sc < $columns} {incr sc} {lappend pairs [list $r $sc $r [expr {$sc + 1}]]}
    }
    foreach sc [list -1 $columns] {
        for {set r -1} {$r < $rows} {incr r} {lappend pairs [list $r $sc [expr {$r + 1}] $sc]}
    }
    foreach pair $pairs {
        lassign $pair ra sa rb sb
        set xa [expr {$sa * $pitch}]
        set ya [expr {-$ra * $pitch}]
        set xb [expr {$sb * $pitch}]
        set yb [expr {-$rb * $pitch}]
        if {$ra == $rb} {
            rect m5 [expr {$xa + $h5 - 0.3}] [expr {$ya - $h5}] [expr {$xb - $h5 + 0.3}] [expr {$ya + $h5}]
            rect m6 [expr {$xa + $hp - 0.3}] [expr {$ya - $hp}] [expr {$xb - $hp + 0.3}] [expr {$ya + $hp}]
        } else {
            rect m5 [expr {$xa - $h5}] [expr {$ya - $h5 + 0.3}] [expr {$xa + $h5}] [expr {$yb + $h5 - 0.3}]
            rect m6 [expr {$xa - $hp}] [expr {$ya - $hp + 0.3}] [expr {$xa + $hp}] [expr {$yb + $hp - 0.3}]
        }
        pad via5 [expr {($xa + $xb) / 2.0}] [expr {($ya + $yb) / 2.0}] 0.62 0.62
    }

    # Trunk heights below the array
    set y [expr {-$rows * $pitch - $h5 - 3.0}]
    foreach name $wide_trunks {
        set trunk_y($name) [g $y]
        set reach($name) {}
        set y [expr {$y - $wide_pitch}]
    }
    set y [expr {$y + $wide_pitch - 3.0}]
    foreach name $thin_trunks {
        set trunk_y($name) [g $y]
        set reach($name) {}
        set y [expr {$y - $thin_pitch}]
    }
    set row_top [expr {$y + $thin_pitch - 2.5}]

    # TopMetal2 tracks: a TopVia2 on each plate of the track's net, down to its trunk
    for {set sc 0} {$sc < $columns} {incr sc} {
        set c [expr {$sc / $squares}]
        set n [llength $tracks($c)]
        set k 0
        foreach name $tracks($c) {
            set x [expr {$sc * $pitch + ($k - ($n - 1) / 2.0) * $track_pitch}]
            set highest {}
            for {set r 0} {$r < $rows} {incr r} {
                if {$net($r,$c) ne $name} continue
                pad via6 $x [expr {-$r * $pitch}] 2.0 2.0
                if {$highest eq ""} {set highest [expr {-$r * $pitch}]}
            }
            rect m7 [expr {$x - 1.0}] [expr {$highest + 1.0}] [expr {$x + 1.0}] [expr {$trunk_y($name) - 1.0}]
            pad via6 $x $trunk_y($name) 2.0 2.0
            lappend reach($name) [expr {$x - 1.0}] [expr {$x + 1.0}]
            incr k
        }
    }

    # A: Metal4 straps under the bottom dummy row, from each core column's rim
    for {set sc 0} {$sc < $columns} {incr sc} {
        set x [expr {$sc * $pitch}]
        pad via4 $x [expr {$core_bottom + 0.3}] 2.0 0.4
        rect m4 [expr {$x - 1.0}] [expr {$core_bottom + 0.5}] [expr {$x + 1.0}] [expr {$trunk_y(A) - 0.5}]
        pad via4 $x $trunk_y(A) 2.0 1.0
        pad via5 $x $trunk_y(A) 2.0 1.0
        lappend reach(A) [expr {$x - 1.0}] [expr {$x + 1.0}]
    }

    # VSS: a Metal4 strap from the bottom left dummy's rim
    set x [expr {-$pitch}]
    set rim [expr {-$rows * $pitch - $h5}]
    pad via4 $x [expr {$rim + 0.3}] 2.0 0.4
    rect m4 [expr {$x - 1.0}] [expr {$rim + 0.5}] [expr {$x + 1.0}] [expr {$trunk_y(VSS) - 0.25}]
    pad via3 $x $trunk_y(VSS) 2.0 0.5
    lappend reach(VSS) [expr {$x - 0.85}] [expr {$x + 0.85}]

    # Switches in one row, ring tops aligned: main NMOS, main PMOS, hold NMOS, hold PMOS
    set cursor $left
    foreach bit {3 2 1 0} {
        set nf [expr {int(round((1 << $bit) * $wsw / $finger))}]
        set devices [list \
            S${bit}N sg13_hv_nmos $finger 0.45 $nf [list N$bit T$bit B VSS] \
            S${bit}P sg13_hv_pmos $finger 0.4 [expr {2 * $nf}] [list N$bit TB$bit B VDD] \
            H${bit}N sg13_hv_nmos 1 0.45 1 [list A TB$bit N$bit VSS] \
            H${bit}P sg13_hv_pmos 2 0.4 1 [list A T$bit N$bit VDD]]
        foreach {inst gen w l count nets} $devices {
            set params [list w $w l $l nf $count guard 1 viasrc 90 viadrn 90]
            if {$count > 1} {lappend params conn_gates 1}
            lassign [generate $inst $gen {*}$params] x1 y1 x2 y2
            set span [expr {$x2 - $x1}]
            if {$w >= 4} {
                set width [expr {min(8.0, max(2.0, $count * ($l + 0.38) / 4.0))}]
                set slot [expr {max($span, 2 * $width + 2.0)}]
            } else {
                set width 0.3
                set slot $span
            }
            set width [g $width]
            set cy [expr {$row_top - $w / 2.0 - 0.67}]
            centre $inst [expr {$cursor + $slot / 2.0}] $cy
            hook_mos $inst $w $l $count $nets $width
            set cursor [expr {$cursor + $slot + $gap}]
        }
    }

    # Draw the trunks and label the ports
    foreach name $wide_trunks {
        set xs [lsort -real $reach($name)]
        set y $trunk_y($name)
        rect m6 [expr {[lindex $xs 0] - 1.0}] [expr {$y - 1.0}] [expr {[lindex $xs end] + 1.0}] [expr {$y + 1.0}]
        if {$name eq "A"} {
            # Join the A landings under the trunk: the column straps and the hold
            # switches' drops can land too close apart to leave as separate pads
            rect m5 [lindex $xs 0] [expr {$y - 0.5}] [lindex $xs end] [expr {$y + 0.5}]
        }
        if {$name in {A B}} {
            set x [expr {[lindex $xs 0] - 0.5}]
            box [g [expr {$x - 0.3}]]um [g [expr {$y - 0.3}]]um [g [expr {$x + 0.3}]]um [g [expr {$y + 0.3}]]um
            label $name c m6
            port make
        }
    }
    foreach name $thin_trunks {
        if {[llength $reach($name)] == 0} {fail "$cell: trunk $name has no pins"}
        set xs [lsort -real $reach($name)]
        set y $trunk_y($name)
        rect m3 [expr {[lindex $xs 0] - 0.4}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.4}] [expr {$y + 0.25}]
        set x [lindex $xs 0]
        box [g [expr {$x - 0.35}]]um [g [expr {$y - 0.2}]]um [g [expr {$x - 0.05}]]um [g [expr {$y + 0.2}]]um
        label $name c m3
        port make
    }

    # Write the GDS
    select top cell
    puts "cap_trim: $cell box [box values]"
    gds write build/layout/$cell.gds
}

file mkdir build/layout
foreach cell $cells {
    if {[catch {build $cell} message]} {fail "$cell: $message"}
}
quit -noprompt
