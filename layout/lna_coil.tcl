# lna_coil: one square spiral on TopMetal2 with its TopMetal1 underpass
#
# The Makefile names the coil in COIL (ld1 for instance xld1), and its turns,
# width, space and outer side are read from that instance in lna_top.spice,
# so the drawing and the coil model share one set of numbers.

source [file join [file dirname [info script]] lib.tcl]
drc off
snap internal

# geometry from the netlist
set coil $::env(COIL)
set netlist [open [file join [file dirname [info script]] .. netlist lna_top.spice]]
set line ""
foreach text [split [read $netlist] "\n"] {
    if {[lindex $text 0] eq "x$coil"} {
        set line $text
    }
}
close $netlist
if {$line eq ""} {
    error "no instance x$coil in lna_top.spice"
}
set geometry [dict create space 2u]
foreach word [lrange $line 5 end] {
    lassign [split $word =] key value
    dict set geometry $key $value
}
foreach key {turns width space outer} {
    set $key [string map {u ""} [dict get $geometry $key]]
}

load lna_$coil

# Centreline of a clockwise spiral from the outer corner at 0 0. The sides
# run d, d, d-p, d-p, d-2p and so on, so the pitch p sets each spacing.
set d [expr {$outer - $width}]
set pitch [expr {$width + $space}]
set segments [expr {int(round(4 * $turns))}]
set directions {{0 1} {1 0} {0 -1} {-1 0}}
set lead 10.0
set x 0.0
set y [expr {-$lead}]
set points [list [um $x] [um $y]]
set y 0.0
for {set segment 0} {$segment < $segments} {incr segment} {
    set side [expr {$d - $pitch * ($segment / 2)}]
    if {$segment == 0} {
        set side [expr {$side + $lead}]
        set y [expr {-$lead}]
    }
    lassign [lindex $directions [expr {$segment % 4}]] dx dy
    set x [expr {$x + $dx * $side}]
    set y [expr {$y + $dy * $side}]
    lappend points [um $x] [um $y]
}
wire segment metal7 [um $width] {*}$points

# Underpass out from the inner end, across the turns
lassign [lindex $directions [expr {($segments - 1) % 4}]] dx dy
set out_x [expr {-$dy}]
set out_y $dx
set half [expr {$width / 2.0}]
rect via6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
set reach [expr {$outer + $lead}]
set end_x [expr {$x + $out_x * $reach}]
set end_y [expr {$y + $out_y * $reach}]
if {$out_x != 0} {
    set end_x [expr {$out_x > 0 ? $d + $lead : -$lead}]
} else {
    set end_y [expr {$out_y > 0 ? $d + $lead : -$lead}]
}
wire segment metal6 [um $width] [um $x] [um $y] [um $end_x] [um $end_y]

# Terminals at the lead ends
pin plus metal7 [expr {-$half}] [expr {-$lead - $half}] $half [expr {-$lead + $half}]
pin minus metal6 [expr {$end_x - $half}] [expr {$end_y - $half}] \
    [expr {$end_x + $half}] [expr {$end_y + $half}]

finish
