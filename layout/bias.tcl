# yeltia bias generator

proc yeltia_bias {x0 y0} {
    set width 296.0
    set band_b 20.8
    set rail_y 32.0
    set row_a 34.4
    set row_b 36.4
    set cap_y 38.4
    set height [expr {$cap_y + 28.5}]
    set devices {}
    set shapes {}

    # Define geometry helpers
    set mos {{x y w l nf kind} {
        set p [expr {$l + 0.29}]
        set hw [expr {($nf * $p + 0.29) / 2.0 + 0.425}]
        set hh [expr {($w + ($kind eq "n" ? 1.26 : 1.31)) / 2.0}]
        set cb [expr {$y + 0.475}]
        set ct [expr {$cb + $w}]
        set padlow [expr {$ct + ($kind eq "n" ? 0.16 : 0.205)}]
        dict create p $p nf $nf l $l cx [expr {$x + $hw}] left $x right [expr {$x + 2.0 * $hw}] \
            bottom $y top [expr {$y + 2.0 * $hh}] cb $cb ct $ct \
            padlow $padlow padhigh [expr {$padlow + 0.23}] \
            polylow [expr {$padlow + 0.03}] gatey [expr {$padlow + 0.115}]
    }}
    set strip {{dev j} {
        expr {[dict get $dev cx] + ($j - [dict get $dev nf] / 2.0) * [dict get $dev p]}
    }}
    set finger {{dev i} {
        expr {[dict get $dev cx] + ($i + 0.5 - [dict get $dev nf] / 2.0) * [dict get $dev p]}
    }}
    set via1 {{x y} {
        list [list metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]] \
            [list metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]] \
            [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
    }}
    set via2 {{x y} {
        list [list metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]] \
            [list metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]] \
            [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
    }}
    set stack {{xa xb y} {
        upvar 1 via1 via1 via2 via2
        concat [apply $via1 $xa $y] [apply $via2 $xb $y] \
            [list [list metal2 [expr {min($xa, $xb) - 0.16}] [expr {$y - 0.16}] \
                       [expr {max($xa, $xb) + 0.16}] [expr {$y + 0.16}]]]
    }}
    set source_tie {{dev j} {
        upvar 1 strip strip
        set xs [apply $strip $dev $j]
        list [list li [expr {$xs - 0.085}] [dict get $dev bottom] [expr {$xs + 0.085}] \
                  [expr {[dict get $dev cb] + 0.05}]]
    }}
    set dummy_gate_tie {{dev i} {
        upvar 1 finger finger
        set xf [apply $finger $dev $i]
        set half [expr {[dict get $dev l] / 2.0 - 0.1}]
        list [list li [expr {$xf - $half}] [dict get $dev polylow] [expr {$xf + $half}] [dict get $dev top]]
    }}
    set gate_bar {{dev first last} {
        upvar 1 finger finger
        set half [expr {[dict get $dev l] / 2.0 - 0.02}]
        list [list metal1 [expr {[apply $finger $dev $first] - $half}] [dict get $dev padlow] \
                  [expr {[apply $finger $dev $last] + $half}] [dict get $dev padhigh]]
    }}

    # Set track heights
    array set track_y {
        core_sr 6.27 core_vpm 11.0 core_vn 13.6
        nmir_vbbr 4.7 nmir_vbpr 5.6 nmir_vnr 6.5
        vbn 16.2 vcasr 17.1 vnr 18.0 vn 18.9 vpm 19.8
    }
    foreach name [array names track_y] {
        set track_x($name) {}
        set track_half($name) 0.2
    }

    # Widen the source track to RB
    # MB2's current flows along it in series with RB, so a narrow track would add tens
    # of ohms to a 2.8 kohm resistor and move the bias current.
    set track_half(core_sr) 0.5

    # Place the core pair as B B A B B between dummies
    set corex 3.5
    set corey 4.0
    set core {}
    foreach {tag role nf} {d0 dummy 2 b0 b 10 b1 b 10 a a 10 b2 b 10 b3 b 10 d1 dummy 2} {
        set dev [apply $mos $corex $corey 10 2 $nf n]
        lappend devices bias_core_$tag nfet_01v8 $corex $corey 0 \
            [list w 10 l 2 nf $nf guard 1 topc 1 botc 0 viagb 100]
        lappend core $role $dev
        set corex [dict get $dev right]
    }

    # Bridge the ring metal where the pieces abut
    # The generator stops a ring's metal 25 nm short of its edge, so abutted rings
    # leave a 50 nm gap that fails metal1 spacing unless it is filled.
    foreach {role dev} [lrange $core 2 end] {
        set x [dict get $dev left]
        lappend shapes [list metal1 [expr {$x - 0.2}] [expr {$corey - 0.115}] \
                            [expr {$x + 0.2}] [expr {$corey + 0.115}]]
    }

    # Strap the core fingers
    foreach {role dev} $core {
        set nf [dict get $dev nf]
        if {$role eq "dummy"} {
            for {set j 0} {$j <= $nf} {incr j} {
                lappend shapes {*}[apply $source_tie $dev $j]
            }
            for {set i 0} {$i < $nf} {incr i} {
                lappend shapes {*}[apply $dummy_gate_tie $dev $i]
            }
            continue
        }
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [apply $strip $dev $j]
            if {$j % 2 == 0 && $role eq "a"} {
                lappend shapes {*}[apply $source_tie $dev $j]
                continue
            }
            if {$j % 2 == 0} {
                set net core_sr
            } elseif {$role eq "a"} {
                set net core_vn
            } else {
                set net core_vpm
            }
            lappend shapes {*}[apply $via1 $xs $track_y($net)]
            lappend track_x($net) $xs
        }
        if {$role eq "a"} {
            set core_a $dev
        }
    }

    # Join the core gates
    set first_b [lindex $core 3]
    set last_b [lindex $core end-2]
    lappend shapes [list metal1 [expr {[apply $finger $first_b 0] - 0.98}] [dict get $first_b padlow] \
                        [expr {[apply $finger $last_b 9] + 0.98}] [dict get $first_b padhigh]]

    # Tie the core gates to the diode drains
    set xj [apply $finger $core_a 4]
    set yg [dict get $core_a gatey]
    lappend shapes {*}[apply $via1 $xj $yg]
    lappend shapes [list metal2 [expr {$xj - 0.16}] $track_y(core_vn) [expr {$xj + 0.16}] $yg]
    lappend track_x(core_vn) $xj

    # Strap a mirror array's drains to their channel tracks and its joined gates to the gate track
    set mirror_straps {{dev nf order nets gate_net} {
        upvar 1 shapes shapes track_x track_x track_y track_y source_tie source_tie strip strip \
            via1 via1 dummy_gate_tie dummy_gate_tie gate_bar gate_bar finger finger
        for {set j 0} {$j <= $nf} {incr j} {
            if {$j % 2 == 1 || $j == 0 || $j == $nf} {
                lappend shapes {*}[apply $source_tie $dev $j]
                continue
            }
            set net [dict get $nets [lindex $order [expr {$j / 2 - 1}]]]
            set xs [apply $strip $dev $j]
            lappend shapes [list metal1 [expr {$xs - 0.115}] $track_y($net) [expr {$xs + 0.115}] \
                                [expr {[dict get $dev cb] + 0.1}]]
            lappend shapes {*}[apply $via1 $xs $track_y($net)]
            lappend track_x($net) $xs
        }
        lappend shapes {*}[apply $dummy_gate_tie $dev 0] {*}[apply $dummy_gate_tie $dev [expr {$nf - 1}]]
        lappend shapes {*}[apply $gate_bar $dev 1 [expr {$nf - 2}]]
        set xj [apply $finger $dev [expr {$nf / 2 - 1}]]
        set yg [dict get $dev gatey]
        lappend shapes {*}[apply $via1 $xj $yg]
        lappend shapes [list metal2 [expr {$xj - 0.16}] $track_y($gate_net) [expr {$xj + 0.16}] $yg]
        lappend track_x($gate_net) $xj
    }}

    # Place the PMOS mirror array
    set pmir [apply $mos 22.95 $band_b 2 2 40 p]
    lappend devices bias_pmir pfet_01v8 22.95 $band_b 0 \
        {w 2 l 2 nf 40 guard 1 topc 1 botc 0 viagl 100 viagr 100}
    set porder {mb7 mb9 mb7 mb13 mb7 mb3 mb7 mb4 mb7 mb7 mb7 mb4 mb7 mb3 mb7 mb13 mb7 mb9 mb7}
    array set pnet {mb7 vbn mb9 vcasr mb13 vnr mb3 vn mb4 vpm}

    # Strap the PMOS mirror to the channel
    apply $mirror_straps $pmir 40 $porder [array get pnet] vpm

    # Join the core tracks to the channel
    foreach {net x} {vn 59.0 vpm 62.0} {
        lappend shapes {*}[apply $via2 $x $track_y(core_$net)] {*}[apply $via2 $x $track_y($net)]
        lappend shapes [list metal3 [expr {$x - 0.2}] $track_y(core_$net) [expr {$x + 0.2}] $track_y($net)]
        lappend track_x(core_$net) $x
        lappend track_x($net) $x
    }

    # Place the NMOS mirror array
    set nmir [apply $mos 157.5 7.4 1 2 22 n]
    lappend devices bias_nmir nfet_01v8 157.5 7.4 0 \
        {w 1 l 2 nf 22 guard 1 topc 1 botc 0 viagl 100 viagr 100}
    set norder {mb11 mb5 mb11 mb14 mb11 mb11 mb14 mb11 mb5 mb11}
    array set nnet {mb11 nmir_vbbr mb5 nmir_vbpr mb14 nmir_vnr}

    # Strap the NMOS mirror to its channel
    apply $mirror_straps $nmir 22 $norder [array get nnet] nmir_vnr

    # Join the NMOS mirror gates to the channel
    set x 206.0
    lappend shapes {*}[apply $via2 $x $track_y(nmir_vnr)] {*}[apply $via2 $x $track_y(vnr)]
    lappend shapes [list metal3 [expr {$x - 0.2}] $track_y(nmir_vnr) [expr {$x + 0.2}] $track_y(vnr)]
    lappend track_x(nmir_vnr) $x
    lappend track_x(vnr) $x

    # Place the PMOS loads and start-up pull-up
    set mb12 [apply $mos 157.74 $band_b 4 2 2 p]
    lappend devices bias_mb12 pfet_01v8_lvt 157.74 $band_b 0 \
        {w 4 l 2 nf 2 guard 1 topc 1 botc 0 viagt 100}
    set mb6 [apply $mos 166.5 $band_b 9 1 6 p]
    lappend devices bias_mb6 pfet_01v8 166.5 $band_b 0 \
        {w 9 l 1 nf 6 guard 1 topc 1 botc 0 viagt 100}
    set ms1 [apply $mos 226.0 21.0 0.42 8 1 p]
    lappend devices bias_ms1 pfet_01v8 226.0 21.0 0 \
        {w 0.42 l 8 nf 1 guard 1 topc 1 botc 0 viagt 100}

    # Connect MB12 as a diode
    lappend shapes {*}[apply $source_tie $mb12 0] {*}[apply $source_tie $mb12 2]
    lappend shapes {*}[apply $gate_bar $mb12 0 1]
    set xd [apply $strip $mb12 1]
    set xg [apply $finger $mb12 1]
    set yd [expr {([dict get $mb12 cb] + [dict get $mb12 ct]) / 2.0}]
    set yg [dict get $mb12 gatey]
    lappend shapes {*}[apply $via1 $xd $yd] {*}[apply $via1 $xg $yg]
    lappend shapes [list metal2 [expr {$xd - 0.16}] $yd [expr {$xd + 0.16}] $yg]
    lappend shapes [list metal2 $xd [expr {$yg - 0.16}] $xg [expr {$yg + 0.16}]]
    set mb12_drain [list $xd [expr {$yd + 1.0}]]

    # Connect MB6 as a diode
    for {set j 0} {$j <= 6} {incr j 2} {
        lappend shapes {*}[apply $source_tie $mb6 $j]
    }
    set yd [expr {([dict get $mb6 cb] + [dict get $mb6 ct]) / 2.0}]
    for {set j 1} {$j <= 5} {incr j 2} {
        lappend shapes {*}[apply $via1 [apply $strip $mb6 $j] $yd]
    }
    lappend shapes [list metal2 [expr {[apply $strip $mb6 1] - 0.16}] [expr {$yd - 0.2}] \
                        [expr {[apply $strip $mb6 5] + 0.16}] [expr {$yd + 0.2}]]
    lappend shapes {*}[apply $gate_bar $mb6 0 5]
    set xg [apply $finger $mb6 3]
    set yg [dict get $mb6 gatey]
    lappend shapes {*}[apply $via1 $xg $yg]
    lappend shapes [list metal2 [expr {$xg - 0.16}] $yd [expr {$xg + 0.16}] $yg]
    set mb6_drain_y $yd

    # Strap MS1 with its gate to vss
    lappend shapes {*}[apply $source_tie $ms1 1]
    set xd [apply $strip $ms1 0]
    set yd [expr {([dict get $ms1 cb] + [dict get $ms1 ct]) / 2.0}]
    lappend shapes {*}[apply $via1 $xd $yd] {*}[apply $via2 $xd 21.15]
    lappend shapes [list metal2 [expr {$xd - 0.16}] 21.15 [expr {$xd + 0.16}] $yd]
    set yg [dict get $ms1 gatey]
    lappend shapes {*}[apply $via1 233.0 $yg] {*}[apply $via2 256.0 $yg]
    lappend shapes [list metal2 233.0 [expr {$yg - 0.2}] 256.0 [expr {$yg + 0.2}]]

    # Place the NMOS diodes and start-up devices
    set mb8 [apply $mos 212.0 4.0 5 0.5 1 n]
    lappend devices bias_mb8 nfet_01v8 212.0 4.0 0 {w 5 l 0.5 nf 1 guard 1 topc 1 botc 0 viagb 100}
    set ms2 [apply $mos 215.5 4.0 2 1 1 n]
    lappend devices bias_ms2 nfet_01v8 215.5 4.0 0 {w 2 l 1 nf 1 guard 1 topc 1 botc 0 viagb 100}
    set ms3 [apply $mos 219.5 4.0 1 1 1 n]
    lappend devices bias_ms3 nfet_01v8 219.5 4.0 0 {w 1 l 1 nf 1 guard 1 topc 1 botc 0 viagb 100}
    set mb10 [apply $mos 223.5 4.0 4 0.5 1 n]
    lappend devices bias_mb10 nfet_01v8_lvt 223.5 4.0 0 {w 4 l 0.5 nf 1 guard 1 topc 1 botc 0 viagb 100}

    # Connect the short-gate diodes
    # The gate via sits 0.5 um above the channel, clear of the drain strip, because a
    # 0.5 um gate leaves too little room beside the strip for a via pad on the gate contact.
    foreach {dev yd yv} [list $mb8 6.975 7.6 $mb10 7.2 7.6] {
        set xd [apply $strip $dev 1]
        set xg [dict get $dev cx]
        set yg [expr {[dict get $dev ct] + 0.5}]
        lappend shapes {*}[apply $via1 $xd $yd] {*}[apply $via1 $xg $yg] {*}[apply $via2 $xd $yv]
        lappend shapes [list metal2 [expr {$xd - 0.16}] [expr {$yd - 0.16}] [expr {$xd + 0.16}] $yg]
        lappend shapes [list metal2 $xg [expr {$yg - 0.16}] $xd [expr {$yg + 0.16}]]
    }
    lappend shapes {*}[apply $source_tie $mb8 0]
    set xv [apply $strip $mb8 1]
    lappend shapes {*}[apply $via2 $xv $track_y(vbn)]
    lappend shapes [list metal3 [expr {$xv - 0.2}] 7.6 [expr {$xv + 0.2}] $track_y(vbn)]
    lappend track_x(vbn) $xv
    set xv [apply $strip $mb10 1]
    lappend shapes {*}[apply $via2 $xv $track_y(vcasr)]
    lappend shapes [list metal3 [expr {$xv - 0.2}] 7.6 [expr {$xv + 0.2}] $track_y(vcasr)]
    lappend track_x(vcasr) $xv

    # Strap MS2 and MS3
    lappend shapes {*}[apply $source_tie $ms2 0] {*}[apply $source_tie $ms3 0]
    set xg [dict get $ms2 cx]
    set yg [dict get $ms2 gatey]
    lappend shapes {*}[apply $via1 $xg $yg] {*}[apply $via2 $xg 7.3] {*}[apply $via2 $xg $track_y(vnr)]
    lappend shapes [list metal2 [expr {$xg - 0.16}] $yg [expr {$xg + 0.16}] 7.3]
    lappend shapes [list metal3 [expr {$xg - 0.2}] 7.3 [expr {$xg + 0.2}] $track_y(vnr)]
    lappend track_x(vnr) $xg
    set xd [apply $strip $ms3 1]
    set yd [expr {([dict get $ms3 cb] + [dict get $ms3 ct]) / 2.0}]
    lappend shapes {*}[apply $via1 $xd $yd] {*}[apply $via2 $xd 5.7] {*}[apply $via2 $xd $track_y(vpm)]
    lappend shapes [list metal2 [expr {$xd - 0.16}] $yd [expr {$xd + 0.16}] 5.7]
    lappend shapes [list metal3 [expr {$xd - 0.2}] 5.7 [expr {$xd + 0.2}] $track_y(vpm)]
    lappend track_x(vpm) $xd

    # Route the start-up node
    set xd [apply $strip $ms2 1]
    set yd [expr {([dict get $ms2 cb] + [dict get $ms2 ct]) / 2.0}]
    lappend shapes {*}[apply $via1 $xd $yd]
    lappend shapes [list metal2 [expr {$xd - 0.16}] $yd [expr {$xd + 0.16}] 11.2]
    set xg [dict get $ms3 cx]
    set yg [dict get $ms3 gatey]
    lappend shapes {*}[apply $via1 $xg $yg]
    lappend shapes [list metal2 [expr {$xg - 0.16}] $yg [expr {$xg + 0.16}] 11.2]
    set xs [apply $strip $ms1 0]
    lappend shapes [list metal2 [expr {$xd - 0.16}] 10.8 [expr {$xs + 0.2}] 11.2]
    lappend shapes {*}[apply $via2 $xs 11.0]
    lappend shapes [list metal3 [expr {$xs - 0.2}] 11.0 [expr {$xs + 0.2}] 21.15]

    # Place the MOS capacitors
    # Center MCC on the PMOS capacitors, whose rings are 50 nm taller
    set mcc [apply $mos 3.5 [expr {$cap_y + 0.025}] 25 10 4 n]
    lappend devices bias_mcc nfet_01v8 3.5 [expr {$cap_y + 0.025}] 0 \
        {w 25 l 10 nf 4 guard 1 topc 1 botc 0 viagb 100}
    set mcb [apply $mos 50.5 $cap_y 25 10 12 p]
    lappend devices bias_mcb pfet_01v8_lvt 50.5 $cap_y 0 \
        {w 25 l 10 nf 12 guard 1 topc 1 botc 0 viagb 100}
    set mcbb [apply $mos 175.12 $cap_y 25 10 4 p]
    lappend devices bias_mcbb pfet_01v8_lvt 175.12 $cap_y 0 \
        {w 25 l 10 nf 4 guard 1 topc 1 botc 0 viagb 100}
    set cap_top [dict get $mcb top]

    # Bridge the ring metal between MCB and MCBB
    lappend shapes [list metal1 174.92 [expr {$cap_y - 0.115}] 175.32 [expr {$cap_y + 0.115}]]

    # Tie the capacitor channels to their rings
    foreach dev [list $mcc $mcb $mcbb] {
        set nf [dict get $dev nf]
        for {set j 0} {$j <= $nf} {incr j} {
            lappend shapes {*}[apply $source_tie $dev $j]
        }
        lappend shapes {*}[apply $gate_bar $dev 0 [expr {$nf - 1}]]
    }

    # Place the resistors
    # The resistors are turned on their side so that the long ones fit under the capacitors.
    lappend devices bias_rb res_high_po_1p41 137.5 5.0 1 {l 11.7 guard 1 viagr 100}
    set rc_y [expr {$cap_y + 7.27}]
    lappend devices bias_rc res_high_po_1p41 221.5 [expr {$rc_y - 1.27}] 1 {l 65 guard 1}
    lappend devices bias_rcf res_high_po_0p35 40.0 [expr {$row_a - 0.74}] 1 {l 50 guard 1 viagl 100}
    lappend devices bias_rbf res_high_po_0p35 145.8 [expr {$row_a - 0.74}] 1 {l 20 guard 1}
    lappend devices bias_rbb res_high_po_0p35 159.2 [expr {$row_b - 0.74}] 1 {l 50 guard 1}

    # Tie the grounded resistor ends to their rings
    lappend shapes [list li 153.4 5.9 154.49 6.64]
    lappend shapes [list li 290.7 [expr {$rc_y - 0.37}] 291.79 [expr {$rc_y + 0.37}]]

    # Connect the core sources to RB
    lappend shapes {*}[apply $via1 139.15 $track_y(core_sr)]
    lappend track_x(core_sr) 139.15

    # Route the filter inputs
    lappend shapes {*}[apply $stack 93.2 94.1 $row_a] {*}[apply $via2 94.1 $track_y(vcasr)]
    lappend shapes [list metal3 93.9 $track_y(vcasr) 94.3 $row_a]
    lappend track_x(vcasr) 94.1
    lappend shapes {*}[apply $stack 168.9 169.9 $row_a] {*}[apply $via2 169.9 $track_y(nmir_vbpr)]
    lappend shapes {*}[apply $via2 169.9 $mb6_drain_y]
    lappend shapes [list metal3 169.7 $track_y(nmir_vbpr) 170.1 $row_a]
    lappend track_x(nmir_vbpr) 169.9
    lappend shapes {*}[apply $stack 161.45 160.6 $row_b] {*}[apply $via2 160.6 $track_y(nmir_vbbr)]
    lappend shapes {*}[apply $via2 {*}$mb12_drain]
    lappend shapes [list metal3 160.4 $track_y(nmir_vbbr) 160.8 $row_b]
    lappend track_x(nmir_vbbr) 160.6

    # Route the filtered lines to the capacitors and pins
    set pins {}
    set pin_y [expr {$height - 1.6}]
    set yv [expr {$cap_top + 0.14}]
    foreach {name xa xb yr dev} [list vcas 41.2 42.1 $row_a $mcc vbp 146.9 147.9 $row_a $mcb \
                                     vbb 212.4 213.4 $row_b $mcbb] {
        set yg [dict get $dev gatey]
        lappend shapes {*}[apply $stack $xa $xb $yr] {*}[apply $via1 $xb $yg] {*}[apply $via2 $xb $yv]
        lappend shapes [list metal2 [expr {$xb - 0.16}] $yg [expr {$xb + 0.16}] $yv]
        lappend shapes [list metal3 [expr {$xb - 0.2}] $yr [expr {$xb + 0.2}] $height]
        set pin [list [expr {$xb - 0.8}] $pin_y [expr {$xb + 0.8}] $height]
        lappend shapes [list metal3 {*}$pin]
        dict set pins $name $pin
    }

    # Route cm from RC to MB10
    lappend shapes {*}[apply $stack 222.6 223.6 $rc_y] {*}[apply $via2 223.6 5.3]
    lappend shapes [list metal3 223.4 5.3 223.8 $rc_y]
    set xs [apply $strip $mb10 0]
    lappend shapes {*}[apply $via1 $xs 5.3]
    lappend shapes [list metal2 223.6 5.14 $xs 5.46]

    # Draw the vbn spine
    lappend shapes {*}[apply $via2 240.0 $track_y(vbn)]
    lappend shapes [list metal3 239.8 $track_y(vbn) 240.2 $height]
    lappend track_x(vbn) 240.0
    set pin [list 239.2 $pin_y 240.8 $height]
    lappend shapes [list metal3 {*}$pin]
    dict set pins vbn $pin

    # Draw the tracks
    foreach name [array names track_y] {
        set xs [lsort -real $track_x($name)]
        set half $track_half($name)
        lappend shapes [list metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$track_y($name) - $half}] \
                            [expr {[lindex $xs end] + 0.2}] [expr {$track_y($name) + $half}]]
    }

    # Draw the vss rail, strap and ring taps
    lappend shapes [list metal2 4.5 3.1 257.0 3.7]
    lappend shapes [list metal3 255.0 3.1 257.0 $height]
    foreach x {255.5 256.5} {
        lappend shapes {*}[apply $via2 $x 3.4]
    }
    foreach {x top} {6.0 4.0 30.0 4.0 75.0 4.0 110.0 4.0 133.0 4.0 146.0 5.0 157.5 7.6 209.02 7.6
                     212.965 4.0 216.715 4.0 220.715 4.0 224.465 4.0} {
        lappend shapes [list metal1 [expr {$x - 0.16}] 3.24 [expr {$x + 0.16}] $top]
        lappend shapes {*}[apply $via1 $x 3.4]
    }
    lappend shapes {*}[apply $via1 290.14 $rc_y] {*}[apply $via2 256.0 $rc_y]
    lappend shapes [list metal2 256.0 [expr {$rc_y - 0.2}] 290.14 [expr {$rc_y + 0.2}]]
    set pin [list 255.0 $pin_y 257.0 $height]
    dict set pins vss $pin

    # Tie MCC and RCF to the vss rail
    set ring_y [dict get $mcc bottom]
    set yv [expr {$ring_y - 0.525}]
    lappend shapes {*}[apply $via2 9.5 3.4] {*}[apply $via2 9.5 $yv] {*}[apply $via1 9.5 $ring_y]
    lappend shapes [list metal2 9.34 $yv 9.66 $ring_y]
    lappend shapes [list metal3 9.3 3.4 9.7 $yv]
    lappend shapes [list metal1 43.84 [expr {$row_a + 0.74}] 44.16 $ring_y]

    # Draw the vdd rail, strap and ring taps
    lappend shapes [list metal2 5.0 [expr {$rail_y - 0.4}] 229.5 [expr {$rail_y + 0.4}]]
    lappend shapes [list metal3 5.0 [expr {$rail_y - 0.4}] 7.0 $height]
    foreach x {5.5 6.5} {
        lappend shapes {*}[apply $via2 $x $rail_y]
    }
    set side_top [expr {[dict get $pmir top] - 0.3}]
    foreach {x ring} [list 22.95 $side_top 115.69 $side_top \
                          158.2 [dict get $mb12 top] 174.0 [dict get $mb6 top] \
                          229.0 [dict get $ms1 top] 100.0 $cap_y 120.0 $cap_y 185.0 $cap_y 200.0 $cap_y] {
        lappend shapes [list metal1 [expr {$x - 0.16}] $ring [expr {$x + 0.16}] $rail_y]
        lappend shapes {*}[apply $via1 $x $rail_y]
    }
    set pin [list 5.0 $pin_y 7.0 $height]
    dict set pins vdd $pin

    # Generate the devices
    set savedsnap [snap]
    snap internal
    foreach {name cell x y turn params} $devices {
        set xa [format %.3f [expr {round(($x0 + $x) * 200.0) / 200.0}]]
        set ya [format %.3f [expr {round(($y0 + $y) * 200.0) / 200.0}]]
        box ${xa}um ${ya}um ${xa}um ${ya}um
        magic::gencell sky130::sky130_fd_pr__$cell $name {*}$params
        if {$turn} {
            select cell $name
            clockwise 90
            select clear
        }
    }

    # Paint wiring, then the cuts over it
    set cuts {mcon via1 via2}
    foreach pass {wires cuts} {
        foreach shape $shapes {
            lassign $shape layer xa ya xb yb
            if {($pass eq "cuts") != ([lsearch -exact $cuts $layer] >= 0)} {
                continue
            }
            set coords {}
            foreach v [list [expr {min($xa, $xb) + $x0}] [expr {min($ya, $yb) + $y0}] \
                           [expr {max($xa, $xb) + $x0}] [expr {max($ya, $yb) + $y0}]] {
                lappend coords [format %.3fum [expr {round($v * 200.0) / 200.0}]]
            }
            box {*}$coords
            paint $layer
        }
    }
    snap $savedsnap

    # Return the pins in absolute coordinates
    set result {}
    foreach {name pin} $pins {
        lassign $pin xa ya xb yb
        set absolute [list metal3]
        foreach v [list [expr {$xa + $x0}] [expr {$ya + $y0}] [expr {$xb + $x0}] [expr {$yb + $y0}]] {
            lappend absolute [format %.3f [expr {round($v * 200.0) / 200.0}]]
        }
        dict set result $name [list $absolute]
    }
    set bbox {}
    foreach v [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]] {
        lappend bbox [format %.3f [expr {round($v * 200.0) / 200.0}]]
    }
    dict set result bbox $bbox
    return $result
}
