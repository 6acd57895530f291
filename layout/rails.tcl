# Supply rail drawing and accounting

namespace eval rails {
    variable sheet {metal3 0.047 metal4 0.047 metal5 0.0285}
    variable cut {via3 3.41 via4 0.38}

    # Border, size and separation of each cut in nm, as the kit's GDS output places them
    variable grid {via3 {60 200 200} via4 {190 800 800}}

    variable draw [drawing_helpers 0.0 0.0]
    variable straps {}
    variable branches {}
    variable drops {}
}

# Return the overlap of two rectangles, or an empty list
proc rails::overlap {a b} {
    if {$a eq {} || $b eq {}} {
        return {}
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x2 <= $x1 || $y2 <= $y1} {
        return {}
    }
    lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200.0) / 200.0}}
}

# Return a rectangle grown on every side, or shrunk for a negative margin
proc rails::grow {rect margin} {
    lassign $rect x1 y1 x2 y2
    lmap value [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]] {
        expr {round($value * 200.0) / 200.0}
    }
}

# Return the bounding box of a list of bars given as layer x1 y1 x2 y2
proc rails::bounds {bars} {
    set corners [lmap bar $bars {lrange $bar 1 4}]
    list [tcl::mathfunc::min {*}[lmap corner $corners {lindex $corner 0}]] \
        [tcl::mathfunc::min {*}[lmap corner $corners {lindex $corner 1}]] \
        [tcl::mathfunc::max {*}[lmap corner $corners {lindex $corner 2}]] \
        [tcl::mathfunc::max {*}[lmap corner $corners {lindex $corner 3}]]
}

# Paint a cut area and return the number of cuts in it
proc rails::via {layer area} {
    variable draw
    variable grid
    lassign [dict get $grid $layer] border size separation
    lassign $area x1 y1 x2 y2
    set count 1
    foreach extent [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
        set across [expr {(round($extent * 1000) - 2 * $border + $separation) / ($size + $separation)}]
        set count [expr {$count * max($across, 0)}]
    }
    if {$count == 0} {
        error "rails: no room for $layer cuts in $area"
    }
    apply [dict get $draw rect] $layer {*}$area
    return $count
}

# Draw a net's metal5 strap, with its pin at the left or right end
proc rails::strap {net x1 y1 x2 y2 side} {
    variable draw
    variable straps
    apply [dict get $draw rect] metal5 $x1 $y1 $x2 $y2
    dict set straps $net [list $x1 $y1 $x2 $y2 [expr {$side eq "left" ? $x1 : $x2}]]
}

# Return the metal5 squares from a net's pin to a point on its strap
proc rails::run {net x} {
    variable straps
    lassign [dict get $straps $net] x1 y1 x2 y2 pin
    expr {abs($x - $pin) / ($y2 - $y1)}
}

# Draw a metal4 branch, joined to the net's strap by a via4 array over their overlap
proc rails::branch {net name x1 y1 x2 y2} {
    variable draw
    variable straps
    variable branches
    apply [dict get $draw rect] metal4 $x1 $y1 $x2 $y2
    set area [grow [overlap [list $x1 $y1 $x2 $y2] [lrange [dict get $straps $net] 0 3]] -0.2]
    set cuts [via via4 $area]
    lassign $area vx1 vy1 vx2 vy2
    dict set branches "$net $name" [dict create net $net rect [list $x1 $y1 $x2 $y2] cuts $cuts \
        x [expr {($vx1 + $vx2) / 2.0}] y [expr {($vy1 + $vy2) / 2.0}] current {}]
}

