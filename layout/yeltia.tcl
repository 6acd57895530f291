# yeltia layout

set here [file dirname [file normalize [info script]]]
foreach block {helpers bias gain buffer feedback} {
    source [file join $here $block.tcl]
}

# Paint one rectangle, in micrometres
proc rect {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3fum [expr {round($value * 200.0) / 200.0}]]
    }
    box {*}$corners
    paint $layer
}

# Join metal2 and metal3 over a square
proc via23 {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Run a block's metal3 pin straight up or down to a metal2 track and drop onto it
proc drop {pin track} {
    lassign $pin layer x1 y1 x2 y2
    lassign $track ty1 ty2
    if {$layer ne "metal3"} {
        error "drop: pin $pin is not on metal3"
    }
    rect metal3 $x1 [expr {min($y1, $ty1)}] $x2 [expr {max($y2, $ty2)}]
    via23 $x1 $ty1 $x2 $ty2
}

# Draw a metal2 track between two x positions
proc track {track xa xb} {
    lassign $track ty1 ty2
    rect metal2 [expr {min($xa, $xb)}] $ty1 [expr {max($xa, $xb)}] $ty2
}

proc pin {pins port {index 0}} {
    lindex [dict get $pins $port] $index
}

proc label_on {name layer x1 y1 x2 y2 {port 0}} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

load yeltia -force

# Place blocks
# Channel 1 above the bias block carries the bias lines and the supplies, channel 2 the
# feedback network's supplies. The left channel holds in, the right one the supply risers.
set left 10.0
set bias [yeltia_bias $left 0.0]
set top_bias [lindex [dict get $bias bbox] 3]
set y_row [expr {$top_bias + 22.0}]
set gain [yeltia_gain $left $y_row]
set buffer [yeltia_buffer [expr {$left + 178.0}] $y_row]
set top_row [expr {max([lindex [dict get $gain bbox] 3], [lindex [dict get $buffer bbox] 3])}]
set y_feedback [expr {$top_row + 12.0}]
set feedback [yeltia_feedback $left $y_feedback]
set right [expr {max([lindex [dict get $bias bbox] 2], [lindex [dict get $feedback bbox] 2]) + 3.0}]
puts "yeltia: blocks placed, bias to $top_bias um, gain and buffer from $y_row um, feedback from $y_feedback um"

# Assign channel 1 tracks, bottom up
set t 1.0
foreach {net width} {vss 3.0 vdd 3.0 vcas 2.0 vbp 2.0 vbb 2.0 vbn 2.0} {
    set tracks($net) [list [expr {$top_bias + $t}] [expr {$top_bias + $t + $width}]]
    set t [expr {$t + $width + 1.0}]
}
# feedback supplies in channel 2; vss lies nearest the block because its pin is on metal2
set tracks(vdd_top) [list [expr {$top_row + 2.0}] [expr {$top_row + 5.0}]]
set tracks(vss_top) [list [expr {$top_row + 6.0}] [expr {$top_row + 9.0}]]

# Route bias lines
foreach {net to} {vcas gain vbp gain vbb gain vbn buffer} {
    set from [pin $bias $net]
    set dest [pin [set $to] $net]
    drop $from $tracks($net)
    drop $dest $tracks($net)
    track $tracks($net) [lindex $from 1] [lindex $dest 3]
}

# Route supplies in channel 1
# The buffer's vdd pin under the bleed line's riser is left out; the buffer joins its vdd pins inside.
foreach net {vss vdd} {
    set boxes [dict get $bias $net]
    lappend boxes {*}[dict get $gain $net]
    foreach box [dict get $buffer $net] {
        if {!($net eq "vdd" && [lindex $box 1] < [lindex [pin $bias vbb] 3] + 1.0 && [lindex $box 3] > [lindex [pin $bias vbb] 1] - 1.0)} {
            lappend boxes $box
        }
    }
    foreach box $boxes {
        drop $box $tracks($net)
    }
    track $tracks($net) [expr {$left + 2.0}] [expr {$right + 8.0}]
}

# Route feedback supplies in channel 2 and rise to channel 1 on the right
lassign [pin $feedback vss] layer x1 y1 x2 y2
rect metal2 $x1 [lindex $tracks(vss_top) 0] $x2 $y2
track $tracks(vss_top) $x1 [expr {$right + 3.0}]
drop [pin $feedback vdd] $tracks(vdd_top)
track $tracks(vdd_top) [lindex [pin $feedback vdd] 1] [expr {$right + 8.0}]
foreach {net top x} [list vss vss_top $right vdd vdd_top [expr {$right + 4.0}]] {
    rect metal3 $x [lindex $tracks($net) 0] [expr {$x + 3.0}] [lindex $tracks($top) 1]
    via23 $x [lindex $tracks($net) 0] [expr {$x + 3.0}] [lindex $tracks($net) 1]
    via23 $x [lindex $tracks($top) 0] [expr {$x + 3.0}] [lindex $tracks($top) 1]
}

# Join the gain node across the gap between gain stage and buffer
lassign [pin $gain gn] layer gx1 gy1 gx2 gy2
lassign [pin $buffer gn] layer bx1 by1 bx2 by2
rect metal3 $gx1 $gy1 $bx2 $gy2
via23 $bx1 $gy1 $bx2 $gy2

# Join in from the gain stage and the feedback network in the left channel
set in_x1 2.0
set in_x2 5.0
set spans {}
foreach block [list $gain $feedback] {
    lassign [pin $block in] layer x1 y1 x2 y2
    rect metal2 $in_x1 $y1 $x2 $y2
    via23 $in_x1 $y1 $in_x2 $y2
    lappend spans $y1 $y2
}
set in_y1 [tcl::mathfunc::min {*}$spans]
set in_y2 [tcl::mathfunc::max {*}$spans]
rect metal3 $in_x1 $in_y1 $in_x2 $in_y2
puts "yeltia: routed"

# Label ports and probed nets
set n 0
foreach net {vdd vss} x [list [expr {$right + 4.0}] $right] {
    label_on $net metal3 $x [expr {$top_bias + 12.0}] [expr {$x + 3.0}] [expr {$top_bias + 14.0}] [incr n]
}
label_on in metal3 $in_x1 $in_y1 $in_x2 [expr {$in_y1 + 2.0}] [incr n]
lassign [pin $buffer out] layer x1 y1 x2 y2
label_on out $layer $x1 $y1 $x2 $y2 [incr n]
lassign [pin $feedback fb] layer x1 y1 x2 y2
label_on fb $layer $x1 $y1 $x2 $y2 [incr n]
lassign [pin $feedback gain] layer x1 y1 x2 y2
label_on gain $layer $x1 $y1 $x2 $y2 [incr n]
label_on gn metal3 $gx2 $gy1 $bx1 $gy2
foreach net {vbp vcas vbb vbn} {
    lassign [pin $bias $net] layer x1 y1 x2 y2
    label_on $net $layer $x1 $y1 $x2 $y2
}

# Save and write GDS
select top cell
set size [box size]
puts "yeltia: cell is [format %.1f [expr {[lindex $size 0] / 200.0}]] by [format %.1f [expr {[lindex $size 1] / 200.0}]] um"
writeall force
gds write yeltia.gds
puts "yeltia: wrote yeltia.gds"
quit -noprompt
