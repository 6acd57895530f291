# Yeltia feedback network layout

proc yeltia_feedback {x0 y0} {
    # Set up the drawing helpers
    set helpers [drawing_helpers $x0 $y0]
    dict with helpers {}

    # Set the floor plan
    set width 281.29
    set length 5.58
    set height [expr {50.205 + $length}]
    set pitch 6.21
    set slots 44
    set left 4.5
    set right [expr {$left + ($slots - 1) * $pitch + 5.73}]
    set outer [expr {$length / 2.0 + 2.08}]
    set inner [expr {$length / 2.0 - 0.025}]

    # Keep the segments' bottom heads and their tracks in place for any segment length
    set bottom 39.65
    set middle [expr {$bottom + $outer}]
    set top [expr {$middle + $outer}]

    # Order the array
    # The output unit takes the odd slots left of the centre and the even
    # slots right of it, with two of its segments meeting at the centre. Both
    # units then share the array's centroid.
    for {set slot 1} {$slot < $slots - 1} {incr slot} {
        lappend members([expr {($slot < $slots / 2) == ($slot % 2 == 1) ? "output" : "input"}]) $slot
    }

    # Chain each unit
    # Each unit runs out along alternate slots of its own and back along the
    # rest. This brings in, mid and fb to the left end, and both units get
    # links of about the same length.
    foreach {unit first} {input 1 output 0} {
        set out [lmap {even odd} $members($unit) {expr {$first ? $odd : $even}}]
        set back [lmap {even odd} $members($unit) {expr {$first ? $even : $odd}}]
        set chain($unit) [concat $out [lreverse $back]]
    }

    # Place the segments and the dummies
    # The dummies are bare poly without contacts.
    foreach {unit prefix} {input ri output ro} {
        set k 0
        foreach slot $chain($unit) {
            apply $place feedback_$prefix$k res_high_po_5p73 [expr {$left + $slot * $pitch}] $bottom [list l $length guard 0]
            incr k
        }
    }
    foreach x [list $left [expr {$right - 5.73}]] {
        apply $rect ppolyres $x $bottom [expr {$x + 5.73}] $top
    }

    # Ring the array
    # The tap is contacted all round and strapped on metal1 at the two ends only.
    set ring [list [expr {$left - 0.65}] [expr {$bottom - 0.65}] [expr {$right + 0.65}] [expr {$top + 0.65}]]
    lassign $ring ring_left ring_bottom ring_right ring_top
    apply $rect pwell {*}[lmap value $ring sign {-1 -1 1 1} {expr {$value + 0.18 * $sign}}]
    foreach {layer inset} {psubdiff 0 locali 0 psubdiffcont 0.48} {
        foreach y [list $ring_bottom [expr {$ring_top - 0.17}]] {
            apply $rect $layer [expr {$ring_left + $inset}] $y [expr {$ring_right - $inset}] [expr {$y + 0.17}]
        }
    }
    foreach {layer inset grow} {psubdiff 0 0 locali 0 0 psubdiffcont 0.48 0 mcon 0.6 0 metal1 0.54 0.03} {
        foreach x [list $ring_left [expr {$ring_right - 0.17}]] {
            apply $rect $layer [expr {$x - $grow}] [expr {$ring_bottom + $inset}] \
                [expr {$x + 0.17 + $grow}] [expr {$ring_top - $inset}]
        }
    }

    # Link the segments
    # The input unit takes the nearest and farthest tracks and the output unit
    # the middle two, so both units see the same strap lengths. Overlapping
    # links of one unit alternate between its two tracks.
    foreach {unit tracks} {input {0 3} output {1 2}} {
        foreach {sign first} {1 0 -1 1} {
            set head [expr {$middle + $sign * $inner}]
            set turn 0
            set spans [lmap {here next} [lrange $chain($unit) $first end-$first] {lsort -integer [list $here $next]}]
            foreach span [lsort -integer -index 0 $spans] {
                set near [expr {$head + $sign * (0.1 + 2.2 * [lindex $tracks $turn])}]
                lassign [lsort -real [list $near [expr {$near + 1.8 * $sign}]]] y1 y2
                lassign [lmap slot $span {expr {$left + $slot * $pitch}}] xa xb
                apply $rect metal2 [expr {$xa + 0.02}] $y1 [expr {$xb + 5.71}] $y2
                foreach x [list $xa $xb] {
                    apply $rect metal1 [expr {$x + 0.02}] [expr {min($y1, $head)}] [expr {$x + 5.71}] [expr {max($y2, $head)}]
                    apply $rect via1 [expr {$x + 0.12}] [expr {$y1 + 0.1}] [expr {$x + 5.61}] [expr {$y2 - 0.1}]
                }
                set turn [expr {1 - $turn}]
            }
        }
    }

    # Route in to the left edge
    # Both ends of a unit with an even number of segments lie on one side.
    # in therefore leaves from a bottom head, along the input unit's nearest
    # track, and crosses the mid and fb heads on metal2.
    set x [expr {$left + [lindex $chain(input) 0] * $pitch}]
    set y [expr {$middle - $inner - 0.1}]
    apply $rect metal2 0 [expr {$y - 1.8}] [expr {$x + 5.71}] $y
    apply $rect via1 [expr {$x + 0.12}] [expr {$y - 1.7}] [expr {$x + 5.61}] [expr {$y - 0.1}]
    apply $rect metal2 0 5.2 2.0 $y

    # Place the devices
    # Mirror CI so that its bottom plate strap faces away from CO, which leaves the gap free
    # for the top plate bridge. CO's bottom plate ends at y 31.27, where the fb drop meets it.
    # RG lies on its side with its left end on the gaind line. MG is a MOS capacitor to vss.
    foreach {name model x y parameters turn} {
        ci  cap_mim_m3_1     0.57  18.8   {w 8 l 8}                                      sideways
        co  cap_mim_m3_1     21.7  16.87  {w 14 l 14}                                    {}
        mn  nfet_01v8        15.39 6.215  {w 5 l 0.15 nf 16 guard 1 viagl 100 viagate 0} {}
        mp  pfet_01v8        27.71 7.67   {w 2 l 0.15 nf 1 guard 1 viagl 100}            {}
        mip pfet_01v8        33.71 7.67   {w 2 l 0.15 nf 1 guard 1 viagl 100}            {}
        min nfet_01v8        39.21 8.215  {w 1 l 0.15 nf 1 guard 1 viagl 100}            {}
        rg  res_high_po_0p35 44.0  11.535 {l 50 guard 1}                                 {clockwise 90}
        mg  nfet_01v8        101.5 1.2    {w 12 l 10 nf 2 guard 1 topc 1 botc 0}         {}
    } {
        apply $place feedback_$name $model $x $y $parameters
        select cell feedback_$name
        {*}$turn
        select clear
    }

    # Join the capacitors
    # mid and fb drop from the array's heads. CI's top plate reaches mid on metal4, and its
    # bottom plate meets in.
    apply $rects {
        metal1 16.42 39.71 16.94 41.755  metal1 17.5 31.37 21.5 39.79  metal1 24.0 31.37 28.0 39.79
        metal4 9.0 20.0 22.5 26.0  via3 19.6 20.5 20.4 25.5  metal3 19.5 13.1 20.5 32.47
        via2 1.15 19.1 1.85 26.9  metal3 24.0 31.27 28.0 32.47
    }
    apply $stack 19.5 31.37 20.5 32.47
    apply $stack 24.0 31.37 28.0 32.47
    apply $rect metal3 37.56 21.0 $width 23.0

    # Strap the switch NMOS
    for {set k 0} {$k <= 16} {incr k} {
        set y [expr {$k % 2 ? 11.9 : 5.2}]
        apply $rect metal1 [expr {15.845 + 0.48 * $k}] $y [expr {16.075 + 0.48 * $k}] [expr {$y + 1.9}]
    }
    apply $rects {
        metal1 16.325 13.1 23.275 13.8  via1 16.4 13.17 23.2 13.73  via2 19.6 13.17 20.4 13.73
        metal1 15.845 5.2 23.755 5.9  via1 15.915 5.27 23.685 5.83
        poly 16.125 12.11 23.565 12.44  locali 23.235 12.19 23.955 12.36  mcon 23.785 12.19 23.955 12.36
        metal1 23.725 12.16 31.0 12.39
    }

    # Strap the switch PMOS and the inverter
    apply $rects {
        metal1 28.0 8.5 28.395 10.5  via1 28.065 8.7 28.325 10.3  metal2 28.0 5.2 28.39 10.37
        metal1 28.605 8.5 29.0 10.5  via1 28.675 8.7 28.935 10.3  metal2 28.61 8.63 29.0 13.8
        metal1 33.595 9.0 34.395 10.0  metal1 39.095 9.2 39.895 9.8  metal1 34.3 12.16 46.7 12.39
        metal1 34.605 8.5 35.0 10.5  via1 34.675 8.6 34.935 10.4  metal2 34.61 8.53 35.0 12.6
        metal1 34.55 11.95 35.05 12.6  metal2 34.55 11.95 35.05 12.6  via1 34.62 12.02 34.98 12.53
        metal1 40.105 9.0 40.5 10.0  via1 40.175 9.1 40.435 9.9  metal2 40.11 9.03 40.5 12.6
        metal1 40.05 11.95 40.55 12.6  metal2 40.05 11.95 40.55 12.6  via1 40.12 12.02 40.48 12.53
    }

    # Tie MG down and route gainb
    # gainb runs from RG's right end to MG's gate and back to MN's gate.
    apply $rects {
        locali 101.985 1.2 102.155 1.75  locali 112.275 1.2 112.445 1.75  locali 122.565 1.2 122.735 1.75
        locali 102.5 0.55 122.0 1.285  metal1 102.5 0.6 122.0 1.2  mcon 102.6 0.7 121.9 1.1  via1 102.6 0.7 121.9 1.1
        metal1 102.235 13.835 122.485 14.9  metal1 97.9 12.1 98.5 14.9  metal1 97.9 14.3 102.56 14.9
        via1 98.0 14.4 98.4 14.8  metal2 30.2 14.3 98.5 14.9  metal2 30.2 11.95 30.9 14.9
        metal1 30.2 11.95 30.9 12.6  via1 30.3 12.05 30.8 12.5
    }

    # Tie the small devices down
    # Each row gives a device's left edge, the height reached in its ring, its rail and its two gate pads.
    # The bottom pad drops to the gain bus, and the unused top pad grows to the metal1 minimum area.
    foreach {ring ring_y rail top_pad bottom_pad} {
        27.71 7.8 2.1 10.705 8.295
        33.71 7.8 2.1 10.705 8.295
        39.21 8.3 0.1 10.16  8.84
    } {
        set x [expr {$ring + 0.79}]
        apply $rects [list \
            metal1 [expr {$x - 0.145}] $top_pad [expr {$x + 0.145}] [expr {$top_pad + 0.34}] \
            metal1 [expr {$x - 0.145}] 3.9 [expr {$x + 0.145}] $bottom_pad \
            metal1 [expr {$x - 0.25}] 3.9 [expr {$x + 0.25}] 4.6 \
            via1 [expr {$x - 0.18}] 3.97 [expr {$x + 0.18}] 4.53 \
            metal1 [expr {$ring - 0.115}] $rail [expr {$ring + 0.115}] $ring_y \
            metal1 [expr {$ring - 0.31}] $rail [expr {$ring + 0.19}] [expr {$rail + 1.2}] \
            via1 [expr {$ring - 0.24}] [expr {$rail + 0.1}] [expr {$ring + 0.12}] [expr {$rail + 1.1}]]
    }

    # Draw the buses, ring ties and pad cuts
    apply $rects {
        metal1 15.275 0.1 15.505 6.3  metal1 15.0 0.1 15.6 1.4  via1 15.1 0.2 15.5 1.3
        metal1 3.82 0.1 4.05 39.6  metal1 3.6 0.1 4.3 1.4  via1 3.7 0.2 4.2 1.3
        metal2 0 5.2 28.39 5.9  metal2 16.325 13.1 29.0 13.8  metal2 28.2 3.9 40.3 4.6
        metal2 27.2 2.1 35.8 3.3  via2 27.3 2.2 35.7 3.2  metal2 3.3 0 124.0 1.5  via2 83.1 0.1 117.9 1.4
        via2 36.6 3.97 37.9 4.53
    }

    # Draw the pads and report the pins
    # The vss pad lies under the top level's vss branch, which passes the gain stage between
    # its vdd track and its gain node.
    foreach {name layer x1 y1 x2 y2} [list vdd metal3 27.2 0 35.8 4.8 vss metal3 83.0 0 118.0 5.0 \
            fb metal3 [expr {$width - 3.0}] 21.0 $width 23.0 in metal2 0 16.0 2.0 30.0 gain metal3 36.5 0 38.0 4.6] {
        apply $rect $layer $x1 $y1 $x2 $y2
        dict set result $name [list [list $layer {*}[apply $absolute $x1 $y1 $x2 $y2]]]
    }
    dict set result bbox [apply $absolute 0 0 $width $height]
    return $result
}
