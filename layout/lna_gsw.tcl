# lna_gsw: gain-step shunt on X with its switch, gate filter and GAIN inverter

source [file join [file dirname [info script]] lib.tcl]
drc off
snap internal

# The generator stops cap_cmim at 30 um a side, the kit's own PCell allows far more
set shunt_res [magic::gencell_makecell sg13g2::rppd w 2.5 l 3.5 bar 0]
set block_cap [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5 wmax 40 lmax 40]
set switch [finger_nmos 16 0.13]
set keep_res [magic::gencell_makecell sg13g2::rhigh w 0.5 l 16 bar 0]
set gate_res [magic::gencell_makecell sg13g2::rhigh w 0.5 l 6.7 bar 0]
set gate_cap [magic::gencell_makecell sg13g2::cap_cmim w 18 l 18]
set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.0 l 0.13 nf 1 \
    guard 1 viagate 0 viasrc 0 viadrn 0]
set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 \
    guard 1 viagate 0 viasrc 0 viadrn 0]
load lna_gsw

place $block_cap C_block 0 0
place $shunt_res R_shunt -14 -23
place $switch M_switch 0 -24.5
place $keep_res R_keep -10 -29.5
place $gate_res R_gate 14 -28
place $gate_cap C_gate 30.5 -9
place $pmos MP_gain 22 -31
place $nmos MN_gain 22 -36

# X on the bottom plate of C_block, whose substrate capacitance then loads the
# tank directly instead of through R_shunt
rect metal5 -4.05 18.5 4.05 21.45
stack 2 5 -4 20.4 4 21.4
pin X metal2 -4.6 20.3 4.6 22.35

# Top plate down to the lower end of R_shunt
via1 -14.75 -25.09 -13.25 -24.89
rect metal2 -14.85 -25.9 -13.15 -24.6
stack 2 6 -14.75 -25.85 -13.25 -24.65
rect metal6 -15.07 -26.17 -12.93 -17.0

# M_switch: drain combs up to the tail bus, source combs down to VSS, and
# gate pads between the combs on both gate bars, joined by a Metal3 frame
set fingers 16
set pitch 0.51
set y0 -24.5
set edge [expr {$fingers / 2.0 * $pitch}]
lassign [strips 0 $y0 $fingers $pitch 1 -20.3 -29.5] rising falling
gate_pads 0 $y0 $fingers $pitch $rising $falling {1 -1}

set frame [expr {$edge + 1.97}]
rect metal3 -$frame [expr {$y0 + 1.2}] $frame [expr {$y0 + 1.55}]
rect metal3 -$frame [expr {$y0 - 1.55}] $frame [expr {$y0 - 1.2}]
rect metal3 -$frame [expr {$y0 - 1.55}] [expr {1 - $frame}] [expr {$y0 + 1.55}]
rect metal3 [expr {$frame - 1}] [expr {$y0 - 1.55}] $frame [expr {$y0 + 1.55}]

# Outer source strips tied to the guard ring
set strip [expr {$edge + 0.13}]
rect metal1 [expr {-$strip - 0.3}] [expr {$y0 - 0.2}] -$strip [expr {$y0 + 0.2}]
rect metal1 $strip [expr {$y0 - 0.2}] [expr {$strip + 0.3}] [expr {$y0 + 0.2}]

# Tail: drain bus, R_keep and the upper end of R_shunt. The label keeps the
# bench probe on tail working when a layout fault breaks the match.
rect metal2 -14.85 -21.5 $strip -20.3
pin tail metal2 -10.3 -21.5 -8.0 -20.3
via1 -10.18 -21.36 -9.82 -21.16
via1 -14.75 -21.11 -13.25 -20.91

# switch_gate: Metal3 from the frame over R_gate to the top plate of C_gate
rect metal3 $frame -24.7 25.55 -24.1
stack 1 3 13.82 -24.51 14.18 -24.31
stack 3 6 23.5 -24.9 25.5 -23.9
rect metal6 23.18 -25.22 25.82 -17.0

# gain_low: R_gate to both inverter drains
via1 13.82 -31.69 14.18 -31.49
rect metal2 13.77 -31.7 19.9 -31.4
via1 21.645 -31.32 21.845 -30.68
rect metal2 19.6 -31.15 21.85 -30.85
via1 21.645 -36.1 21.845 -35.9
rect metal2 19.6 -36.105 21.85 -35.895
rect metal2 19.6 -36.105 19.9 -30.85

# GAIN: both inverter gates on one Metal2 strap. Without its vias the
# generator leaves gate pads under the Metal1 minimum area, so all four grow.
foreach y {-30.385 -31.825 -35.635 -36.575} {
    rect metal1 21.775 $y 22.225 [expr {$y + 0.21}]
}
via1 21.9 -31.82 22.1 -31.62
via1 21.9 -35.63 22.1 -35.43
pin GAIN metal2 21.85 -35.63 22.15 -31.61

# VDD: MP source and its n-tap ring
rect metal1 22.385 -31.2 22.685 -30.8
via1 22.155 -31.32 22.355 -30.68
pin VDD metal2 22.15 -31.15 24.0 -30.85

# VSS: MN source and ring, R_keep, the switch sources and the bottom plate of C_gate
rect metal1 22.405 -36.1 22.685 -35.9
via1 22.155 -36.1 22.355 -35.9
rect metal2 22.15 -39.5 22.41 -35.9
via1 -10.18 -37.84 -9.82 -37.64
rect metal2 -10.23 -39.5 -9.77 -37.6
rect metal2 -1.0 -39.5 1.0 -29.5
rect metal2 -$strip -29.5 $strip -28.3
rect metal5 30.0 -21.5 38.0 -18.5
stack 2 5 30.0 -21.4 38.0 -20.6
rect metal2 36.0 -39.5 38.0 -20.6
pin VSS metal2 -10.5 -40.5 38.0 -39.5

finish
