# Yeltia gain stage layout

proc yeltia_gain {x0 y0} {
    # Set up the drawing helpers
    set helpers [drawing_helpers $x0 $y0]
    dict with helpers {}

    # Set the floor plan
    set width 170.0
    set height 76.0
    set ya 10.5
    set yb 24.5
    set yp1 39.0
    set yp2 52.5
    set yp3 66.0
    set nfet_pad 5.16
    set pfet_pad 5.205

    # List the devices as name model L nf pitch pad_half_width left row via_source via_drain
    # The generator counts odd strips as sources and even strips as drains. Partial via coverage
    # keeps metal1 only under the bar that a strip is strapped to, which lowers the coupling of the
    # gain node to the supply and to vbp.
    set devices {
        mza nfet_01v8      10   6  10.29  4.98    4.00 ya  100 100
        mzb nfet_01v8      10   6  10.29  4.98   67.88 ya  100 100
        m1a nfet_01v8_lvt  0.35 82  0.64  0.155   4.00 yb  100 100
        m1b nfet_01v8_lvt  0.35 82  0.64  0.155  58.62 yb  100 100
        m2  nfet_01v8_lvt  0.25 40  0.54  0.145 113.74 yb  +20 -60
        m6  pfet_01v8_lvt  2    30  2.29  0.98   60.00 yp1 +45 -45
        m3a pfet_01v8      1    60  1.29  0.48    4.00 yp2 +20 -60
        m3b pfet_01v8      1    60  1.29  0.48   83.54 yp2 +20 -60
        m3c pfet_01v8      1    60  1.29  0.48    4.00 yp3 +20 -60
        m3d pfet_01v8      1    60  1.29  0.48   83.54 yp3 +20 -60
    }

    # Place the transistors
    foreach {name model l nf pitch half xl row via_source via_drain} $devices {
        set cy [set $row]
        set half_height [expr {[string match p* $model] ? 5.83 : 5.785}]
        apply $place gain_$name $model $xl [expr {$cy - $half_height}] \
            [list w 10 l $l nf $nf guard 1 viasrc $via_source viadrn $via_drain]
        dict set geometry $name [dict create cx [expr {$xl + $nf * $pitch / 2.0 + 0.57}] cy $cy \
            nf $nf pitch $pitch half $half left $xl right [expr {$xl + $nf * $pitch + 1.14}] \
            pad [expr {[string match p* $model] ? $pfet_pad : $nfet_pad}]]
    }

    # Place the shunt resistor
    set rz_x 166.0
    set rz_y 28.0
    apply $place gain_rz res_high_po_1p41 [expr {$rz_x - 1.27}] [expr {$rz_y - 13.145}] {l 23 guard 1}

    # Set up strip and finger positions
    set positions [finger_positions $geometry]
    dict with positions {}

    # Set the heights of the metal2 bars and gate bars
    set bars [dict create \
        capacitor [list [expr {$ya - 3.0}] [expr {$ya + 3.0}]] \
        input_source [list [expr {$yb - 4.7}] [expr {$yb - 0.2}]] \
        shared [list [expr {$yb + 0.2}] [expr {$yb + 4.7}]] \
        cascode_drain [list [expr {$yb - 4.7}] [expr {$yb - 3.2}]] \
        cascode_source [list [expr {$yb - 0.6}] [expr {$yb + 4.7}]] \
        bleed_drain [list [expr {$yp1 - 4.7}] [expr {$yp1 - 0.6}]] \
        bleed_source [list [expr {$yp1 + 0.6}] [expr {$yp1 + 4.7}]]]
    foreach {name cy pad} [list input $yb $nfet_pad cascode $yb $nfet_pad bleed $yp1 $pfet_pad \
            load_low $yp2 $pfet_pad load_high $yp3 $pfet_pad] {
        dict set bars ${name}_gate_bottom [list [expr {$cy - $pad - 1.0}] [expr {$cy - $pad}]]
        dict set bars ${name}_gate_top [list [expr {$cy + $pad}] [expr {$cy + $pad + 1.0}]]
    }
    foreach {name cy} [list load_low $yp2 load_high $yp3] {
        dict set bars ${name}_drain [list [expr {$cy - 4.7}] [expr {$cy - 3.2}]]
        dict set bars ${name}_source [list [expr {$cy - 0.6}] [expr {$cy + 4.7}]]
    }

    # Assign the strips to the lower and upper bars
    set plans {}
    set lower {0 82}
    set upper {}
    for {set k 1} {$k < 82} {incr k} {
        if {$k % 2} { lappend lower $k } else { lappend upper $k }
    }
    foreach name {m1a m1b} {
        dict set plans $name [list input_source shared $lower $upper]
    }
    foreach {name nf low high} {m2 40 cascode_drain cascode_source  m6 30 bleed_drain bleed_source
            m3a 60 load_low_drain load_low_source  m3b 60 load_low_drain load_low_source
            m3c 60 load_high_drain load_high_source  m3d 60 load_high_drain load_high_source} {
        set even {}
        set odd {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2} { lappend odd $k } else { lappend even $k }
        }
        dict set plans $name [list $low $high $odd $even]
    }

    # Strap the strips to their bars
    dict for {name plan} $plans {
        lassign $plan low high lower upper
        set first [expr {[apply $strip $name 0] - 0.2}]
        set last [expr {[apply $strip $name [dict get $geometry $name nf]] + 0.2}]
        foreach bar [list $low $high] strips [list $lower $upper] {
            lassign [dict get $bars $bar] by1 by2
            apply $rect metal2 $first $by1 $last $by2
            foreach k $strips {
                apply $strap [apply $strip $name $k] [expr {max($by1 + 0.1, [dict get $geometry $name cy] - 4.6)}] \
                    [expr {min($by2 - 0.1, [dict get $geometry $name cy] + 4.6)}]
            }
        }
    }
    lassign [dict get $bars capacitor] by1 by2
    apply $rect metal2 [expr {[apply $strip mza 0] - 0.2}] $by1 [expr {[apply $strip mzb 6] + 0.2}] $by2
    foreach name {mza mzb} {
        for {set k 0} {$k <= 6} {incr k} {
            apply $strap [apply $strip $name $k] [expr {$by1 + 0.1}] [expr {$by2 - 0.1}]
        }
    }

    # Join the bars of neighboring pieces
    foreach {bar from to} {input_source m1a m1b  shared m1a m2  load_low_drain m3a m3b
            load_low_source m3a m3b  load_high_drain m3c m3d  load_high_source m3c m3d} {
        lassign [dict get $bars $bar] by1 by2
        apply $rect metal2 [apply $strip $from 0] $by1 [apply $strip $to [dict get $geometry $to nf]] $by2
    }

    # Tie each guard ring to its end strips
    foreach name {mza mzb m1a m1b m6 m3a m3b m3c m3d} {
        set g [dict get $geometry $name]
        set cy [dict get $g cy]
        set first [apply $strip $name 0]
        set last [apply $strip $name [dict get $g nf]]
        apply $rect li [expr {[dict get $g left] - 0.085}] [expr {$cy - 4.0}] [expr {$first + 0.085}] [expr {$cy + 4.0}]
        apply $rect li [expr {$last - 0.085}] [expr {$cy - 4.0}] [expr {[dict get $g right] + 0.085}] [expr {$cy + 4.0}]
    }

    # Tie the cascode ring through the input rings
    foreach {from to} {m1a m1b m1b m2} {
        apply $rect li [expr {[dict get $geometry $from right] - 0.085}] [expr {$yb - 4.0}] \
            [expr {[dict get $geometry $to left] + 0.085}] [expr {$yb + 4.0}]
    }

    # Tie the resistor ring to the capacitor ring
    apply $rect li [expr {[dict get $geometry mzb right] - 0.085}] [expr {$rz_y - 13.23}] \
        [expr {$rz_x - 1.0}] [expr {$rz_y - 12.8}]

    # Draw the input gate bars clear of the dummy gates
    # Over the dummy pads only the outer 0.6 um of each bar runs, 0.17 um clear of them.
    set in_right [expr {[apply $finger m1b 80] + 0.155}]
    foreach bar {input_gate_bottom input_gate_top} {
        lassign [dict get $bars $bar] by1 by2
        if {$bar eq "input_gate_top"} {
            apply $rect metal1 0.3 [expr {$by1 + 0.4}] $in_right $by2
        } else {
            apply $rect metal1 0.3 $by1 $in_right [expr {$by2 - 0.4}]
        }
        apply $rect metal1 0.3 $by1 3.0 $by2
        foreach name {m1a m1b} {
            apply $rect metal1 [expr {[apply $finger $name 1] - 0.155}] $by1 [expr {[apply $finger $name 80] + 0.155}] $by2
        }
        apply $rect via1 0.4 [expr {$by1 + 0.1}] 2.4 [expr {$by2 - 0.1}]
    }

    # Tie the dummy gates to the outer strips
    foreach name {m1a m1b} {
        foreach {j k} {0 0 81 82} {
            set xs [apply $strip $name $k]
            set xf [apply $finger $name $j]
            foreach side {1 -1} {
                set near [expr {$yb + $side * $nfet_pad}]
                set edge [expr {$yb + $side * ($nfet_pad + 0.23)}]
                apply $rect metal1 [expr {min($xs - 0.115, $xf - 0.155)}] [expr {min($near, $edge)}] \
                    [expr {max($xs + 0.115, $xf + 0.155)}] [expr {max($near, $edge)}]
                set inner [expr {$yb + $side * 4.9}]
                set outer [expr {$yb + $side * ($nfet_pad + 0.1)}]
                apply $rect metal1 [expr {$xs - 0.115}] [expr {min($inner, $outer)}] \
                    [expr {$xs + 0.115}] [expr {max($inner, $outer)}]
            }
        }
    }

    # Draw the input spine on the left edge
    set in_low [lindex [dict get $bars input_gate_bottom] 0]
    set in_high [lindex [dict get $bars input_gate_top] 1]
    apply $rect metal2 0.0 $in_low 2.5 $in_high

    # Set the vertical metal3 tracks as net left right from to, then the bars they drop onto
    set tracks {
        vdd    6    9    edge         load_high_source {load_low_source load_high_source}
        vss   14   17    edge         input_source     {capacitor input_source}
        vbp   24   26    edge         load_high_gate_top {}
        vss   44   47    edge         input_source     {capacitor input_source}
        x     66   68.5  shared       bleed_drain      {shared bleed_drain}
        vdd   72   75    edge         load_high_source {bleed_source load_low_source load_high_source}
        vbb   80   82    edge         bleed_gate_top   {}
        x     88   90.5  shared       bleed_drain      {shared bleed_drain}
        vss   96   99    edge         input_source     {capacitor input_source}
        x    105  107.5  shared       bleed_drain      {shared bleed_drain}
        gn   120  123    cascode_drain load_high_drain {cascode_drain load_low_drain load_high_drain}
        vcas 138  140    edge         cascode_gate_top {}
    }

    # Draw the other gate bars and drop their bias tracks onto them
    set gate_bars {
        m2  m2  alternate 138 140 {cascode_gate_bottom cascode_gate_top}
        m6  m6  all        80  82 {bleed_gate_bottom bleed_gate_top}
        m3a m3b all        24  26 {load_low_gate_bottom load_low_gate_top}
        m3c m3d all        24  26 {load_high_gate_bottom load_high_gate_top}
    }
    foreach {first last pads tx1 tx2 names} $gate_bars {
        set half [dict get $geometry $first half]
        set nf [dict get $geometry $last nf]
        foreach bar $names side {-1 1} {
            lassign [dict get $bars $bar] by1 by2
            if {$pads eq "alternate"} {
                set j_first [expr {$side > 0 ? 1 : 0}]
                set j_last [expr {$side > 0 ? $nf - 1 : $nf - 2}]
            } else {
                set j_first 0
                set j_last [expr {$nf - 1}]
            }
            set x1 [expr {min([apply $finger $first $j_first] - $half, $tx1)}]
            set x2 [expr {max([apply $finger $last $j_last] + $half, $tx2)}]
            apply $rect metal1 $x1 $by1 $x2 $by2
            apply $stack $tx1 $by1 $tx2 $by2
        }
    }

    # Join the capacitor gate bars and run them to the resistor
    set gz_x [expr {[dict get $geometry mzb right] + 0.75}]
    set mz_gate_left [expr {[apply $finger mza 0] - 4.98}]
    apply $rect metal1 $mz_gate_left [expr {$ya + $nfet_pad}] [expr {$rz_x + 0.6}] [expr {$ya + $nfet_pad + 1.0}]
    apply $rect metal1 $mz_gate_left [expr {$ya - $nfet_pad - 1.0}] [expr {$gz_x + 1.0}] [expr {$ya - $nfet_pad}]
    apply $rect metal1 $gz_x [expr {$ya - $nfet_pad - 1.0}] [expr {$gz_x + 1.0}] [expr {$ya + $nfet_pad + 1.0}]

    # Cover the load rows with one n-well
    apply $rect nwell 3.7 [expr {$yp1 - 6.15}] 162.4 [expr {$yp3 + 6.15}]

    # Draw the tracks and drop them onto the bars
    set pins [dict create]
    foreach {net tx1 tx2 from to drops} $tracks {
        set pin [apply $track $tx1 $tx2 $from $to $drops $bars]
        if {$pin ne ""} {
            dict lappend pins $net $pin
        }
    }

    # Run the gain node to the resistor and the right edge
    set gn_low [expr {$rz_y + 12.5}]
    set gn_high [expr {$rz_y + 14.5}]
    apply $rect metal3 120.0 $gn_low $width $gn_high
    apply $rect metal2 [expr {$rz_x - 0.655}] $gn_low [expr {$rz_x + 0.655}] $gn_high
    apply $rect via1 [expr {$rz_x - 0.555}] [expr {$gn_low + 0.1}] [expr {$rz_x + 0.555}] [expr {$gn_high - 0.1}]
    apply $rect via2 [expr {$rz_x - 0.555}] [expr {$gn_low + 0.1}] [expr {$rz_x + 0.555}] [expr {$gn_high - 0.1}]

    # Collect the pins and the bounding box
    # x is returned too, so the top level can name the cascode node for probes
    lassign [dict get $bars shared] by1 by2
    dict set pins x [list [list metal2 [apply $snap [expr {$x0 + [apply $strip m1a 0]}]] [apply $snap [expr {$y0 + $by1}]] \
        [apply $snap [expr {$x0 + [apply $strip m2 40]}]] [apply $snap [expr {$y0 + $by2}]]]]
    dict set pins in [list [list metal2 [apply $snap $x0] [apply $snap [expr {$y0 + $in_low}]] \
        [apply $snap [expr {$x0 + 2.5}]] [apply $snap [expr {$y0 + $in_high}]]]]
    dict set pins gn [list [list metal3 [apply $snap [expr {$x0 + $width - 2.0}]] [apply $snap [expr {$y0 + $gn_low}]] \
        [apply $snap [expr {$x0 + $width}]] [apply $snap [expr {$y0 + $gn_high}]]]]
    dict set pins bbox [list [apply $snap $x0] [apply $snap $y0] \
        [apply $snap [expr {$x0 + $width}]] [apply $snap [expr {$y0 + $height}]]]
    return $pins
}
