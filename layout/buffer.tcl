# Yeltia output buffer layout

proc yeltia_buffer {x0 y0} {
    # Set up the drawing helpers
    set helpers [drawing_helpers $x0 $y0]
    dict with helpers {}
    set width 88.0
    set height 81.5

    # List the transistors as name model L nf pitch left row_center strap_spans
    # The follower's and the sink's sources are the even strips, strapped below the row center, so both
    # end strips of a follower piece can tie its guard ring. The filter capacitor's strips are all vsso,
    # and its two rows abut, so their rings overlap and their inner gate pads share one bar.
    set split {-4.6 -0.3 0.3 4.6}
    set devices [list \
        m4a nfet_01v8_lvt 0.15 100 0.48  7.8  14.1  $split \
        m4b nfet_01v8_lvt 0.15 100 0.48  7.8  28.1  $split \
        m4c nfet_01v8_lvt 0.15 100 0.48  7.8  42.1  $split \
        m5  nfet_01v8     0.5  20  0.79  63.5 14.1  $split \
        mca nfet_01v8     10   6   10.29 18.9 63.25 {-4.6 4.6} \
        mcb nfet_01v8     10   6   10.29 18.9 74.82 {-4.6 4.6}]

    # Place the devices
    foreach {name model l nf pitch xl cy spans} $devices {
        apply $place buffer_$name $model $xl [expr {$cy - 5.785}] [list w 10 l $l nf $nf guard 1]
        dict set geometry $name [dict create cx [expr {$xl + $nf * $pitch / 2.0 + 0.57}] cy $cy nf $nf pitch $pitch]
    }
    apply $place buffer_rn res_high_po_0p35 85.96 0.855 {l 50 guard 1}
    set positions [finger_positions $geometry]
    dict with positions {}

    # Strap the strips to metal2
    foreach {name model l nf pitch xl cy spans} $devices {
        set count [expr {[llength $spans] / 2}]
        for {set k 0} {$k <= $nf} {incr k} {
            lassign [lrange $spans [expr {$k % $count * 2}] end] low high
            apply $strap [apply $strip $name $k] [expr {$cy + $low}] [expr {$cy + $high}]
        }
        foreach {low high} $spans {
            apply $rect metal2 [expr {[apply $strip $name 0] - 0.2}] [expr {$cy + $low - 0.1}] \
                [expr {[apply $strip $name $nf] + 0.2}] [expr {$cy + $high + 0.1}]
        }
    }

    # Tie the follower rings to sources
    foreach cy {14.1 28.1 42.1} {
        foreach {xa xb} {7.715 8.455 56.285 57.025} {
            apply $rect li $xa [expr {$cy - 4.0}] $xb [expr {$cy + 4.0}]
        }
    }

    # Tie the substrate rings to vss
    # The sink's ring goes out to the vss pad, the resistor's joins it by li and the capacitor's joins the
    # resistor's. They stay off vsso, because two grounds that both tap the substrate are one net.
    apply $rects {li 80.355 11.1 86.045 17.1  mcon 80.64 11.3 81.04 16.9  metal1 80.54 11.1 81.94 17.1
        via1 80.64 11.3 81.84 16.9  metal2 80.54 11.1 82.09 17.1  via2 80.69 11.3 81.99 16.9
        li 81.695 56.06 86.045 57.55}

    # Join the capacitor plates to vsso
    apply $rects {metal2 61.0 9.4 62.5 70.12  metal2 61.0 9.4 63.87 13.9}

    # Draw the follower's isolated well
    # The n-well ring reaches 0.5 um outside the deep n-well and 1.5 um inside it. The deep n-well
    # keeps 4.5 um from the left and bottom edges, so no n-well of a neighboring block comes too close.
    apply $rect dnwell 4.5 5.0 60.2 51.2
    foreach {layer half reach} {nwell 1.0 1.0 nsubdiff 0.3 0.3 li 0.085 0.085 nsubdiffcont 0.085 -0.6} {
        apply $frame $layer 5.0 5.5 59.7 50.7 $half $reach
    }

    # Fill the hole with p-well so the three pieces share one body
    apply $rect pwell 6.0 6.5 58.7 49.7

    # Bring the n-tap ring to metal1
    apply $rects {mcon 6.0 5.415 58.7 5.585  metal1 5.8 5.2 58.9 5.8}

    # Join the follower gates to the spine
    foreach {y x2} {7.94 55.795 19.26 56.275 21.94 55.795 33.26 56.275 35.94 55.795 47.26 56.275} {
        apply $rects [list metal1 0.3 $y $x2 [expr {$y + 1.0}] via1 0.4 [expr {$y + 0.1}] 1.9 [expr {$y + 0.9}]]
    }

    # Join the sink and capacitor gates to vbnf
    # The vbnf column is metal2, because the output bar blocks metal3 between the sink and the capacitor.
    foreach {x1 y1 y2} {64.235 7.94 8.94 64.235 19.26 20.26 19.635 68.41 69.66} {
        apply $rects [list metal1 $x1 $y1 84.5 $y2 via1 82.6 [expr {$y1 + 0.1}] 84.4 [expr {$y2 - 0.1}]]
    }
    apply $rect metal2 82.5 7.94 84.5 69.66

    # Run the resistor to vbn and vbnf
    foreach {y1 y2} {1.6 3.4 53.6 55.4} {
        apply $strap 86.7 $y1 $y2
        apply $rect metal2 82.5 [expr {$y1 - 0.1}] 86.9 [expr {$y2 + 0.1}]
    }

    # Set the bars and the tracks
    # Each track is listed as net left right from to, then the bars that it drops onto.
    set bars {ring {5.2 5.8} vbn {1.5 3.5} output {52.7 56.7} source_a {9.4 13.9} drain_a {14.3 18.8}
        source_b {23.4 27.9} drain_b {28.3 32.8} source_c {37.4 41.9} drain_c {42.3 46.8}}
    set tracks {
        out   9   14   source_a output   {source_a source_b source_c}
        vddo 17   22   edge     drain_c  {drain_a drain_b drain_c}
        out  25   30   source_a output   {source_a source_b source_c}
        vddo 33   38   edge     drain_c  {drain_a drain_b drain_c}
        out  41   46   source_a output   {source_a source_b source_c}
        vddo 49   54   edge     drain_c  {drain_a drain_b drain_c}
        vsso 64.5 70   edge     source_a {source_a}
        out  72   77   drain_a  output   {drain_a}
        vbn  82.5 84.5 edge     vbn      {vbn}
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
    apply $rect metal3 9.0 52.7 $width 56.7

    # Draw and return the pins
    foreach {name layer x1 y1 x2 y2} {vss metal3 80.59 0.0 82.09 17.1  gn metal2 0.0 7.94 2.0 48.26
            out metal3 86.0 52.7 88.0 56.7} {
        apply $rect $layer $x1 $y1 $x2 $y2
        dict set pins $name [list [list $layer {*}[apply $absolute $x1 $y1 $x2 $y2]]]
    }
    dict set pins bbox [apply $absolute 0.0 0.0 $width $height]
    return $pins
}