# Drop from a block's metal3 bar to the net's branch over it, or else to its strap
# A bar that is a pad drawn on a block's pin gives that pin as joint, and the pad's
# squares from the cuts to the pin count in series.
proc rails::land {net block bar current {joint {}}} {
    variable draw
    variable straps
    variable branches
    variable drops
    set rect [lrange $bar 1 4]
    set carrier {}
    dict for {name branch} $branches {
        if {[dict get $branch net] eq $net && [overlap $rect [dict get $branch rect]] ne {}} {
            set carrier $name
            break
        }
    }

    # Place the cuts
    if {$carrier ne {}} {
        set area [overlap [grow $rect -0.1] [grow [dict get $branches $carrier rect] -0.1]]
    } else {
        set area [overlap [grow $rect -0.1] [grow [lrange [dict get $straps $net] 0 3] -0.2]]
    }
    if {$area eq {}} {
        error "rails: $block $net bar $bar lies under no $net strap or branch"
    }
    if {$carrier eq {}} {
        apply [dict get $draw rect] metal4 {*}[grow $area 0.1]
    }
    lassign $area x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    set via3 [via via3 $area]

    # Add up the path
    if {$carrier ne {}} {
        set branch [dict get $branches $carrier]
        lassign [dict get $branch rect] bx1 by1 bx2 by2
        set squares [expr {abs($x - [dict get $branch x]) / ($by2 - $by1) + abs($y - [dict get $branch y]) / ($bx2 - $bx1)}]
        set path [list metal5 [run $net [dict get $branch x]] via4 [dict get $branch cuts] metal4 $squares via3 $via3]
        if {![dict exists $branch current $block] || $current > [dict get $branch current $block]} {
            dict set branches $carrier current $block $current
        }
    } else {
        set path [list metal5 [run $net $x] via4 [via via4 $area] via3 $via3]
    }
    if {$joint ne {}} {
        lassign [lrange $joint 1 4] jx1 jy1 jx2 jy2
        set dx [expr {max($jx1 - $x, $x - $jx2, 0.0)}]
        set dy [expr {max($jy1 - $y, $y - $jy2, 0.0)}]
        lappend path metal3 [expr {$dx / ($jy2 - $jy1) + $dy / ($jx2 - $jx1)}]
    }
    lappend drops [dict create net $net block $block path $path bar $bar current $current]
}

# Return a path's resistance and how it is made up
proc rails::resistance {path} {
    variable sheet
    variable cut
    set ohms 0.0
    set parts {}
    foreach {layer amount} $path {
        if {[dict exists $cut $layer]} {
            set ohms [expr {$ohms + [dict get $cut $layer] / $amount}]
            lappend parts "$layer $amount cuts"
        } else {
            set ohms [expr {$ohms + [dict get $sheet $layer] * $amount}]
            lappend parts [format "%s %.2f sq" $layer $amount]
        }
    }
    list $ohms [join $parts ", "]
}

# Print and write each net's worst pin-to-block resistance, check it and the current densities
proc rails::report {file totals limits density} {
    variable straps
    variable branches
    variable drops
    set worst {}
    set lines {}
    set failures {}

    # Add up each block's worst drop
    foreach drop $drops {
        set key [list [dict get $drop net] [dict get $drop block]]
        lassign [resistance [dict get $drop path]] ohms parts
        if {![dict exists $worst $key] || $ohms > [lindex [dict get $worst $key] 0]} {
            dict set worst $key [list $ohms $parts]
        }
    }
    set rail {}
    dict for {key figure} $worst {
        lassign $key net block
        lassign $figure ohms parts
        set line [format "%s to %s %.3f ohm: %s" $net $block $ohms $parts]
        puts "yeltia: rail $line"
        lappend lines "* $line"
        if {![dict exists $rail $net] || $ohms > [dict get $rail $net]} {
            dict set rail $net $ohms
        }
        if {$ohms > [dict get $limits $net]} {
            lappend failures [format "%s to %s %.3f ohm over %.1f" $net $block $ohms [dict get $limits $net]]
        }
    }

    # Check current densities
    set wires {}
    dict for {net strap} $straps {
        lassign $strap x1 y1 x2 y2
        lappend wires "$net strap" [expr {$y2 - $y1}] [dict get $totals $net]
    }
    dict for {name branch} $branches {
        lassign [dict get $branch rect] x1 y1 x2 y2
        lappend wires "$name branch" [expr {min($x2 - $x1, $y2 - $y1)}] \
            [tcl::mathop::+ 0.0 {*}[dict values [dict get $branch current]]]
    }
    foreach drop $drops {
        lassign [lrange [dict get $drop bar] 1 4] x1 y1 x2 y2
        lappend wires [format "%s bar of %s at %.1f %.1f" [dict get $drop net] [dict get $drop block] $x1 $y1] \
            [expr {min($x2 - $x1, $y2 - $y1)}] [dict get $drop current]
    }
    foreach {wire width current} $wires {
        set load [expr {$current / $width}]
        puts [format "yeltia: current %s, %.1f um, %.2f mA, %.2f mA/um" $wire $width $current $load]
        if {$load > $density} {
            lappend failures [format "%s carries %.2f mA/um" $wire $load]
        }
    }

    # Write the rails for the rails bench
    set out [open $file w]
    puts $out "* yeltia supply rails, pin to block"
    puts $out "* Computed from drawn geometry by the layout script, not extracted."
    puts $out [join $lines \n]
    puts $out [format ".param rail_vdd=%.4f rail_vss=%.4f rail_vddo=%.4f rail_vsso=%.4f" \
        [dict get $rail vdd] [dict get $rail vss] [dict get $rail vddo] [dict get $rail vsso]]
    close $out
    puts "yeltia: wrote $file"
    if {$failures ne {}} {
        error "rails over limit: [join $failures {; }]"
    }
}
