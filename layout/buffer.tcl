# Yeltia output buffer layout

proc yeltia_buffer {x0 y0} {
    # Set up the drawing helpers
    set helpers [drawing_helpers $x0 $y0]
    dict with helpers {}

    # Set the floor plan
    set width 88.0
    set height 60.0
    set rows {14.1 28.1 42.1}
    set pad 5.16
    set out_low 52.7
    set out_high 56.7

    # List the follower pieces and the sink as name model L nf pitch pad_half_width left row_center
    set devices [list \
        m4a nfet_01v8_lvt 0.15 100 0.48 0.145 7.8 [lindex $rows 0] \
        m4b nfet_01v8_lvt 0.15 100 0.48 0.145 7.8 [lindex $rows 1] \
        m4c nfet_01v8_lvt 0.15 100 0.48 0.145 7.8 [lindex $rows 2] \
        m5  nfet_01v8     0.5  20  0.79 0.23  63.5 [lindex $rows 0]]

    # Place the transistors
    foreach {name model l nf pitch half xl cy} $devices {
        apply $place buffer_$name $model $xl [expr {$cy - 5.785}] [list w 10 l $l nf $nf guard 1]
        dict set geometry $name [dict create cx [expr {$xl + $nf * $pitch / 2.0 + 0.57}] cy $cy \
            nf $nf pitch $pitch half $half left $xl right [expr {$xl + $nf * $pitch + 1.14}]]
    }

    # Set up strip and finger positions
    set positions [finger_positions $geometry]
    dict with positions {}

    # Strap sources to the lower bar and drains to the upper bar
    # The even strips hold the sources, so both end strips can tie the guard ring.
    foreach name {m4a m4b m4c m5} {
        set g [dict get $geometry $name]
        set cy [dict get $g cy]
        set nf [dict get $g nf]
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2} {
                apply $strap [apply $strip $name $k] [expr {$cy + 0.3}] [expr {$cy + 4.6}]
            } else {
                apply $strap [apply $strip $name $k] [expr {$cy - 4.6}] [expr {$cy - 0.3}]
            }
        }
        set left [expr {[apply $strip $name 0] - 0.2}]
        set right [expr {[apply $strip $name $nf] + 0.2}]
        apply $rect metal2 $left [expr {$cy - 4.7}] $right [expr {$cy - 0.2}]
        apply $rect metal2 $left [expr {$cy + 0.2}] $right [expr {$cy + 4.7}]

        # Tie the guard ring to the end sources
        apply $rect li [expr {[dict get $g left] - 0.085}] [expr {$cy - 4.0}] \
            [expr {[apply $strip $name 0] + 0.085}] [expr {$cy + 4.0}]
        apply $rect li [expr {[apply $strip $name $nf] - 0.085}] [expr {$cy - 4.0}] \
            [expr {[dict get $g right] + 0.085}] [expr {$cy + 4.0}]
    }

    # Draw the isolated well of the follower
    # The n-well ring reaches 0.5 um outside the deep n-well and 1.5 um inside it. The deep n-well
    # keeps 4.5 um from the left and bottom edges, so no n-well of a neighboring block comes too close.
    set outer {4.0 4.5 60.7 51.7}
    lassign $outer wx1 wy1 wx2 wy2
    apply $rect dnwell [expr {$wx1 + 0.5}] [expr {$wy1 + 0.5}] [expr {$wx2 - 0.5}] [expr {$wy2 - 0.5}]
    apply $rect nwell $wx1 $wy1 $wx2 [expr {$wy1 + 2.0}]
    apply $rect nwell $wx1 [expr {$wy2 - 2.0}] $wx2 $wy2
    apply $rect nwell $wx1 $wy1 [expr {$wx1 + 2.0}] $wy2
    apply $rect nwell [expr {$wx2 - 2.0}] $wy1 $wx2 $wy2

    # Fill the hole with p-well so the three pieces share one body
    apply $rect pwell [expr {$wx1 + 2.0}] [expr {$wy1 + 2.0}] [expr {$wx2 - 2.0}] [expr {$wy2 - 2.0}]

    # Draw the n-tap ring along the middle of the n-well ring
    set tx1 [expr {$wx1 + 1.0}]
    set ty1 [expr {$wy1 + 1.0}]
    set tx2 [expr {$wx2 - 1.0}]
    set ty2 [expr {$wy2 - 1.0}]
    foreach {layer grow} {nsubdiff 0.3 li 0.085} {
        apply $rect $layer [expr {$tx1 - $grow}] [expr {$ty1 - $grow}] [expr {$tx2 + $grow}] [expr {$ty1 + $grow}]
        apply $rect $layer [expr {$tx1 - $grow}] [expr {$ty2 - $grow}] [expr {$tx2 + $grow}] [expr {$ty2 + $grow}]
        apply $rect $layer [expr {$tx1 - $grow}] [expr {$ty1 - $grow}] [expr {$tx1 + $grow}] [expr {$ty2 + $grow}]
        apply $rect $layer [expr {$tx2 - $grow}] [expr {$ty1 - $grow}] [expr {$tx2 + $grow}] [expr {$ty2 + $grow}]
    }
    apply $rect nsubdiffcont [expr {$tx1 + 0.6}] [expr {$ty1 - 0.085}] [expr {$tx2 - 0.6}] [expr {$ty1 + 0.085}]
    apply $rect nsubdiffcont [expr {$tx1 + 0.6}] [expr {$ty2 - 0.085}] [expr {$tx2 - 0.6}] [expr {$ty2 + 0.085}]
    apply $rect nsubdiffcont [expr {$tx1 - 0.085}] [expr {$ty1 + 0.6}] [expr {$tx1 + 0.085}] [expr {$ty2 - 0.6}]
    apply $rect nsubdiffcont [expr {$tx2 - 0.085}] [expr {$ty1 + 0.6}] [expr {$tx2 + 0.085}] [expr {$ty2 - 0.6}]

    # Bring the bottom of the ring up to metal1 for the supply
    apply $rect mcon [expr {$tx1 + 1.0}] [expr {$ty1 - 0.085}] [expr {$tx2 - 1.0}] [expr {$ty1 + 0.085}]
    apply $rect metal1 [expr {$tx1 + 0.8}] [expr {$ty1 - 0.3}] [expr {$tx2 - 0.8}] [expr {$ty1 + 0.3}]

    # Draw the follower gate bars and join them on the input spine at the left edge
    set spine_low [expr {[lindex $rows 0] - $pad - 1.0}]
    set spine_high [expr {[lindex $rows end] + $pad + 1.0}]
    apply $rect metal2 0.0 $spine_low 2.0 $spine_high
    foreach name {m4a m4b m4c} {
        set cy [dict get $geometry $name cy]
        foreach {side last} {1 99 -1 98} {
            set near [expr {$cy + $side * $pad}]
            set far [expr {$cy + $side * ($pad + 1.0)}]
            set y1 [expr {min($near, $far)}]
            set y2 [expr {max($near, $far)}]
            apply $rect metal1 0.3 $y1 [expr {[apply $finger $name $last] + 0.145}] $y2
            apply $rect via1 0.4 [expr {$y1 + 0.1}] 1.9 [expr {$y2 - 0.1}]
        }
    }

    # Draw the sink gate bars and run them to the bias track on the right
    set cy [dict get $geometry m5 cy]
    foreach side {1 -1} {
        set near [expr {$cy + $side * $pad}]
        set far [expr {$cy + $side * ($pad + 1.0)}]
        set y1 [expr {min($near, $far)}]
        set y2 [expr {max($near, $far)}]
        apply $rect metal1 [expr {[apply $finger m5 0] - 0.23}] $y1 84.5 $y2
        apply $stack 82.5 $y1 84.5 $y2
    }

    # Set the bar heights
    set sink [dict get $geometry m5 cy]
    set bars [dict create \
        ring [list [expr {$ty1 - 0.3}] [expr {$ty1 + 0.3}]] \
        sink_source [list [expr {$sink - 4.7}] [expr {$sink - 0.2}]] \
        sink_drain [list [expr {$sink + 0.2}] [expr {$sink + 4.7}]] \
        sink_gate [list [expr {$sink + $pad}] [expr {$sink + $pad + 1.0}]] \
        output [list $out_low $out_high]]
    foreach cy $rows row {a b c} {
        dict set bars source_$row [list [expr {$cy - 4.7}] [expr {$cy - 0.2}]]
        dict set bars drain_$row [list [expr {$cy + 0.2}] [expr {$cy + 4.7}]]
    }

    # Set the vertical metal3 tracks as net left right from to, then the bars they drop onto
    set tracks {
        out   9   14   source_a    output      {source_a source_b source_c}
        vdd  17   22   edge        drain_c     {drain_a drain_b drain_c}
        out  25   30   source_a    output      {source_a source_b source_c}
        vdd  33   38   edge        drain_c     {drain_a drain_b drain_c}
        out  41   46   source_a    output      {source_a source_b source_c}
        vdd  49   54   edge        drain_c     {drain_a drain_b drain_c}
        vss  65   69   edge        sink_source {sink_source}
        out  72   77   sink_drain  output      {sink_drain}
        vbn  82.5 84.5 edge        sink_gate   {}
    }

    # Draw the tracks and drop them onto the bars
    set pins [dict create]
    foreach {net x1 x2 from to drops} $tracks {
        set pin [apply $track $x1 $x2 $from $to $drops $bars]
        if {$net eq "vdd"} {
            apply $stack $x1 [lindex [dict get $bars ring] 0] $x2 [lindex [dict get $bars ring] 1]
        }
        if {$pin ne ""} {
            dict lappend pins $net $pin
        }
    }
    apply $rect metal3 9.0 $out_low $width $out_high

    # Collect the pins and the bounding box
    dict set pins gn [list [list metal2 [apply $snap $x0] [apply $snap [expr {$y0 + $spine_low}]] \
        [apply $snap [expr {$x0 + 2.0}]] [apply $snap [expr {$y0 + $spine_high}]]]]
    dict set pins out [list [list metal3 [apply $snap [expr {$x0 + $width - 2.0}]] [apply $snap [expr {$y0 + $out_low}]] \
        [apply $snap [expr {$x0 + $width}]] [apply $snap [expr {$y0 + $out_high}]]]]
    dict set pins bbox [list [apply $snap $x0] [apply $snap $y0] \
        [apply $snap [expr {$x0 + $width}]] [apply $snap [expr {$y0 + $height}]]]
    return $pins
}
