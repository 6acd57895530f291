# Yeltia gain stage layout

proc yeltia_gain {x0 y0} {
    # Set up the drawing helpers
    set helpers [drawing_helpers $x0 $y0]
    dict with helpers {}

    # Set the floor plan
    lassign {170.0 112.0} width height
    lassign {10.5 23.5 37.5 52.0 65.5 79.0 92.7 105.02} yz ya yb yp1 yp2 yp3 yd1 yd2
    lassign {166.0 34.0} rz_x rz_y
    set nfet_pad 5.16

    # List the devices as name model L nf pitch pad_half_width left row via_source via_drain odd_bar even_bar
    # The generator counts odd strips as sources and even strips as drains. Partial via coverage
    # keeps metal1 only under the bar that a strip is strapped to, which lowers the coupling of the
    # gain node to the supply and to vbp.
    set devices {
        mzc nfet_01v8      10   6  10.29  4.98    4.00 yz  100 100 capacitor_low   capacitor_low
        mzd nfet_01v8      10   6  10.29  4.98   67.88 yz  100 100 capacitor_low   capacitor_low
        mza nfet_01v8      10   6  10.29  4.98    4.00 ya  100 100 capacitor       capacitor
        mzb nfet_01v8      10   6  10.29  4.98   67.88 ya  100 100 capacitor       capacitor
        m1a nfet_01v8_lvt  0.35 82  0.64  0.155   4.00 yb  100 100 input_source    shared
        m1b nfet_01v8_lvt  0.35 82  0.64  0.155  58.62 yb  100 100 input_source    shared
        m2  nfet_01v8_lvt  0.5  40  0.79  0.23  113.74 yb  +20 -60 cascode_drain   cascode_source
        m6  pfet_01v8_lvt  2    30  2.29  0.98   60.00 yp1 +45 -45 bleed_drain     bleed_source
        m3a pfet_01v8      1    60  1.29  0.48    4.00 yp2 +20 -60 load_low_drain  load_low_source
        m3b pfet_01v8      1    60  1.29  0.48   83.54 yp2 +20 -60 load_low_drain  load_low_source
        m3c pfet_01v8      1    60  1.29  0.48    4.00 yp3 +20 -60 load_high_drain load_high_source
        m3d pfet_01v8      1    60  1.29  0.48   83.54 yp3 +20 -60 load_high_drain load_high_source
        mda nfet_01v8      4    25  4.29  1.98    4.00 yd1 100 100 decap_strips_a  decap_strips_a
        mdb nfet_01v8      4    25  4.29  1.98    4.00 yd2 100 100 decap_strips_b  decap_strips_b
    }

    # Place the transistors and tie each guard ring to its end strips
    # The cascode's end strips are the cascode node, so its ring is tied through the input rings.
    foreach {name model l nf pitch half xl row via_source via_drain odd even} $devices {
        set cy [set $row]
        lassign [expr {[string match p* $model] ? {5.83 5.205} : {5.785 5.16}}] half_height pad
        apply $place gain_$name $model $xl [expr {$cy - $half_height}] \
            [list w 10 l $l nf $nf guard 1 viasrc $via_source viadrn $via_drain]
        set xr [expr {$xl + $nf * $pitch + 1.14}]
        dict set geometry $name [dict create cx [expr {$xl + $nf * $pitch / 2.0 + 0.57}] cy $cy nf $nf \
            pitch $pitch half $half left $xl right $xr pad $pad odd $odd even $even]
        if {$name ne "m2"} {
            apply $rect li [expr {$xl - 0.085}] [expr {$cy - 4.0}] [expr {$xl + 0.655}] [expr {$cy + 4.0}]
            apply $rect li [expr {$xr - 0.655}] [expr {$cy - 4.0}] [expr {$xr + 0.085}] [expr {$cy + 4.0}]
        }
    }
    foreach {from to} {m1a m1b m1b m2} {
        apply $rect li [expr {[dict get $geometry $from right] - 0.085}] [expr {$yb - 4.0}] \
            [expr {[dict get $geometry $to left] + 0.085}] [expr {$yb + 4.0}]
    }
    set positions [finger_positions $geometry]
    dict with positions {}

    # Place the shunt resistor and tie its ring to the capacitor ring
    apply $place gain_rz res_high_po_1p41 [expr {$rz_x - 1.27}] [expr {$rz_y - 7.145}] {l 11 guard 1}
    apply $rect li [expr {[dict get $geometry mzb right] - 0.085}] [expr {$rz_y - 7.23}] \
        [expr {$rz_x - 1.0}] [expr {$rz_y - 6.8}]

    # Draw the metal2 bars as name row bottom top, across the strips of the first to the last device
    foreach {name row low high first last} {
        capacitor_low    yz  -3.0  3.0 mzc mzd
        capacitor        ya  -3.0  3.0 mza mzb
        input_source     yb  -4.7 -0.2 m1a m1b
        shared           yb   0.2  4.7 m1a m2
        cascode_drain    yb  -4.7 -3.2 m2  m2
        cascode_source   yb  -0.6  4.7 m2  m2
        bleed_drain      yp1 -4.7 -0.6 m6  m6
        bleed_source     yp1  0.6  4.7 m6  m6
        load_low_drain   yp2 -4.7 -3.2 m3a m3b
        load_low_source  yp2 -0.6  4.7 m3a m3b
        load_high_drain  yp3 -4.7 -3.2 m3c m3d
        load_high_source yp3 -0.6  4.7 m3c m3d
        decap_strips_a   yd1 -3.0  3.0 mda mda
        decap_strips_b   yd2 -3.0  3.0 mdb mdb
    } {
        lassign [list [expr {[set $row] + $low}] [expr {[set $row] + $high}]] by1 by2
        dict set bars $name [list $by1 $by2]
        apply $rect metal2 [expr {[apply $strip $first 0] - 0.2}] $by1 \
            [expr {[apply $strip $last [dict get $geometry $last nf]] + 0.2}] $by2
    }

    # Strap each strip to its bar, within the channel
    # The input's end strips go to vss with its dummy fingers.
    dict for {name g} $geometry {
        dict with g {}
        for {set k 0} {$k <= $nf} {incr k} {
            set bar [expr {$k % 2 || ($name in {m1a m1b} && $k % $nf == 0) ? $odd : $even}]
            lassign [dict get $bars $bar] by1 by2
            apply $strap [apply $strip $name $k] [expr {max($by1 + 0.1, $cy - 4.6)}] [expr {min($by2 - 0.1, $cy + 4.6)}]
        }
    }

    # Draw the input gate bars clear of the dummy gates, and tie the dummy gates to the outer strips
    # Over the dummy pads only the outer 0.6 um of each bar runs, 0.17 um clear of them.
    set in_right [expr {[apply $finger m1b 80] + 0.155}]
    foreach side {-1 1} {
        set edge [expr {$yb + $side * ($nfet_pad + 1.0)}]
        lassign [lsort -real [list [expr {$yb + $side * $nfet_pad}] $edge]] by1 by2
        lassign [lsort -real [list [expr {$yb + $side * ($nfet_pad + 0.4)}] $edge]] outer1 outer2
        apply $rect metal1 0.3 $outer1 $in_right $outer2
        apply $rect metal1 0.3 $by1 3.0 $by2
        apply $rect via1 0.4 [expr {$by1 + 0.1}] 2.4 [expr {$by2 - 0.1}]
        set y [expr {$yb + $side * ($nfet_pad + 0.115)}]
        foreach name {m1a m1b} {
            apply $rect metal1 [expr {[apply $finger $name 1] - 0.155}] $by1 [expr {[apply $finger $name 80] + 0.155}] $by2
            foreach {k j reach} {0 0 0.155 82 81 -0.155} {
                set xs [apply $strip $name $k]
                set xf [expr {[apply $finger $name $j] + $reach}]
                apply $route [list $xs [expr {$yb + $side * 4.9}] metal1 $xs $y metal1 $xf $y]
            }
        }
    }

    # Draw the input spine on the left edge
    set in_low [expr {$yb - $nfet_pad - 1.0}]
    set in_high [expr {$yb + $nfet_pad + 1.0}]
    apply $rect metal2 0.0 $in_low 2.5 $in_high

    # Draw the other gate bars as first last bottom_fingers top_fingers group track, with vias up to it
    # The cascode's pads alternate, so each bar leaves out the end finger whose pad is on the other side.
    foreach {first last bottom top group tx1 tx2} {
        m2  m2  {0 38} {1 39} cascode   114 116
        m6  m6  {0 29} {0 29} bleed      80  82
        m3a m3b {0 59} {0 59} load_low   24  26
        m3c m3d {0 59} {0 59} load_high  24  26
    } {
        set g [dict get $geometry $first]
        dict with g {}
        foreach side {bottom top} fingers [list $bottom $top] by1 [list [expr {$cy - $pad - 1.0}] [expr {$cy + $pad}]] {
            set by2 [expr {$by1 + 1.0}]
            dict set bars ${group}_gate_$side [list $by1 $by2]
            apply $rect metal1 [expr {min([apply $finger $first [lindex $fingers 0]] - $half, $tx1)}] $by1 \
                [expr {max([apply $finger $last [lindex $fingers 1]] + $half, $tx2)}] $by2
            apply $stack $tx1 $by1 $tx2 $by2
        }
    }

    # Join the capacitor gate bars and run them to the resistor
    set gz_x [expr {[dict get $geometry mzb right] + 0.75}]
    set mz_gate_left [expr {[apply $finger mza 0] - 4.98}]
    apply $rect metal1 $mz_gate_left [expr {$ya + $nfet_pad}] [expr {$rz_x + 0.6}] [expr {$ya + $nfet_pad + 1.0}]
    foreach y [list [expr {$yz - $nfet_pad - 1.0}] [expr {$yz + $nfet_pad}] [expr {$ya - $nfet_pad - 1.0}]] {
        apply $rect metal1 $mz_gate_left $y [expr {$gz_x + 1.0}] [expr {$y + 1.0}]
    }
    apply $rect metal1 $gz_x [expr {$yz - $nfet_pad - 1.0}] [expr {$gz_x + 1.0}] [expr {$ya + $nfet_pad + 1.0}]

    # Cover the load rows with one n-well
    apply $rect nwell 3.7 [expr {$yp1 - 6.15}] 162.4 [expr {$yp3 + 6.15}]

    # Draw the vertical metal3 tracks as net left right from to, with the bars they drop onto
    # Tracks from the edge are returned whole, so that the rails can land anywhere along them.
    # vcas rises left of the gn track, because the gain node runs to the right edge across the
    # cascode row, at the height of the buffer's gn pin.
    foreach {net tx1 tx2 from to drops} {
        vdd    5.5  9.5  edge          load_high_source   {load_low_source load_high_source}
        vss   13.5 17.5  edge          input_source       {capacitor_low capacitor input_source}
        vbp   24   26    edge          load_high_gate_top {}
        vss   43.5 47.5  edge          input_source       {capacitor_low capacitor input_source}
        x     66   68.5  shared        bleed_drain        {shared bleed_drain}
        vdd   71.5 75.5  edge          load_high_source   {bleed_source load_low_source load_high_source}
        vbb   80   82    edge          bleed_gate_top     {}
        x     88   90.5  shared        bleed_drain        {shared bleed_drain}
        vss   95.5 99.5  edge          input_source       {capacitor_low capacitor input_source}
        x    105  107.5  shared        bleed_drain        {shared bleed_drain}
        gn   120  123    cascode_drain load_high_drain    {cascode_drain load_low_drain load_high_drain}
        vcas 114  116    edge          cascode_gate_top   {}
    } {
        apply $track $tx1 $tx2 $from $to $drops $bars
        if {$from eq "edge"} {
            dict lappend pins $net [list metal3 {*}[apply $absolute $tx1 0 $tx2 [lindex [dict get $bars $to] 1]]]
        }
    }

    # Cover the decoupling capacitor's bars with metal3, its strips for vss and its gates for vdd
    # The halves share the middle gate bar.
    set strips [list [expr {[apply $strip mda 0] - 0.2}] [expr {[apply $strip mda 25] + 0.2}]]
    set gates [list [expr {[apply $finger mda 0] - 1.98}] [expr {[apply $finger mda 24] + 1.98}]]
    foreach {net by1 by2} [list vss {*}[dict get $bars decap_strips_a] vss {*}[dict get $bars decap_strips_b] \
            vdd [expr {$yd1 - $nfet_pad - 1.0}] [expr {$yd1 - $nfet_pad}] \
            vdd [expr {$yd1 + $nfet_pad}] [expr {$yd2 - $nfet_pad}] \
            vdd [expr {$yd2 + $nfet_pad}] [expr {$yd2 + $nfet_pad + 1.0}]] {
        lassign [expr {$net eq "vss" ? $strips : $gates}] x1 x2
        if {$net eq "vdd"} {
            apply $rect metal1 $x1 $by1 $x2 $by2
            apply $stack $x1 $by1 $x2 $by2
        } else {
            apply $rect via2 [expr {$x1 + 0.1}] [expr {$by1 + 0.1}] [expr {$x2 - 0.1}] [expr {$by2 - 0.1}]
        }
        apply $rect metal3 $x1 $by1 $x2 $by2
        dict lappend pins decap_$net [list metal3 {*}[apply $absolute $x1 $by1 $x2 $by2]]
    }

    # Run the gain node from the resistor to the right edge
    set gn_low [expr {$rz_y + 6.5}]
    set gn_high [expr {$rz_y + 8.5}]
    apply $rect metal3 120.0 $gn_low $width $gn_high
    apply $stack [expr {$rz_x - 0.655}] $gn_low [expr {$rz_x + 0.655}] $gn_high

    # Return the pins and the outline
    # x is returned too, so the top level can name the cascode node for probes.
    lassign [dict get $bars shared] by1 by2
    dict set pins x [list [list metal2 {*}[apply $absolute [apply $strip m1a 0] $by1 [apply $strip m2 40] $by2]]]
    dict set pins in [list [list metal2 {*}[apply $absolute 0 $in_low 2.5 $in_high]]]
    dict set pins gn [list [list metal3 {*}[apply $absolute [expr {$width - 2.0}] $gn_low $width $gn_high]]]
    dict set pins bbox [apply $absolute 0 0 $width $height]
    return $pins
}
