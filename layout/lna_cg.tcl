# lna_cg: common-gate input device M1, two mirrored halves of 26 fingers

source [file join [file dirname [info script]] lib.tcl]
drc off
snap internal

set fingers 26
set pitch 0.51
set half_width [expr {6.325 + ($fingers - 21) * $pitch / 2}]
set strip_half 0.13

set half [finger_nmos $fingers 0.13]
load lna_cg

# Halves abut, with the sources at the outer edges and the drains meeting in the middle
set left_x [expr {-$half_width}]
set right_x $half_width
place $half M1A $left_x 0
place $half M1B $right_x 0 1

# Source and drain combs, each on its own half of the strips to keep the
# Metal2 coupling between RFIN and X low. Gate pads sit between the combs,
# above the sources and below the drains, away from the ends of the gate bars.
set drain_top 2.3
set source_bottom -2.3
set drains {}
set sources {}
foreach center [list $left_x $right_x] parity {0 1} {
    lassign [strips $center 0 $fingers $pitch [expr {1 - $parity}] $drain_top $source_bottom \
        $strip_half] rising falling
    lappend drains {*}$rising
    lappend sources {*}$falling
    gate_pads $center 0 $fingers $pitch $rising $falling {1 -1}
}

# Gate bus, a Metal3 frame round both halves
set frame_x [expr {2 * $half_width + 1.0}]
rect metal3 [expr {-$frame_x}] 1.2 $frame_x 1.55
rect metal3 [expr {-$frame_x}] -1.55 $frame_x -1.2
rect metal3 [expr {-$frame_x}] -1.55 [expr {-$frame_x + 1.0}] 1.55
rect metal3 [expr {$frame_x - 1.0}] -1.55 $frame_x 1.55

# Drain and source buses, 2 um of Metal2
set drain_left [expr {[lindex [lsort -real $drains] 0] - $strip_half}]
set drain_right [expr {[lindex [lsort -real $drains] end] + $strip_half}]
set source_left [expr {[lindex [lsort -real $sources] 0] - $strip_half}]
set source_right [expr {[lindex [lsort -real $sources] end] + $strip_half}]

pin X metal2 $drain_left $drain_top $drain_right [expr {$drain_top + 2.0}]
pin RFIN metal2 $source_left [expr {$source_bottom - 2.0}] $source_right $source_bottom
pin VBCG metal3 [expr {-$frame_x}] -1.55 [expr {-$frame_x + 1.0}] 1.55

# Guard rings joined on Metal1
pin VSS metal1 -0.38 -1.67 0.38 1.67

finish
