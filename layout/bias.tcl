# Yeltia bias generator layout

proc yeltia_bias {x0 y0} {
    # Set up the drawing helpers
    set helpers [drawing_helpers $x0 $y0]
    dict with helpers {}

    # Set the floor plan
    set width 296.0
    set band_b 20.8
    set rail_y 32.0
    set row_a 34.4
    set row_b 36.4
    set cap_y 38.4
    set rc_y [expr {$cap_y + 7.27}]
    set height [expr {$cap_y + 28.5}]
    set pin_y [expr {$height - 1.6}]

    # List the core pair as B B A B B between dummies, abutted
    set x 3.5
    foreach {name nf} {d0 2 b0 10 b1 10 a 10 b2 10 b3 10 d1 2} {
        lappend devices core_$name nfet_01v8 $x 4.0 10 2 $nf {viagb 100}
        set x [expr {$x + $nf * 2.29 + 1.14}]
    }

    # List the other transistors as name model left bottom W L nf ring_vias
    # MCC sits 25 nm higher so that it is centred on the PMOS capacitors, whose rings are 50 nm taller.
    lappend devices {*}[list \
        pmir pfet_01v8     22.95  $band_b 2    2   40 {viagl 100 viagr 100} \
        nmir nfet_01v8     157.5  7.4     1    2   22 {viagl 100 viagr 100} \
        mb12 pfet_01v8_lvt 157.74 $band_b 4    2   2  {viagt 100} \
        mb6  pfet_01v8     166.5  $band_b 9    1   6  {viagt 100} \
        ms1  pfet_01v8     226.0  21.0    0.42 8   1  {viagt 100} \
        mb8  nfet_01v8     212.0  4.0     5    0.5 1  {viagb 100} \
        ms2  nfet_01v8     215.5  4.0     2    1   1  {viagb 100} \
        ms3  nfet_01v8     219.5  4.0     1    1   1  {viagb 100} \
        mb10 nfet_01v8_lvt 223.5  4.0     4    0.5 1  {viagb 100} \
        mcc  nfet_01v8     3.5    [expr {$cap_y + 0.025}] 25 10 4 {viagb 100} \
        mcb  pfet_01v8_lvt 50.5   $cap_y  25   10  12 {viagb 100} \
        mcbb pfet_01v8_lvt 175.12 $cap_y  25   10  4  {viagb 100}]

    # Place the transistors, with gate contacts on top only
    foreach {name model x y w l nf ring_vias} $devices {
        apply $place bias_$name $model $x $y [list w $w l $l nf $nf guard 1 topc 1 botc 0 {*}$ring_vias]
        set nmos [string match n* $model]
        set pitch [expr {$l + 0.29}]
        set cb [expr {$y + 0.475}]
        set ct [expr {$cb + $w}]
        set pad [expr {$ct + ($nmos ? 0.16 : 0.205)}]
        dict set geometry $name [dict create nf $nf l $l pitch $pitch cx [expr {$x + $nf * $pitch / 2.0 + 0.57}] \
            left $x right [expr {$x + $nf * $pitch + 1.14}] bottom $y top [expr {$ct + ($nmos ? 0.785 : 0.835)}] \
            cb $cb mid [expr {$cb + $w / 2.0}] ct $ct pad $pad gate [expr {$pad + 0.115}]]
        dict for {key value} [dict get $geometry $name] {
            set at($name,$key) $value
        }
    }
    set positions [finger_positions $geometry]
    dict with positions {}

    # Place the resistors on their side so that the long ones fit under the capacitors
    foreach {name model x y parameters} [list \
        rb  res_high_po_1p41 137.5 5.0                     {l 11.7 guard 1 viagr 100} \
        rc  res_high_po_1p41 221.5 [expr {$rc_y - 1.27}]   {l 65 guard 1} \
        rcf res_high_po_0p35 40.0  [expr {$row_a - 0.74}]  {l 50 guard 1 viagl 100} \
        rbf res_high_po_0p35 145.8 [expr {$row_a - 0.74}]  {l 20 guard 1} \
        rbb res_high_po_0p35 159.2 [expr {$row_b - 0.74}]  {l 50 guard 1}] {
        apply $place bias_$name $model $x $y $parameters
        select cell bias_$name
        clockwise 90
        select clear
    }

    # Bridge the ring metal where the pieces abut
    # The generator stops a ring's metal 25 nm short of its edge, so abutted rings
    # leave a 50 nm gap that fails metal1 spacing unless it is filled.
    foreach name {core_b0 core_b1 core_a core_b2 core_b3 core_d1 mcbb} {
        set x $at($name,left)
        set y $at($name,bottom)
        apply $rect metal1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
    }

    # Tie sources, dummies and capacitor channels to their rings
    # A mirror's odd strips are its sources, and its two end strips belong to the dummies.
    foreach {name rule} {core_d0 all core_d1 all core_a even pmir odd nmir odd mcc all mcb all mcbb all
            mb12 even mb6 even ms1 1 mb8 0 ms2 0 ms3 0} {
        set nf $at($name,nf)
        for {set k 0} {$k <= $nf} {incr k} {
            if {$rule eq "all" || $k eq $rule || ($rule eq "even" && $k % 2 == 0)
                    || ($rule eq "odd" && ($k % 2 || $k == 0 || $k == $nf))} {
                set xs [apply $strip $name $k]
                apply $rect li [expr {$xs - 0.085}] $at($name,bottom) [expr {$xs + 0.085}] [expr {$at($name,cb) + 0.05}]
            }
        }
    }
    foreach {name fingers} {core_d0 {0 1} core_d1 {0 1} pmir {0 39} nmir {0 21}} {
        set half [expr {$at($name,l) / 2.0 - 0.1}]
        foreach j $fingers {
            set xf [apply $finger $name $j]
            apply $rect li [expr {$xf - $half}] [expr {$at($name,pad) + 0.03}] [expr {$xf + $half}] $at($name,top)
        }
    }

    # Join the gates on metal1, from a first finger to a last
    foreach {first j last k} {core_b0 0 core_b3 9  pmir 1 pmir 38  nmir 1 nmir 20  mb12 0 mb12 1  mb6 0 mb6 5
            mcc 0 mcc 3  mcb 0 mcb 11  mcbb 0 mcbb 3} {
        set half [expr {$at($first,l) / 2.0 - 0.02}]
        apply $rect metal1 [expr {[apply $finger $first $j] - $half}] $at($first,pad) \
            [expr {[apply $finger $last $k] + $half}] [expr {$at($first,pad) + 0.23}]
    }

    # Set the metal2 track heights
    array set track_y {
        core_sr 6.27 core_vpm 11.0 core_vn 13.6
        nmir_vbbr 4.7 nmir_vbpr 5.6 nmir_vnr 6.5
        vbn 16.2 vcasr 17.1 vnr 18.0 vn 18.9 vpm 19.8
    }

    # Strap the core sources and drains to their tracks, and the sources on to RB
    apply $via via1 139.15 $track_y(core_sr)
    lappend reach(core_sr) 139.15
    foreach name {core_b0 core_b1 core_a core_b2 core_b3} {
        foreach k [expr {$name eq "core_a" ? {1 3 5 7 9} : {0 1 2 3 4 5 6 7 8 9 10}}] {
            set net [expr {$k % 2 == 0 ? "core_sr" : $name eq "core_a" ? "core_vn" : "core_vpm"}]
            set xs [apply $strip $name $k]
            apply $via via1 $xs $track_y($net)
            lappend reach($net) $xs
        }
    }
    set xg [apply $finger core_a 4]
    apply $route [list $xg $track_y(core_vn) metal2 $xg $at(core_a,gate) via1]
    lappend reach(core_vn) $xg

    # Strap each mirror's drains to their tracks and its gates to its gate track, and join the
    # core and NMOS mirror tracks to the channel
    foreach {name order nets gate_net} {
        pmir {mb7 mb9 mb7 mb13 mb7 mb3 mb7 mb4 mb7 mb7 mb7 mb4 mb7 mb3 mb7 mb13 mb7 mb9 mb7}
             {mb7 vbn mb9 vcasr mb13 vnr mb3 vn mb4 vpm} vpm
        nmir {mb11 mb5 mb11 mb14 mb11 mb11 mb14 mb11 mb5 mb11}
             {mb11 nmir_vbbr mb5 nmir_vbpr mb14 nmir_vnr} nmir_vnr
    } {
        set k 2
        foreach device $order {
            set net [dict get $nets $device]
            set xs [apply $strip $name $k]
            apply $route [list $xs $track_y($net) via1 metal1 $xs [expr {$at($name,cb) + 0.1}]]
            lappend reach($net) $xs
            incr k 2
        }
        set xg [apply $finger $name [expr {$at($name,nf) / 2 - 1}]]
        apply $route [list $xg $track_y($gate_net) metal2 $xg $at($name,gate) via1]
        lappend reach($gate_net) $xg
    }
    foreach {from to x} {core_vn vn 59.0 core_vpm vpm 62.0 nmir_vnr vnr 206.0} {
        apply $route [list $x $track_y($from) via2 metal3 $x $track_y($to) via2]
        lappend reach($from) $x
        lappend reach($to) $x
    }

    # Connect MB12 and MB6 as diodes
    set xd [apply $strip mb12 1]
    apply $route [list $xd $at(mb12,mid) via1 metal2 $xd $at(mb12,gate) metal2 [apply $finger mb12 1] $at(mb12,gate) via1]
    set y $at(mb6,mid)
    apply $route [list [apply $strip mb6 1] $y via1 metal2 [apply $strip mb6 3] $y via1 metal2 [apply $strip mb6 5] $y via1] 0.4
    set xg [apply $finger mb6 3]
    apply $route [list $xg $y metal2 $xg $at(mb6,gate) via1]

    # Connect MB8 and MB10 as diodes and run them to vbn and vcasr
    # Put the gate via 0.5 um above the channel, clear of the drain strip: a 0.5 um gate
    # leaves too little room beside the strip for a via pad on the gate contact.
    foreach {name yd net} {mb8 6.975 vbn mb10 7.2 vcasr} {
        set xd [apply $strip $name 1]
        set yg [expr {$at($name,ct) + 0.5}]
        apply $route [list $xd $yd via1 metal2 $xd 7.6 via2 metal2 $xd $yg metal2 $at($name,cx) $yg via1]
        apply $route [list $xd 7.6 metal3 $xd $track_y($net) via2]
        lappend reach($net) $xd
    }

    # Route the start-up devices
    # MS2's gate goes to vnr, MS3's drain to vpm, MS1's gate to vss and the node between them to MS1.
    foreach {x y turn net} [list $at(ms2,cx) $at(ms2,gate) 7.3 vnr [apply $strip ms3 1] $at(ms3,mid) 5.7 vpm] {
        apply $route [list $x $y via1 metal2 $x $turn via2 metal3 $x $track_y($net) via2]
        lappend reach($net) $x
    }
    set xd [apply $strip ms2 1]
    set xs [apply $strip ms1 0]
    apply $route [list $xd $at(ms2,mid) via1 metal2 $xd 11.0 metal2 $xs 11.0 via2 \
        metal3 $xs 21.15 via2 metal2 $xs $at(ms1,mid) via1]
    set xg $at(ms3,cx)
    apply $route [list $xg $at(ms3,gate) via1 metal2 $xg 11.0]
    apply $route [list 233.0 $at(ms1,gate) via1 metal2 256.0 $at(ms1,gate) via2] 0.4

    # Route each filter from its track, and any diode it drops onto, to its resistor
    # and on to its capacitor and pin
    set pins {vdd {5.0 7.0} vss {255.0 257.0} vbn {239.2 240.8}}
    set yv [expr {$at(mcb,top) + 0.14}]
    foreach {name row in_a in_b track drops out_a out_b device} [list \
        vcas $row_a 93.2   94.1  vcasr     {}                            41.2  42.1  mcc \
        vbp  $row_a 168.9  169.9 nmir_vbpr $at(mb6,mid)                  146.9 147.9 mcb \
        vbb  $row_b 161.45 160.6 nmir_vbbr [expr {$at(mb12,mid) + 1.0}] 212.4 213.4 mcbb] {
        apply $route [list $in_a $row via1 metal2 $in_b $row via2 metal3 $in_b $track_y($track) via2]
        foreach y $drops { apply $via via2 $in_b $y }
        lappend reach($track) $in_b
        apply $route [list $out_a $row via1 metal2 $out_b $row via2 metal3 $out_b $height]
        apply $route [list $out_b $at($device,gate) via1 metal2 $out_b $yv via2]
        dict set pins $name [list [expr {$out_b - 0.8}] [expr {$out_b + 0.8}]]
    }

    # Route cm from RC to MB10 and vbn up to its pin
    apply $route [list 222.6 $rc_y via1 metal2 223.6 $rc_y via2 metal3 223.6 5.3 via2 metal2 [apply $strip mb10 0] 5.3 via1]
    apply $route [list 240.0 $track_y(vbn) via2 metal3 240.0 $height]
    lappend reach(vbn) 240.0

    # Draw the tracks
    # Widen the source track to RB to 1 um. MB2's current flows along it in series with RB,
    # so a narrow track would add tens of ohms to a 2.8 kohm resistor and move the bias current.
    foreach {name y} [array get track_y] {
        set half [expr {$name eq "core_sr" ? 0.5 : 0.2}]
        apply $rect metal2 [expr {[tcl::mathfunc::min {*}$reach($name)] - 0.2}] [expr {$y - $half}] \
            [expr {[tcl::mathfunc::max {*}$reach($name)] + 0.2}] [expr {$y + $half}]
    }

    # Draw the supply rails with their risers to the pins, and tap the rings on them
    set side_top [expr {$at(pmir,top) - 0.3}]
    set vss_taps {6.0 4.0 30.0 4.0 75.0 4.0 110.0 4.0 133.0 4.0 146.0 5.0 157.5 7.6 209.02 7.6
        212.965 4.0 216.715 4.0 220.715 4.0 224.465 4.0}
    set vdd_taps [list 22.95 $side_top 115.69 $side_top 158.2 $at(mb12,top) 174.0 $at(mb6,top) 229.0 $at(ms1,top) \
        100.0 $cap_y 120.0 $cap_y 185.0 $cap_y 200.0 $cap_y]
    foreach {y half left right riser taps} [list 3.4 0.3 4.5 257.0 255.0 $vss_taps $rail_y 0.4 5.0 229.5 5.0 $vdd_taps] {
        apply $rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        apply $rect metal3 $riser [expr {$y - $half}] [expr {$riser + 2.0}] $height
        apply $via via2 [expr {$riser + 0.5}] $y
        apply $via via2 [expr {$riser + 1.5}] $y
        foreach {x ring} $taps {
            apply $route [list $x $ring metal1 $x $y via1] 0.32
        }
    }

    # Tie RB, RC, MCC and RCF to vss
    apply $rect li 153.4 5.9 154.49 6.64
    apply $rect li 290.7 [expr {$rc_y - 0.37}] 291.79 [expr {$rc_y + 0.37}]
    apply $route [list 290.14 $rc_y via1 metal2 256.0 $rc_y via2] 0.4
    set ring_y $at(mcc,bottom)
    apply $route [list 9.5 3.4 via2 metal3 9.5 [expr {$ring_y - 0.525}] via2 metal2 9.5 $ring_y via1]
    apply $rect metal1 43.84 [expr {$row_a + 0.74}] 44.16 $ring_y

    # Draw the pins and return them with the outline
    dict for {name span} $pins {
        lassign $span x1 x2
        apply $rect metal3 $x1 $pin_y $x2 $height
        dict set result $name [list [list metal3 {*}[apply $absolute $x1 $pin_y $x2 $height]]]
    }
    dict set result bbox [apply $absolute 0 0 $width $height]
    return $result
}
