# yeltia layout

set here [file dirname [file normalize [info script]]]
foreach block {helpers bias gain buffer feedback rails} {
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
# The channel above the bias block carries the bias lines, the left channel holds in.
set left 10.0
set bias [yeltia_bias $left 0.0]
set top_bias [lindex [dict get $bias bbox] 3]
set y_row [expr {$top_bias + 14.0}]
set gain [yeltia_gain $left $y_row]
set buffer [yeltia_buffer [expr {$left + 178.0}] $y_row]
set top_row [expr {max([lindex [dict get $gain bbox] 3], [lindex [dict get $buffer bbox] 3])}]
set y_feedback [expr {$top_row + 3.0}]
set feedback [yeltia_feedback $left $y_feedback]
set width [expr {max([lindex [dict get $bias bbox] 2], [lindex [dict get $feedback bbox] 2]) + 2.0}]
puts "yeltia: blocks placed, bias to $top_bias um, gain and buffer from $y_row um, feedback from $y_feedback um"

# Draw the supply straps across the cell, bottom up
# vss ends just above the gain stage's vss tracks, and vdd covers its vdd tracks, its
# decoupling capacitor and the feedback network's supply pads.
set split [expr {[lindex [pin $gain vss] 4] + 0.5}]
rails::strap vsso 0.0 0.0 $width 8.0 right
rails::strap vddo 0.0 10.0 $width 20.0 right
rails::strap vss 0.0 22.0 $width $split left
rails::strap vdd 0.0 [expr {$split + 2.0}] $width [expr {[lindex [pin $feedback vdd] 4] + 0.8}] left

# Draw pads on the bias block's supply pins
# The pads stay short, because their squares from the cuts to the pin count in the rails.
lassign [pin $bias vdd] layer x1 y1 x2 y2
set bias_vdd_pad [list metal3 [expr {$x1 - 6.0}] $y2 [expr {$x2 + 5.5}] [expr {$y2 + 4.1}]]
lassign [pin $bias vss] layer x1 y1 x2 y2
set bias_vss_pad [list metal3 [expr {$x1 - 3.0}] $y2 [expr {$x2 + 2.5}] [expr {$y2 + 4.1}]]
foreach pad [list $bias_vdd_pad $bias_vss_pad] {
    rect {*}$pad
}

# Draw the branches
# vdd runs down to the bias block beside the in channel, and vss reaches its pad through a
# plate wider than the pad, for more via4 cuts. vss runs up between the gain stage's vdd track
# and its gain node to the decoupling capacitor and the feedback network's vss pad. vddo and
# vsso rise from under the bias block to the buffer's tracks.
lassign $bias_vdd_pad layer x1 y1 x2 y2
rails::branch vdd bias 6.0 $y1 [expr {[lindex [pin $gain vss] 1] - 1.0}] [expr {$split + 14.0}]
lassign $bias_vss_pad layer x1 y1 x2 y2
rails::branch vss bias [expr {$x1 - 0.5}] $y1 [expr {$x2 + 6.5}] [expr {$y1 + 8.1}]
lassign [pin $feedback vss] layer vss_left y1 vss_right y2
rails::branch vss feedback $vss_left [expr {$y_row + 2.0}] $vss_right [expr {$y2 + 0.5}]
lassign [rails::bounds [dict get $gain decap_vdd]] x1 y1 x2 y2
rails::branch vdd decap $x1 $y1 [expr {$vss_left - 1.5}] $y2
set x1 [expr {[lindex [rails::bounds [dict get $buffer vddo]] 0] - 2.0}]
foreach net {vddo vsso} {
    lassign [rails::bounds [dict get $buffer $net]] bx1 by1 bx2 by2
    rails::branch $net buffer $x1 [lindex [dict get $rails::straps $net] 1] [expr {$bx2 + 2.5}] $by2
    set x1 [expr {$bx2 + 3.5}]
}

# Assign the bias line tracks, bottom up
set t 1.0
foreach net {vcas vbp vbb vbn} {
    set tracks($net) [list [expr {$top_bias + $t}] [expr {$top_bias + $t + 2.0}]]
    set t [expr {$t + 3.0}]
}

# Route bias lines
foreach {net to} {vcas gain vbp gain vbb gain vbn buffer} {
    set from [pin $bias $net]
    set dest [pin [set $to] $net]
    drop $from $tracks($net)
    drop $dest $tracks($net)
    track $tracks($net) [lindex $from 1] [lindex $dest 3]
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

# Land every block's supply bars on its rails
# Currents are at ff_hot in mA; the decoupling capacitor carries none.
set currents {vdd {bias 0.3 gain 3.6 feedback 0.0} vss {bias 0.3 gain 3.6 feedback 0.0 buffer 0.1}
    vddo {buffer 2.3} vsso {buffer 2.2}}
rails::land vdd bias $bias_vdd_pad [dict get $currents vdd bias] [pin $bias vdd]
rails::land vss bias $bias_vss_pad [dict get $currents vss bias] [pin $bias vss]
foreach net {vdd vss} {
    foreach bar [dict get $gain $net] {
        rails::land $net gain $bar [dict get $currents $net gain]
    }
    foreach bar [dict get $gain decap_$net] {
        rails::land $net gain $bar 0.0
    }
    rails::land $net feedback [pin $feedback $net] [dict get $currents $net feedback]
}
foreach net {vddo vsso vss} {
    foreach bar [dict get $buffer $net] {
        rails::land $net buffer $bar [dict get $currents $net buffer]
    }
}

# Report the rails and stop on any over its limit
set totals {vdd 4.0 vss 4.1 vddo 2.3 vsso 2.2}
set limits {vdd 0.3 vss 0.3 vddo 1.0 vsso 1.0}
if {[catch {rails::report yeltia_rails.spice $totals $limits 1.0} message]} {
    puts "yeltia: $message"
    exit 1
}

# Write the block outlines for the picture
set out [open yeltia_blocks.txt w]
puts $out "# yeltia block outlines in um, written by layout/yeltia.tcl"
foreach name {bias gain buffer feedback} {
    puts $out "$name [dict get [set $name] bbox]"
}
close $out
puts "yeltia: wrote yeltia_blocks.txt"

# Label ports and probed nets
set n 0
foreach net {vdd vddo vss vsso} {
    lassign [dict get $rails::straps $net] x1 y1 x2 y2 edge
    set edge [expr {min($edge, $width - 2.0)}]
    label_on $net metal5 $edge $y1 [expr {$edge + 2.0}] $y2 [incr n]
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
set cell_width [expr {[lindex $size 0] / 200.0}]
set cell_height [expr {[lindex $size 1] / 200.0}]
puts [format "yeltia: cell is %.1f by %.1f um, %.0f um2" $cell_width $cell_height [expr {$cell_width * $cell_height}]]
writeall force
gds write yeltia.gds
puts "yeltia: wrote yeltia.gds"
quit -noprompt
