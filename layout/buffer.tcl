# Yeltia output buffer layout

proc yeltia_buffer {x0 y0} {
    # Set up the drawing helpers
    set helpers [drawing_helpers $x0 $y0]
    dict with helpers {}
    set width 96.0
    set height 84.0

    # List the transistors as name model W L nf left row_center
    # The follower rows and the sink sit low, the vddo row and the steering pair with its mirrors above
    # them, and the filter capacitor MF, the reference diode M8 and M9 above those.
    set devices {
        m4a nfet_01v8_lvt 10  0.15 100 7.8   14.1
        m4b nfet_01v8_lvt 10  0.15 100 7.8   28.1
        m5  nfet_01v8_lvt 10  0.5  20  63.5  14.1
        m14 pfet_01v8     4   1    13  4.0   45.0
        m10 pfet_01v8     4   1    28  21.91 45.0
        m7  pfet_01v8     10  0.5  4   65.5  47.0
        m11 pfet_01v8     10  0.5  4   69.8  47.0
        m12 nfet_01v8_lvt 10  0.5  1   74.8  47.0
        m13 nfet_01v8_lvt 10  0.5  1   76.73 47.0
        m6  nfet_01v8_lvt 10  0.5  1   78.66 47.0
        mf  pfet_01v8     10  10   2   4.0   56.33
        m8  pfet_01v8     4   1    8   30.0  53.33
        m9  nfet_01v8     2.5 0.5  1   90.5  56.035
    }

    # Place the transistors
    # A PMOS ring is 45 nm taller than an NMOS ring, and so is its gate pad offset.
    foreach {name model w l nf xl cy} $devices {
        set pmos [string match p* $model]
        set half [expr {$w / 2.0 + ($pmos ? 0.83 : 0.785)}]
        apply $place buffer_$name $model $xl [expr {$cy - $half}] [list w $w l $l nf $nf guard 1]
        set pitch [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
        dict set geometry $name [dict create cx [expr {$xl + $nf * $pitch / 2.0 + 0.57}] cy $cy nf $nf \
            pitch $pitch left $xl right [expr {$xl + $nf * $pitch + 1.14}] reach [expr {$w / 2.0 - 0.2}] \
            pad [expr {$w / 2.0 + ($pmos ? 0.205 : 0.16)}] half [expr {$l < 0.2 ? 0.155 : $l / 2.0 - 0.02}]]
    }
    set positions [finger_positions $geometry]
    dict with positions {}

    # Place the resistors on their side and the MIM capacitors
    # CC is mirrored so that its bottom plate contact faces the gn spine, away from the pg strap.
    foreach {name model x y parameters turn} {
        rf res_high_po_0p35 27.0 61.0 {l 50 guard 1} {clockwise 90}
        rg res_high_po_0p35 66.0 64.0 {l 10 guard 1} {clockwise 90}
        cc cap_mim_m3_1     1.0  66.0 {w 12 l 12}    sideways
        cd cap_mim_m3_1     71.5 67.0 {w 15 l 15}    {}
    } {
        apply $place buffer_$name $model $x $y $parameters
        select cell buffer_$name
        {*}$turn
        select clear
    }

    # Strap the strips to metal2, even strips below the row center and odd strips above it
    # MF is a capacitor to vddo, so all of its strips go below. M9 is strapped with the links.
    dict for {name g} $geometry {
        if {$name eq "m9"} {
            continue
        }
        dict with g {}
        set low [expr {min($reach, 4.6)}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [apply $strip $name $k]
            if {$k % 2 && $name ne "mf"} {
                apply $strap $x [expr {$cy + 0.3}] [expr {$cy + $low}]
            } else {
                apply $strap $x [expr {$cy - $low}] [expr {$cy - 0.3}]
            }
        }
    }

    # Draw the metal2 bars over each group of devices that shares a net, as side first last
    foreach {side first last} {
        low m4a m4a  high m4a m4a  low m4b m4b  high m4b m4b  low m5 m5  high m5 m5
        low m14 m10  high m14 m14  high m10 m10  low m7 m11  high m7 m7  high m11 m11
        low m12 m6  high m12 m12  high m13 m6  low mf mf  low m8 m8  high m8 m8
    } {
        set cy [dict get $geometry $first cy]
        set low [expr {min([dict get $geometry $first reach], 4.6)}]
        lassign [expr {$side eq "low" ? [list [expr {-$low}] -0.3] : [list 0.3 $low]}] y1 y2
        apply $rect metal2 [expr {[apply $strip $first 0] - 0.2}] [expr {$cy + $y1 - 0.1}] \
            [expr {[apply $strip $last [dict get $geometry $last nf]] + 0.2}] [expr {$cy + $y2 + 0.1}]
    }

    # Tie the end strips on the body net to their rings
    foreach {name sides} {m4a {0 1} m4b {0 1} m14 {0} m10 {0 1} m7 {0 1} m11 {0 1} mf {0 1} m8 {0 1}} {
        set g [dict get $geometry $name]
        set span [expr {min([dict get $g reach] - 0.8, 4.0)}]
        foreach side $sides {
            set x [dict get $g [expr {$side ? "right" : "left"}]]
            set inner [expr {$side ? $x - 0.655 : $x + 0.655}]
            apply $rect li [expr {min($x, $inner) - 0.085 * !$side}] [expr {[dict get $g cy] - $span}] \
                [expr {max($x, $inner) + 0.085 * $side}] [expr {[dict get $g cy] + $span}]
        }
    }

    # Draw the follower's isolated well
    # The n-well ring reaches 0.5 um outside the deep n-well and 1.5 um inside it. The deep n-well
    # keeps 4.5 um from every n-well outside it, the block's own PMOS wells included.
    apply $rect dnwell 4.5 5.0 60.2 37.2
    foreach {layer half reach} {nwell 1.0 1.0 nsubdiff 0.3 0.3 li 0.085 0.085 nsubdiffcont 0.085 -0.6} {
        apply $frame $layer 5.0 5.5 59.7 36.7 $half $reach
    }

    # Fill the hole with p-well so the two rows share one body
    apply $rect pwell 6.0 6.5 58.7 35.7

    # Bring the n-tap ring to metal1
    apply $rects {mcon 6.0 5.415 58.7 5.585  metal1 5.8 5.2 58.9 5.8}

    # Join the follower gates to the gn spine
    foreach {y x2} {7.94 55.795 19.26 56.275 21.94 55.795 33.26 56.275} {
        apply $rects [list metal1 0.3 $y $x2 [expr {$y + 1.0}] via1 0.4 [expr {$y + 0.1}] 1.9 [expr {$y + 0.9}]]
    }

    # Draw the gate bars as net side first_finger last_finger right_end
    # A bar runs on past its last finger to its right end, where a link or a resistor head meets it.
    foreach {net side first last right} {
        ng  low  {m5 0}  {m5 19}  81.6
        ng  high {m5 0}  {m5 19}  83.0
        pf  high {m14 0} {m10 27} 0
        pf  low  {mf 0}  {mf 1}   0
        pf  high {mf 0}  {mf 1}   29.0
        pb  high {m8 0}  {m8 7}   0
        pg  high {m7 0}  {m7 3}   0
        vss high {m11 0} {m11 3}  0
        nm  high {m12 0} {m13 0}  0
        ng  high {m6 0}  {m6 0}   80.4
        ng  low  {m6 0}  {m6 0}   83.0
        vbn low  {m9 0}  {m9 0}   94.5
    } {
        set g [dict get $geometry [lindex $first 0]]
        set y [expr {[dict get $g cy] + ($side eq "high" ? [dict get $g pad] : -[dict get $g pad] - 1.0)}]
        set x1 [expr {[apply $finger {*}$first] - [dict get $g half]}]
        set x2 [expr {max([apply $finger {*}$last] + [dict get $g half], $right)}]
        apply $rect metal1 $x1 $y $x2 [expr {$y + 1.0}]
    }

    # Join the sink's two gate bars, and extend M8's bar up to the pb line
    apply $rects {metal1 81.0 7.94 81.6 20.26  metal1 30.7 55.5 41.0 57.235}

    # Draw the links as points, each optionally followed by its vias, with each leg's layer before its end
    foreach points {
        {82.5 41.34 via1 via2 metal3 82.5 19.76 via2 via1}
        {67.65 50.7 via2 metal3 79.0 50.7 via2}
        {75.95 51.5 metal2 75.95 52.66 via1}
        {80.0 51.5 metal2 80.0 52.66 via1}
        {36.4 54.4 metal2 36.4 56.9 via1}
        {71.8 52.705 via1 metal2 71.8 53.7 metal2 88.75 53.7 via2}
        {91.07 55.3 via1 metal2 88.75 55.3 via2}
        {91.86 56.9 via1 metal2 36.4 56.9}
        {94.0 54.125 via1 via2}
        {80.5 61.74 via1 metal2 80.5 56.9}
        {67.65 52.705 via1 via2 metal3 67.65 65.55}
        {67.65 64.74 via1 via2}
        {79.4 64.74 via1 metal2 88.75 64.74 via2}
    } {
        apply $route $points
    }

    # Draw the metal2 joins and the pads on the resistor heads
    # ps joins M10's drains to the pair's sources, and ng runs from M14's drains over the vddo row to M7's.
    # The mirrors' sources reach vsso by a riser from the sink's source bar.
    apply $rects {
        metal2 57.3 45.3 66.0 46.8  metal2 11.4 46.5 12.0 49.5  metal2 11.4 48.5 66.2 49.5
        metal2 73.5 48.0 75.4 51.0  metal1 4.75 47.205 5.25 51.125
        metal3 77.0 9.4 79.0 46.8  via2 77.1 9.5 78.9 13.8  via2 77.1 42.4 78.9 46.7
        metal1 80.0 61.4 81.0 62.1  metal1 67.1 64.4 68.2 65.1  metal1 78.9 64.4 79.9 65.1
    }

    # Join the capacitor plates
    # The pg strap runs on metal4 from CC's top plate to CD's, and the pg column reaches it by via3.
    # gn drops from the spine onto CC's bottom plate, and CD's bottom plate runs into the vss column.
    apply $rects {
        metal3 67.1 65.0 68.2 66.1  metal4 67.0 65.0 68.3 73.0  via3 67.25 65.15 68.05 65.95  metal4 12.0 71.0 73.0 73.0
        via2 1.15 66.5 1.85 69.5
    }

    # Tie the sink's substrate ring to the vss column
    # The ring stays off vsso, because two grounds that both tap the substrate are one net.
    apply $rects {li 80.355 11.1 89.5 17.1  mcon 88.1 11.3 89.4 16.9  metal1 88.0 11.1 89.5 17.1
        via1 88.1 11.3 89.4 16.9  metal2 88.0 11.1 89.5 17.1  via2 88.1 11.3 89.4 16.9}

    # Set the bars and the tracks
    # Each track is listed as net left right from to, then the bars that it drops onto. The vsso track
    # ends left of x 70, because the rails' vsso branch beside it must stay clear of the bias block's
    # vss branch below the buffer.
    set bars {ring {5.2 5.8} source_a {9.4 13.9} drain_a {14.3 18.8} source_b {23.4 27.9} drain_b {28.3 32.8}
        output {38.5 41.5} row {43.1 44.8} mirror {42.3 46.8} mf {51.63 56.13} m8 {51.43 53.13}}
    set tracks {
        out   9   14  source_a output   {source_a source_b output}
        vddo 17   22  edge     mf       {ring drain_a drain_b row mf}
        out  25   30  source_a output   {source_a source_b output}
        vddo 33   38  edge     m8       {ring drain_a drain_b row m8}
        out  41   46  source_a output   {source_a source_b output}
        vddo 49   54  edge     row      {ring drain_a drain_b row}
        vsso 63.9 68.9 edge     source_a {source_a}
        out  70   74.5 drain_a output   {drain_a output}
    }

    # Draw the tracks and the output bar
    # Tracks from the edge are returned whole, so that the rails can land anywhere along them.
    foreach {net x1 x2 from to drops} $tracks {
        set pin [apply $track $x1 $x2 $from $to $drops $bars]
        if {$net eq "vddo"} {
            apply $stack $x1 5.2 $x2 5.8
        }
        if {$pin ne ""} {
            lset pin 4 [apply $snap [expr {$y0 + [lindex [dict get $bars $to] 1]}]]
            dict lappend pins $net $pin
        }
    }
    apply $rect metal2 9.0 38.5 74.5 41.5

    # Draw and return the pins
    foreach {name layer x1 y1 x2 y2} {vss metal3 88.0 0.0 89.5 82.4  gn metal2 0.0 7.94 2.0 70.0
            out metal3 70.0 14.3 74.5 41.5  vbn metal3 93.0 0.0 95.0 54.625} {
        apply $rect $layer $x1 $y1 $x2 $y2
        dict set pins $name [list [list $layer {*}[apply $absolute $x1 $y1 $x2 $y2]]]
    }
    dict set pins bbox [apply $absolute 0.0 0.0 $width $height]
    return $pins
}
