# lna_sf: follower M3 stacked on its sink M4, OUT the strap between them

source [file join [file dirname [info script]] lib.tcl]
drc off
snap internal

set m3_fingers 44
set m4_fingers 72
set m3_pitch 0.51
set m4_pitch 0.58
set strip_half 0.13

set m3_cell [finger_nmos $m3_fingers 0.13]
set m4_cell [finger_nmos $m4_fingers 0.2]
load lna_sf

# Gate pads up to Metal3 bars on the chosen gate bars, between the strips that leave that side
proc gate_bars {center_x center_y fingers pitch rising falling rows} {
    set edge [expr {$fingers / 2.0 * $pitch}]
    set outer [expr {$edge + 0.69 + 1.3}]
    set left [expr {$center_x - $outer}]
    set right [expr {$center_x + $outer}]
    gate_pads $center_x $center_y $fingers $pitch $rising $falling $rows
    foreach row $rows {
        set y [expr {$center_y + $row * 1.2}]
        rect metal3 $left $y $right [expr {$y + $row * 0.35}]
    }
    return [list $left $right]
}

set m3_y 4.65
place $m4_cell M4 0 0
place $m3_cell M3 0 $m3_y

# OUT: M3's sources fall and M4's drains rise into one strap between the devices
set strap_bottom 1.85
set strap_top 2.8
lassign [strips 0 $m3_y $m3_fingers $m3_pitch 0 [expr {$m3_y + 2.3}] $strap_bottom] m3_drains m3_sources
lassign [strips 0 0 $m4_fingers $m4_pitch 1 $strap_top -2.3] m4_drains m4_sources
pin OUT metal2 [expr {[lindex $m4_drains 0] - $strip_half}] $strap_bottom \
    [expr {[lindex $m4_drains end] + $strip_half}] $strap_top

# Y frame round M3, both gate bars
lassign [gate_bars 0 $m3_y $m3_fingers $m3_pitch $m3_drains $m3_sources {1 -1}] y_left y_right
rect metal3 [expr {$y_right - 1.0}] [expr {$m3_y - 1.55}] $y_right [expr {$m3_y + 1.55}]
pin Y metal3 $y_left [expr {$m3_y - 1.55}] [expr {$y_left + 1.0}] [expr {$m3_y + 1.55}]

# VBSF on the lower gate bar of M4 only, away from OUT
lassign [gate_bars 0 0 $m4_fingers $m4_pitch $m4_drains $m4_sources {-1}] vbsf_left vbsf_right
pin VBSF metal3 $vbsf_left -1.55 [expr {$vbsf_left + 1.0}] -0.55

# VDD bus over M3's drains
pin VDD metal2 [expr {[lindex $m3_drains 0] - $strip_half}] [expr {$m3_y + 2.3}] \
    [expr {[lindex $m3_drains end] + $strip_half}] [expr {$m3_y + 4.3}]

# M4's sources land on a VSS bus over the pin, and each is tied to the lower
# ring side by Via1 where it crosses it. The ring stays a line under 0.3 um
# wide, because a wider one would need 0.22 um from the gate bar (M1.e),
# which sits 0.185 to 0.21 um from it.
set m4_ring [expr {$m4_fingers / 2.0 * $m4_pitch + 0.59}]
set vss_left [expr {[lindex $m4_sources 0] - $strip_half}]
set vss_right [expr {[lindex $m4_sources end] + $strip_half}]
foreach x $m4_sources {
    via1 [expr {$x - 0.1}] -1.69 [expr {$x + 0.1}] -1.49
}
rect metal2 $vss_left -3.3 $vss_right -2.3
via1 [expr {$vss_left + 0.1}] -3.2 [expr {$vss_right - 0.1}] -2.4

# Rings joined on Metal1
set m3_ring [expr {$m3_fingers / 2.0 * $m3_pitch + 0.43}]
foreach side {-1 1} {
    set x [expr {$side * $m3_ring}]
    rect metal1 [expr {$x - 0.25}] 1.51 [expr {$x + 0.25}] [expr {$m3_y - 1.51}]
}
pin VSS metal1 [expr {-$m4_ring}] -3.3 $m4_ring -2.3

finish
