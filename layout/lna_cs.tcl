# lna_cs: cascode M2C stacked on M2, with RD2, RCASC and RG2 beside them

source [file join [file dirname [info script]] lib.tcl]
drc off
snap internal

set m2_fingers 34
set m2c_fingers 51
set rg2_bars 6
set pitch 0.51
set strip_half 0.13

set m2_cell [finger_nmos $m2_fingers 0.13]
set m2c_cell [finger_nmos $m2c_fingers 0.13]
set rd2_length 1.2
set rd2_cell [magic::gencell_makecell sg13g2::rppd w 2.0 l $rd2_length bar 0]
set rcasc_cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 10.5 bar 0]
set rg2_cell [magic::gencell_makecell sg13g2::rppd w 0.5 l [expr {74.7 / $rg2_bars}] bar 0]
load lna_cs

# Gate pads up to a Metal3 frame on both gate bars, between the strips that leave that side
proc gate_frame {center_x center_y fingers rising falling} {
    global pitch
    set edge [expr {$fingers / 2.0 * $pitch}]
    gate_pads $center_x $center_y $fingers $pitch $rising $falling {1 -1}
    set outer [expr {$edge + 0.69 + 1.3}]
    set left [expr {$center_x - $outer}]
    set right [expr {$center_x + $outer}]
    rect metal3 $left [expr {$center_y + 1.2}] $right [expr {$center_y + 1.55}]
    rect metal3 $left [expr {$center_y - 1.55}] $right [expr {$center_y - 1.2}]
    rect metal3 $left [expr {$center_y - 1.55}] [expr {$left + 1.0}] [expr {$center_y + 1.55}]
    rect metal3 [expr {$right - 1.0}] [expr {$center_y - 1.55}] $right [expr {$center_y + 1.55}]
    return [list $left $right]
}

# M2C sits half a pitch off M2, so that its source strips continue M2's drain strips
set m2_y 0
set m2c_x -0.255
set m2c_y 4.65
place $m2_cell M2 0 $m2_y
place $m2c_cell M2C $m2c_x $m2c_y

# M2D: M2's drains run straight up into M2C's sources, tied by one strap between the gate frames
set strap_bottom 1.85
set strap_top 2.8
lassign [strips 0 $m2_y $m2_fingers $pitch 1 $strap_top -2.3] m2_drains m2_sources
lassign [strips $m2c_x $m2c_y $m2c_fingers $pitch 1 [expr {$m2c_y + 2.3}] $strap_bottom] m2c_drains m2c_sources
set strap_left [expr {[lindex $m2c_sources 0] - $strip_half}]
set strap_right [expr {[lindex $m2c_sources end] + $strip_half}]
rect metal2 $strap_left $strap_bottom $strap_right $strap_top

lassign [gate_frame 0 $m2_y $m2_fingers $m2_drains $m2_sources] g2_left g2_right
lassign [gate_frame $m2c_x $m2c_y $m2c_fingers $m2c_drains $m2c_sources] vcasc_left vcasc_right

# Y and S2 buses, 2 um of Metal2
set y_bottom [expr {$m2c_y + 2.3}]
set y_top [expr {$y_bottom + 2.0}]
pin Y metal2 [expr {[lindex $m2c_drains 0] - $strip_half}] $y_bottom \
    [expr {[lindex $m2c_drains end] + $strip_half}] $y_top
pin S2 metal2 [expr {[lindex $m2_sources 0] - $strip_half}] -4.3 \
    [expr {[lindex $m2_sources end] + $strip_half}] -2.3

# RD2 above the Y bus, its lower head pad lying on the bus. The generator's own
# head vias are used throughout, since a second set of cuts breaks V1.b.
# The VDD rail stays where a 2.73 um RD2 put it, and a Metal2 strap climbs to it.
set rd2_x 0
set rd2_half [expr {$rd2_length / 2 + 0.24}]
set rd2_y [expr {$y_top - 0.5 + $rd2_half}]
place $rd2_cell RD2 $rd2_x $rd2_y
set vdd_y [expr {$y_top - 0.5 + 3.21}]
rect metal2 [expr {$rd2_x - 0.5}] [expr {$rd2_y + $rd2_half - 0.2}] [expr {$rd2_x + 0.5}] $vdd_y

