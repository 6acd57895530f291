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
    dict create rect $rect place $place strap $strap stack $stack snap $snap track $track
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
