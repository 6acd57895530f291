# Block drawing helpers

# Return the drawing lambdas of a block placed at (x0, y0)
proc drawing_helpers {x0 y0} {
    set rect [list [list layer x1 y1 x2 y2 [list ox $x0] [list oy $y0]] {
        set corners {}
        foreach value [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]] {
            lappend corners [format %.3fum [expr {round($value * 200.0) / 200.0}]]
        }
        box {*}$corners
        paint $layer
    }]
    set place [list [list name model xl yb parameters [list ox $x0] [list oy $y0]] {
        set xs [format %.3fum [expr {round(($ox + $xl) * 200.0) / 200.0}]]
        set ys [format %.3fum [expr {round(($oy + $yb) * 200.0) / 200.0}]]
        box $xs $ys $xs $ys
        magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    }]
    set strap [list [list x ya yb [list rect $rect]] {
        apply $rect metal1 [expr {$x - 0.13}] [expr {$ya - 0.03}] [expr {$x + 0.13}] [expr {$yb + 0.03}]
        apply $rect via1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
    }]
    set stack [list [list x1 y1 x2 y2 [list rect $rect]] {
        apply $rect metal2 $x1 $y1 $x2 $y2
        apply $rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        apply $rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }]
    set snap {{value} {
        expr {round($value * 200.0) / 200.0}
    }}

    # Draw a metal3 track from a bar, or from the bottom edge, up to a bar, drop it onto the
    # listed bars, and return its pin at the edge (empty for a track that starts on a bar)
    set track [list [list x1 x2 from to drops bars [list rect $rect] [list ox $x0] [list oy $y0]] {
        set y1 [expr {$from eq "edge" ? 0.0 : [lindex [dict get $bars $from] 0]}]
        set y2 [lindex [dict get $bars $to] 1]
        apply $rect metal3 $x1 $y1 $x2 $y2
        foreach bar $drops {
            lassign [dict get $bars $bar] by1 by2
            apply $rect via2 [expr {$x1 + 0.1}] [expr {$by1 + 0.1}] [expr {$x2 - 0.1}] [expr {$by2 - 0.1}]
        }
        if {$from ne "edge"} {
            return {}
        }
        set corners [list [expr {$ox + $x1}] $oy [expr {$ox + $x2}] [expr {$oy + 2.0}]]
        list metal3 {*}[lmap value $corners {expr {round($value * 200.0) / 200.0}}]
    }]

    # Draw a via with its landing pads, centred on a point
    set via [list [list cut x y [list rect $rect]] {
        lassign [dict get {via1 {metal1 metal2 0.16 0.13} via2 {metal2 metal3 0.2 0.14}} $cut] lower upper pad half
        foreach layer [list $lower $upper] {
            apply $rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        apply $rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }]

    # Draw a wire through points given as x y, each optionally followed by a via, with the layer
    # of each leg named before its end point. Legs are 0.23, 0.32 and 0.4 um wide on metal1 to
    # metal3 unless a width is given; they overlap at the bends, and the two ends stop at their points.
    set route [list [list points {width {}} [list rect $rect] [list via $via]] {
        set legs {}
        set vias {}
        set point {}
        for {set i 0} {$i < [llength $points]} {incr i} {
            set token [lindex $points $i]
            if {[string is double -strict $token]} {
                set next [lrange $points $i [incr i]]
                if {$point ne ""} {
                    lappend legs [list $layer {*}$point {*}$next]
                }
                set point $next
            } elseif {[string match via* $token]} {
                lappend vias [list $token {*}$point]
            } else {
                set layer $token
            }
        }
        set last [expr {[llength $legs] - 1}]
        for {set n 0} {$n <= $last} {incr n} {
            lassign [lindex $legs $n] layer xa ya xb yb
            set half [expr {($width eq "" ? [dict get {metal1 0.23 metal2 0.32 metal3 0.4} $layer] : $width) / 2.0}]
            set dx [expr {($xb > $xa) - ($xb < $xa)}]
            set dy [expr {($yb > $ya) - ($yb < $ya)}]
            set head [expr {$n > 0 ? $half : 0.0}]
            set tail [expr {$n < $last ? $half : 0.0}]
            set xa [expr {$xa - $dx * $head}]
            set ya [expr {$ya - $dy * $head}]
            set xb [expr {$xb + $dx * $tail}]
            set yb [expr {$yb + $dy * $tail}]
            set wx [expr {$dx == 0 ? $half : 0.0}]
            set wy [expr {$dy == 0 ? $half : 0.0}]
            apply $rect $layer [expr {min($xa, $xb) - $wx}] [expr {min($ya, $yb) - $wy}] \
                [expr {max($xa, $xb) + $wx}] [expr {max($ya, $yb) + $wy}]
        }
        foreach entry $vias {
            apply $via {*}$entry
        }
    }]

    # Return a box of the block in absolute coordinates on the grid
    set absolute [list [list x1 y1 x2 y2 [list ox $x0] [list oy $y0]] {
        lmap value [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]] {
            expr {round($value * 200.0) / 200.0}
        }
    }]

    # Paint a list of rectangles, each a layer and its corners
    set rects [list [list shapes [list rect $rect]] {
        foreach {layer x1 y1 x2 y2} $shapes {
            apply $rect $layer $x1 $y1 $x2 $y2
        }
    }]

    # Paint the four sides of a ring about a centre line, each side half wide on either side of
    # the line and reaching past the corners by reach
    set frame [list [list layer x1 y1 x2 y2 half reach [list rects $rects]] {
        apply $rects [list \
            $layer [expr {$x1 - $reach}] [expr {$y1 - $half}] [expr {$x2 + $reach}] [expr {$y1 + $half}] \
            $layer [expr {$x1 - $reach}] [expr {$y2 - $half}] [expr {$x2 + $reach}] [expr {$y2 + $half}] \
            $layer [expr {$x1 - $half}] [expr {$y1 - $reach}] [expr {$x1 + $half}] [expr {$y2 + $reach}] \
            $layer [expr {$x2 - $half}] [expr {$y1 - $reach}] [expr {$x2 + $half}] [expr {$y2 + $reach}]]
    }]
    dict create rect $rect place $place strap $strap stack $stack snap $snap track $track \
        via $via route $route absolute $absolute rects $rects frame $frame
}

# Return the x of a device's source or drain strip and of its gate finger, from its geometry
proc finger_positions {geometry} {
    set strip [list [list name k [list geometry $geometry]] {
        set g [dict get $geometry $name]
        expr {[dict get $g cx] + ($k - [dict get $g nf] / 2.0) * [dict get $g pitch]}
    }]
    set finger [list [list name j [list geometry $geometry]] {
        set g [dict get $geometry $name]
        expr {[dict get $g cx] + ($j - ([dict get $g nf] - 1) / 2.0) * [dict get $g pitch]}
    }]
    dict create strip $strip finger $finger
}