# RCASC left of M2C, from the VDD rail down to the cascode frame
set rcasc_x [expr {$vcasc_left - 0.3 - 0.99}]
set rcasc_y [expr {$vdd_y - 5.49}]
place $rcasc_cell RCASC $rcasc_x $rcasc_y
pin VDD metal2 [expr {$rcasc_x - 0.3}] [expr {$vdd_y - 0.4}] [expr {$rd2_x + 1.0}] [expr {$vdd_y + 0.4}]
set head_y [expr {$rcasc_y - 5.49}]
rect metal2 [expr {$rcasc_x - 0.18}] [expr {$head_y - 0.2}] [expr {$vcasc_left + 0.6}] [expr {$head_y + 0.2}]
via2 [expr {$vcasc_left + 0.3}] [expr {$head_y - 0.1}] [expr {$vcasc_left + 0.5}] [expr {$head_y + 0.1}]
pin VCASC metal3 $vcasc_left [expr {$head_y - 0.3}] [expr {$vcasc_left + 1.0}] [expr {$m2c_y + 1.55}]

# RG2 as bars in series, neighbours sharing a ring side, joined head to head on Metal2
set rg2_pitch 1.62
set head_y -0.3
set rg2_y [expr {$head_y + 6.465}]
set last_x [expr {$rcasc_x - 0.99 - 0.7 - 0.99}]
set first_x [expr {$last_x - ($rg2_bars - 1) * $rg2_pitch}]
for {set bar 0} {$bar < $rg2_bars} {incr bar} {
    set x [expr {$first_x + $bar * $rg2_pitch}]
    place $rg2_cell RG2_[expr {$bar + 1}] $x $rg2_y
    if {$bar < $rg2_bars - 1} {
        set y [expr {$rg2_y + ($bar % 2 == 0 ? 6.465 : -6.465)}]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.185}] [expr {$x + $rg2_pitch + 0.18}] [expr {$y + 0.185}]
    }
}
pin VBCS metal2 [expr {$first_x - 0.2}] -4.3 [expr {$first_x + 0.2}] [expr {$head_y + 0.185}]
rect metal2 [expr {$last_x - 0.2}] [expr {$head_y - 0.8}] [expr {$last_x + 0.2}] [expr {$head_y + 0.185}]
via2 [expr {$last_x - 0.1}] [expr {$head_y - 0.7}] [expr {$last_x + 0.1}] [expr {$head_y - 0.5}]
rect metal3 [expr {$last_x - 0.2}] [expr {$head_y - 0.9}] $g2_left [expr {$head_y - 0.3}]
pin G2 metal3 $g2_left -1.55 [expr {$g2_left + 1.0}] 1.55

# Substrate rings joined on Metal1
set m2_ring [expr {$m2_fingers / 2.0 * $pitch + 0.43}]
set m2c_ring_left [expr {$m2c_x - $m2c_fingers / 2.0 * $pitch - 0.59}]
foreach side {-1 1} {
    set x [expr {$side * $m2_ring}]
    rect metal1 [expr {$x - 0.25}] 1.51 [expr {$x + 0.25}] [expr {$m2c_y - 1.51}]
}
rect metal1 [expr {$rd2_x + 1.48}] [expr {$m2c_y + 1.51}] [expr {$rd2_x + 1.64}] [expr {$rd2_y - $rd2_half - 0.67}]
rect metal1 [expr {$rcasc_x + 0.73}] [expr {$m2c_y - 0.5}] [expr {$m2c_ring_left + 0.16}] [expr {$m2c_y + 0.5}]
rect metal1 [expr {$last_x + 0.73}] [expr {$m2c_y - 0.5}] [expr {$rcasc_x - 0.73}] [expr {$m2c_y + 0.5}]
pin VSS metal1 [expr {-$m2_ring - 0.16}] -1.67 [expr {$m2_ring + 0.16}] -1.51

finish
