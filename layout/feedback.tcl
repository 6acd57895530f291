# Yeltia feedback network layout

proc yeltia_feedback {x0 y0} {
    # Set up drawing helpers
    set cuts {}
    set rect {{layer x1 y1 x2 y2} {
        upvar 1 x0 ox y0 oy
        set corners {}
        foreach value [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]] {
            lappend corners [format %.3fum [expr {round($value * 200.0) / 200.0}]]
        }
        box {*}$corners
        paint $layer
    }}
    set cut {{layer x1 y1 x2 y2} {
        upvar 1 cuts cuts
        lappend cuts [list $layer $x1 $y1 $x2 $y2]
    }}
    set place {{model name left bottom parameters} {
        upvar 1 x0 ox y0 oy
        set x [format %.3fum [expr {round(($ox + $left) * 200.0) / 200.0}]]
        set y [format %.3fum [expr {round(($oy + $bottom) * 200.0) / 200.0}]]
        box $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    }}

    # Set the floor plan
    set width 281.29
    set height 58.51
    set pitch 6.21
    set array_left 4.5
    set array_middle 44.39
    set slots 44
    set array_right [expr {$array_left + ($slots - 1) * $pitch + 5.73}]
    set head_outer 4.74
    set head_inner 2.635

    # Order the array
    # The output unit takes the odd slots left of the centre and the even
    # slots right of it, with two of its segments meeting at the centre. Both
    # units then share the array's centroid.
    set output_slots {}
    set input_slots {}
    for {set slot 1} {$slot < $slots - 1} {incr slot} {
        if {($slot < $slots / 2) == ($slot % 2 == 1)} {
            lappend output_slots $slot
        } else {
            lappend input_slots $slot
        }
    }

    # Chain each unit
    # Each unit runs out along alternate slots of its own and back along the
    # rest. This brings in, mid and fb to the left end, and both units get
    # links of about the same length.
    set weave {{unit first} {
        set out {}
        set back {}
        set index 0
        foreach slot $unit {
            if {$index % 2 == $first} {
                lappend out $slot
            } else {
                set back [linsert $back 0 $slot]
            }
            incr index
        }
        concat $out $back
    }}
    set input_chain [apply $weave $input_slots 1]
    set output_chain [apply $weave $output_slots 0]

    # Place the resistor segments
    set k 0
    foreach slot $input_chain {
        apply $place res_high_po_5p73 feedback_ri$k [expr {$array_left + $slot * $pitch}] [expr {$array_middle - $head_outer}] {l 5.32 guard 0}
        incr k
    }
    set k 0
    foreach slot $output_chain {
        apply $place res_high_po_5p73 feedback_ro$k [expr {$array_left + $slot * $pitch}] [expr {$array_middle - $head_outer}] {l 5.32 guard 0}
        incr k
    }

    # Draw end dummies without contacts
    foreach slot [list 0 [expr {$slots - 1}]] {
        set left [expr {$array_left + $slot * $pitch}]
        apply $rect ppolyres $left [expr {$array_middle - $head_outer}] [expr {$left + 5.73}] [expr {$array_middle + $head_outer}]
    }

    # Ring the array
    set ring_left [expr {$array_left - 0.65}]
    set ring_right [expr {$array_right + 0.65}]
    set ring_bottom [expr {$array_middle - $head_outer - 0.65}]
    set ring_top [expr {$array_middle + $head_outer + 0.65}]
    apply $rect pwell [expr {$ring_left - 0.18}] [expr {$ring_bottom - 0.18}] [expr {$ring_right + 0.18}] [expr {$ring_top + 0.18}]
    foreach layer {psubdiff locali} {
        apply $rect $layer $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.17}]
        apply $rect $layer $ring_left [expr {$ring_top - 0.17}] $ring_right $ring_top
        apply $rect $layer $ring_left $ring_bottom [expr {$ring_left + 0.17}] $ring_top
        apply $rect $layer [expr {$ring_right - 0.17}] $ring_bottom $ring_right $ring_top
    }
    apply $cut psubdiffcont [expr {$ring_left + 0.48}] $ring_bottom [expr {$ring_right - 0.48}] [expr {$ring_bottom + 0.17}]
    apply $cut psubdiffcont [expr {$ring_left + 0.48}] [expr {$ring_top - 0.17}] [expr {$ring_right - 0.48}] $ring_top
    foreach side [list $ring_left [expr {$ring_right - 0.17}]] {
        apply $cut psubdiffcont $side [expr {$ring_bottom + 0.48}] [expr {$side + 0.17}] [expr {$ring_top - 0.48}]
        apply $cut mcon $side [expr {$ring_bottom + 0.6}] [expr {$side + 0.17}] [expr {$ring_top - 0.6}]
        apply $rect metal1 [expr {$side - 0.03}] [expr {$ring_bottom + 0.54}] [expr {$side + 0.2}] [expr {$ring_top - 0.54}]
    }

    # Share the link tracks
    # The input unit takes the nearest and farthest tracks and the output unit
    # the middle two, so both units see the same strap lengths. Overlapping
    # links of one unit alternate between its two tracks.
    set links {}
    foreach {chain tracks} [list $input_chain {0 3} $output_chain {1 2}] {
        foreach {side first} {top 0 bottom 1} {
            set spans {}
            for {set j $first} {$j < [llength $chain] - 1} {incr j 2} {
                set here [lindex $chain $j]
                set next [lindex $chain [expr {$j + 1}]]
                lappend spans [list [expr {min($here, $next)}] [expr {max($here, $next)}]]
            }
            set reach {-1 -1}
            set turn 0
            foreach span [lsort -integer -index 0 $spans] {
                lassign $span low high
                if {$low <= [lindex $reach $turn]} {
                    error "yeltia_feedback: links overlap on a $side track at slot $low"
                }
                lappend links [list $side [lindex $tracks $turn] $low $high]
                lset reach $turn $high
                set turn [expr {1 - $turn}]
            }
        }
    }

    # Link the segments
    foreach link $links {
        lassign $link side track low high
        if {$side eq "top"} {
            set track_bottom [expr {$array_middle + $head_inner + 0.1 + 2.2 * $track}]
            set track_top [expr {$track_bottom + 1.8}]
            set strap_bottom [expr {$array_middle + $head_inner}]
            set strap_top $track_top
        } else {
            set track_top [expr {$array_middle - $head_inner - 0.1 - 2.2 * $track}]
            set track_bottom [expr {$track_top - 1.8}]
            set strap_bottom $track_bottom
            set strap_top [expr {$array_middle - $head_inner}]
        }
        apply $rect metal2 [expr {$array_left + $low * $pitch + 0.02}] $track_bottom [expr {$array_left + $high * $pitch + 5.71}] $track_top
        foreach slot [list $low $high] {
            set pad_left [expr {$array_left + $slot * $pitch + 0.02}]
            set pad_right [expr {$pad_left + 5.69}]
            apply $rect metal1 $pad_left $strap_bottom $pad_right $strap_top
            apply $cut via1 [expr {$pad_left + 0.1}] [expr {$track_bottom + 0.1}] [expr {$pad_right - 0.1}] [expr {$track_top - 0.1}]
        }
    }

    # Route in to the left edge
    # Both ends of a unit with an even number of segments lie on one side.
    # in therefore leaves from a bottom head, along the input unit's nearest
    # track, and crosses the mid and fb heads on metal2.
    set pad_left [expr {$array_left + [lindex $input_chain 0] * $pitch + 0.02}]
    set pad_right [expr {$pad_left + 5.69}]
    set in_top [expr {$array_middle - $head_inner - 0.1}]
    apply $rect metal2 0 [expr {$in_top - 1.8}] $pad_right $in_top
    apply $cut via1 [expr {$pad_left + 0.1}] [expr {$in_top - 1.7}] [expr {$pad_right - 0.1}] [expr {$in_top - 0.1}]
    apply $rect metal2 0 5.2 2.0 $in_top

    # Drop mid and fb
    apply $rect metal1 [expr {$array_left + $pitch + 5.71}] [expr {$array_middle - $head_outer + 0.06}] [expr {$array_left + 2 * $pitch + 0.02}] [expr {$array_middle - $head_inner}]
    apply $rect metal1 17.5 31.37 21.5 [expr {$array_middle - 4.6}]
    apply $rect metal1 24.0 31.37 28.0 [expr {$array_middle - 4.6}]

    # Place the capacitors
    # Mirror CI so that its bottom plate strap faces away from CO, which
    # leaves the gap free for the top plate bridge. Both bottom plates end at
    # y 31.27, where the fb drop meets CO.
    set ci_size 14.68
    set co_size 14.0
    set ci_bottom [expr {31.27 - $ci_size - 0.4}]
    set co_right [expr {21.7 + $co_size + 1.86}]
    apply $place cap_mim_m3_1 feedback_ci 0.57 $ci_bottom [list w $ci_size l $ci_size]
    select cell feedback_ci
    sideways
    select clear
    apply $place cap_mim_m3_1 feedback_co 21.7 [expr {31.27 - $co_size - 0.4}] [list w $co_size l $co_size]

    # Join top plates to mid
    apply $rect metal4 [expr {0.57 + $ci_size + 0.56}] 20.0 22.5 26.0
    apply $rect metal3 19.5 13.1 20.5 32.47
    apply $cut via3 19.6 20.5 20.4 25.5
    apply $rect metal2 19.5 31.37 20.5 32.47
    apply $cut via1 19.6 31.47 20.4 32.37
    apply $cut via2 19.6 31.47 20.4 32.37

    # Connect the bottom plates
    apply $cut via2 1.15 [expr {$ci_bottom + 1.0}] 1.85 30.0
    apply $rect metal3 24.0 31.27 28.0 32.47
    apply $rect metal2 24.0 31.37 28.0 32.47
    apply $cut via1 24.1 31.47 27.9 32.37
    apply $cut via2 24.1 31.47 27.9 32.37
    apply $rect metal3 $co_right 21.0 $width 23.0

    # Place the switch NMOS
    set switch_x 19.8
    set switch_y 9.5
    apply $place nfet_01v8 feedback_mn [expr {$switch_x - 4.41}] [expr {$switch_y - 3.285}] {w 5 l 0.15 nf 16 guard 1 viagl 100 viagate 0}
    for {set k 0} {$k <= 16} {incr k} {
        set stripe [expr {$switch_x - 3.84 + 0.48 * $k}]
        if {$k % 2} {
            apply $rect metal1 [expr {$stripe - 0.115}] [expr {$switch_y + 2.4}] [expr {$stripe + 0.115}] [expr {$switch_y + 4.3}]
        } else {
            apply $rect metal1 [expr {$stripe - 0.115}] [expr {$switch_y - 4.3}] [expr {$stripe + 0.115}] [expr {$switch_y - 2.4}]
        }
    }
    apply $rect metal1 [expr {$switch_x - 3.475}] [expr {$switch_y + 3.6}] [expr {$switch_x + 3.475}] [expr {$switch_y + 4.3}]
    apply $cut via1 [expr {$switch_x - 3.4}] [expr {$switch_y + 3.67}] [expr {$switch_x + 3.4}] [expr {$switch_y + 4.23}]
    apply $cut via2 19.6 [expr {$switch_y + 3.67}] 20.4 [expr {$switch_y + 4.23}]
    apply $rect metal1 [expr {$switch_x - 3.955}] [expr {$switch_y - 4.3}] [expr {$switch_x + 3.955}] [expr {$switch_y - 3.6}]
    apply $cut via1 [expr {$switch_x - 3.885}] [expr {$switch_y - 4.23}] [expr {$switch_x + 3.885}] [expr {$switch_y - 3.67}]

    # Join and take out the gate
    apply $rect poly [expr {$switch_x - 3.675}] [expr {$switch_y + 2.61}] [expr {$switch_x + 3.765}] [expr {$switch_y + 2.94}]
    apply $rect locali [expr {$switch_x + 3.435}] [expr {$switch_y + 2.69}] [expr {$switch_x + 4.155}] [expr {$switch_y + 2.86}]
    apply $cut mcon [expr {$switch_x + 3.985}] [expr {$switch_y + 2.69}] [expr {$switch_x + 4.155}] [expr {$switch_y + 2.86}]
    apply $rect metal1 [expr {$switch_x + 3.925}] [expr {$switch_y + 2.66}] 40.6 [expr {$switch_y + 2.89}]

    # Place PMOS switch and inverter
    apply $place pfet_01v8 feedback_mp 27.71 7.67 {w 2 l 0.15 nf 1 guard 1 viagl 100}
    apply $place pfet_01v8 feedback_mip 33.71 7.67 {w 2 l 0.15 nf 1 guard 1 viagl 100}
    apply $place nfet_01v8 feedback_min 39.21 8.215 {w 1 l 0.15 nf 1 guard 1 viagl 100}

    # Connect the switch PMOS
    apply $rect metal1 28.0 8.5 28.395 10.5
    apply $cut via1 28.065 8.7 28.325 10.3
    apply $rect metal2 28.0 5.2 28.39 10.37
    apply $rect metal1 28.605 8.5 29.0 10.5
    apply $cut via1 28.675 8.7 28.935 10.3
    apply $rect metal2 28.61 8.63 29.0 13.8

    # Tie inverter sources
    apply $rect metal1 33.595 9.0 34.395 10.0
    apply $rect metal1 39.095 9.2 39.895 9.8

    # Route inverter outputs
    foreach {drain bottom top} {34.5 8.5 10.5 40.0 9.0 10.0} {
        apply $rect metal1 [expr {$drain + 0.105}] $bottom [expr {$drain + 0.5}] $top
        apply $cut via1 [expr {$drain + 0.175}] [expr {$bottom + 0.1}] [expr {$drain + 0.435}] [expr {$top - 0.1}]
        apply $rect metal2 [expr {$drain + 0.11}] [expr {$bottom + 0.03}] [expr {$drain + 0.5}] 12.6
        apply $rect metal1 [expr {$drain + 0.05}] 11.95 [expr {$drain + 0.55}] 12.6
        apply $rect metal2 [expr {$drain + 0.05}] 11.95 [expr {$drain + 0.55}] 12.6
        apply $cut via1 [expr {$drain + 0.12}] 12.02 [expr {$drain + 0.48}] 12.53
    }

    # Grow unused gate pads
    foreach {gate bottom top} {28.5 10.705 11.045 34.5 10.705 11.045 40.0 10.16 10.5} {
        apply $rect metal1 [expr {$gate - 0.145}] $bottom [expr {$gate + 0.145}] $top
    }

    # Route gates to the gain bus
    foreach {gate top} {28.5 8.295 34.5 8.295 40.0 8.84} {
        apply $rect metal1 [expr {$gate - 0.145}] 3.9 [expr {$gate + 0.145}] $top
        apply $rect metal1 [expr {$gate - 0.25}] 3.9 [expr {$gate + 0.25}] 4.6
        apply $cut via1 [expr {$gate - 0.18}] 3.97 [expr {$gate + 0.18}] 4.53
    }

    # Tie rings to rails
    foreach {ring top bottom} {27.71 7.8 2.1 33.71 7.8 2.1 39.21 8.3 0.1} {
        apply $rect metal1 [expr {$ring - 0.115}] $bottom [expr {$ring + 0.115}] $top
        apply $rect metal1 [expr {$ring - 0.31}] $bottom [expr {$ring + 0.19}] [expr {$bottom + 1.2}]
        apply $cut via1 [expr {$ring - 0.24}] [expr {$bottom + 0.1}] [expr {$ring + 0.12}] [expr {$bottom + 1.1}]
    }
    apply $rect metal1 15.275 0.1 15.505 6.3
    apply $rect metal1 15.0 0.1 15.6 1.4
    apply $cut via1 15.1 0.2 15.5 1.3
    apply $rect metal1 [expr {$ring_left - 0.03}] 0.1 [expr {$ring_left + 0.2}] [expr {$ring_bottom + 0.6}]
    apply $rect metal1 3.6 0.1 4.3 1.4
    apply $cut via1 3.7 0.2 4.2 1.3

    # Draw buses and rails
    apply $rect metal2 0 5.2 28.39 5.9
    apply $rect metal2 16.325 13.1 29.0 13.8
    apply $rect metal2 28.2 3.9 40.3 4.6
    apply $rect metal2 27.2 2.1 35.8 3.3
    apply $rect metal2 3.3 0 41.5 1.5

    # Draw the bottom pins
    apply $rect metal3 31.0 0 32.6 3.3
    apply $cut via2 31.1 2.2 32.5 3.2
    apply $rect metal3 36.5 0 38.0 4.6
    apply $cut via2 36.6 3.97 37.9 4.53

    # Paint contacts after all metal
    foreach entry $cuts {
        apply $rect {*}$entry
    }

    # Report pins and outline
    set at {{offset value} {expr {round(($offset + $value) * 200.0) / 200.0}}}
    set pins [dict create]
    foreach {port layer x1 y1 x2 y2} [list \
            vdd metal3 31.0 0 32.6 3.3 \
            vss metal2 5.0 0 13.0 1.5 \
            fb metal3 [expr {$width - 3.0}] 21.0 $width 23.0 \
            in metal2 0 16.0 2.0 30.0 \
            gain metal3 36.5 0 38.0 4.6] {
        dict set pins $port [list [list $layer [apply $at $x0 $x1] [apply $at $y0 $y1] [apply $at $x0 $x2] [apply $at $y0 $y2]]]
    }
    dict set pins bbox [list [apply $at $x0 0] [apply $at $y0 0] [apply $at $x0 $width] [apply $at $y0 $height]]
    return $pins
}
