# lna_cg: common-gate input device M1 in two mirrored halves, with its gate damping and bypass

source [file join [file dirname [info script]] lib.tcl]
drc off
snap internal

set fingers 26
set pitch 0.51
set half_width [expr {6.325 + ($fingers - 21) * $pitch / 2}]
set strip_half 0.13

set half [finger_nmos $fingers 0.13]

# The kit's rsil ring sits 0.2 um from its EXTBlock (EXTB.c wants 0.31), so it goes without
set damp_res [magic::gencell_makecell sg13g2::rsil w 4 l 1 bar 0 guard 0]
set bypass_cap [magic::gencell_makecell sg13g2::cap_cmim w 57.7 l 57.7 wmax 60 lmax 60]
load lna_cg

# Halves abut, with the sources at the outer edges and the drains meeting in the middle
set left_x [expr {-$half_width}]
set right_x $half_width
place $half M1A $left_x 0
place $half M1B $right_x 0 1

# Source and drain combs, each on its own half of the strips to keep the
# Metal2 coupling between S1 and X low. Gate pads sit between the combs,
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
pin S1 metal2 $source_left [expr {$source_bottom - 2.0}] $source_right $source_bottom

# Guard rings joined on Metal1
rect metal1 -0.38 -1.67 0.38 1.67

# R_damp upright beside the frame, turned so that its heads run along the frame:
# GD on the head next to the frame, VBCG on the head next to C_bypass
set res_x [expr {$frame_x + 1.1}]
set res_y 6.0
set head_low [expr {$res_y - 1.8}]
set head_high [expr {$res_y + 1.8}]
set gd_x [expr {$res_x - 0.7}]
set vbcg_x [expr {$res_x + 0.7}]
box values 0 0 0 0
getcell $damp_res 90 child 0 0 parent [um $res_x] [um $res_y]
identify R_damp

# C_bypass beside M1, clear of the resistor's top stack on Metal5
set cap_left [expr {$vbcg_x + 1.8}]
set cap_x [expr {$cap_left + 29.45}]
set cap_y 3.0
place $bypass_cap C_bypass $cap_x $cap_y

# G1 and GD side by side, so that the strap joining them outside is short
pin G1 metal3 [expr {$frame_x - 1.0}] 1.55 $frame_x [expr {$head_high + 0.1}]
via2 [expr {$gd_x - 0.1}] $head_low [expr {$gd_x + 0.1}] $head_high
pin GD metal3 [expr {$gd_x - 0.15}] [expr {$head_low - 0.1}] [expr {$gd_x + 0.15}] [expr {$head_high + 0.1}]

# VBCG: the far head up to TopMetal1 and across onto the top plate of C_bypass
via2 [expr {$vbcg_x - 0.1}] $head_low [expr {$vbcg_x + 0.1}] $head_high
pin VBCG metal3 [expr {$vbcg_x - 0.15}] [expr {$head_low - 0.1}] [expr {$vbcg_x + 1.4}] [expr {$head_high + 0.1}]
stack 3 6 [expr {$vbcg_x + 0.3}] $head_low [expr {$vbcg_x + 1.3}] $head_high
rect metal6 [expr {$vbcg_x - 0.02}] [expr {$head_low - 0.32}] [expr {$cap_left + 2.0}] [expr {$head_high + 0.32}]

# VSS: the bottom plate of C_bypass down to the ring of M1B on wide metal,
# under the frame on Metal1 and stacked up beyond it
set ring_x [expr {$right_x + 7.06}]
set tie_bottom -4.3
set tie_top 1.45
rect metal1 $ring_x $tie_bottom $cap_left $tie_top
stack 1 5 [expr {$frame_x + 0.3}] [expr {$tie_bottom + 0.1}] [expr {$cap_left - 0.2}] [expr {$tie_top - 0.1}]
rect metal5 [expr {$frame_x + 0.3}] [expr {$tie_bottom + 0.05}] [expr {$cap_left + 0.5}] [expr {$tie_top - 0.05}]
pin VSS metal1 $ring_x $tie_bottom $frame_x $tie_top

finish
