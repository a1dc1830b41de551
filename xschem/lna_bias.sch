v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA bias, replica bias lines from the 100 uA reference} -420 -250 0 0 0.3 0.3 {}
T {Control} -40 -150 0 0 0.3 0.3 {}
T {Reference and cascode bias} 760 -150 0 0 0.3 0.3 {}
T {CG and SF bias} 1560 -150 0 0 0.3 0.3 {}
T {CS bias and gain switch} 2360 -150 0 0 0.3 0.3 {}
T {Wire loads} 3160 -150 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 40 0 0 {name=p2 lab=GAIN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PD}
C {opin.sym} -400 120 0 0 {name=p4 lab=VBCG}
C {opin.sym} -400 160 0 0 {name=p5 lab=VBCS}
C {opin.sym} -400 200 0 0 {name=p6 lab=VBSF}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_pull_pd l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 0 0 {name=l_MP_pull_pd_S lab=VDD}
N -20 0 -40 0 {lab=VSS}
C {lab_pin.sym} -40 0 0 0 {name=l_MP_pull_pd_G lab=VSS}
N 20 30 20 50 {lab=PD}
C {lab_pin.sym} 20 50 0 0 {name=l_MP_pull_pd_D lab=PD}
N 20 0 50 0 {lab=VDD}
C {lab_pin.sym} 50 0 0 1 {name=l_MP_pull_pd_B lab=VDD}
T {Weak pull-up, about 1 uA at tt (0.5 to 1.6 uA).
An open PD pin powers the IP down.} 140 -30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MP_pull_gain l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 190 20 170 {lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l_MP_pull_gain_S lab=VDD}
N -20 220 -40 220 {lab=VSS}
C {lab_pin.sym} -40 220 0 0 {name=l_MP_pull_gain_G lab=VSS}
N 20 250 20 270 {lab=GAIN}
C {lab_pin.sym} 20 270 0 0 {name=l_MP_pull_gain_D lab=GAIN}
N 20 220 50 220 {lab=VDD}
C {lab_pin.sym} 50 220 0 1 {name=l_MP_pull_gain_B lab=VDD}
T {Same pull-up, an open GAIN pin gives high gain} 140 190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP_run l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 410 20 390 {lab=VDD}
C {lab_pin.sym} 20 390 0 0 {name=l_MP_run_S lab=VDD}
N -20 440 -40 440 {lab=PD}
C {lab_pin.sym} -40 440 0 0 {name=l_MP_run_G lab=PD}
N 20 470 20 490 {lab=run}
C {lab_pin.sym} 20 490 0 0 {name=l_MP_run_D lab=run}
N 20 440 50 440 {lab=VDD}
C {lab_pin.sym} 50 440 0 1 {name=l_MP_run_B lab=VDD}
T {PD inverters, minimum size} 140 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN_run l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 630 20 610 {lab=run}
C {lab_pin.sym} 20 610 0 0 {name=l_MN_run_D lab=run}
N -20 660 -40 660 {lab=PD}
C {lab_pin.sym} -40 660 0 0 {name=l_MN_run_G lab=PD}
N 20 690 20 710 {lab=VSS}
C {lab_pin.sym} 20 710 0 0 {name=l_MN_run_S lab=VSS}
N 20 660 50 660 {lab=VSS}
C {lab_pin.sym} 50 660 0 1 {name=l_MN_run_B lab=VSS}
T {run is high while the bias is on} 140 630 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MP_down l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 850 20 830 {lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l_MP_down_S lab=VDD}
N -20 880 -40 880 {lab=run}
C {lab_pin.sym} -40 880 0 0 {name=l_MP_down_G lab=run}
N 20 910 20 930 {lab=down}
C {lab_pin.sym} 20 930 0 0 {name=l_MP_down_D lab=down}
N 20 880 50 880 {lab=VDD}
C {lab_pin.sym} 50 880 0 1 {name=l_MP_down_B lab=VDD}
T {Drives the five power-down pulls} 140 850 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN_down l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1070 20 1050 {lab=down}
C {lab_pin.sym} 20 1050 0 0 {name=l_MN_down_D lab=down}
N -20 1100 -40 1100 {lab=run}
C {lab_pin.sym} -40 1100 0 0 {name=l_MN_down_G lab=run}
N 20 1130 20 1150 {lab=VSS}
C {lab_pin.sym} 20 1150 0 0 {name=l_MN_down_S lab=VSS}
N 20 1100 50 1100 {lab=VSS}
C {lab_pin.sym} 50 1100 0 1 {name=l_MN_down_B lab=VSS}
T {down is high in power-down} 140 1070 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MP_low l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1290 20 1270 {lab=VDD}
C {lab_pin.sym} 20 1270 0 0 {name=l_MP_low_S lab=VDD}
N -20 1320 -40 1320 {lab=GAIN}
C {lab_pin.sym} -40 1320 0 0 {name=l_MP_low_G lab=GAIN}
N 20 1350 20 1370 {lab=gain_low}
C {lab_pin.sym} 20 1370 0 0 {name=l_MP_low_D lab=gain_low}
N 20 1320 50 1320 {lab=VDD}
C {lab_pin.sym} 50 1320 0 1 {name=l_MP_low_B lab=VDD}
T {GAIN inverters, minimum size} 140 1290 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MN_low l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1510 20 1490 {lab=gain_low}
C {lab_pin.sym} 20 1490 0 0 {name=l_MN_low_D lab=gain_low}
N -20 1540 -40 1540 {lab=GAIN}
C {lab_pin.sym} -40 1540 0 0 {name=l_MN_low_G lab=GAIN}
N 20 1570 20 1590 {lab=VSS}
C {lab_pin.sym} 20 1590 0 0 {name=l_MN_low_S lab=VSS}
N 20 1540 50 1540 {lab=VSS}
C {lab_pin.sym} 50 1540 0 1 {name=l_MN_low_B lab=VSS}
T {gain_low is high in low gain} 140 1510 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MP_high l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1730 20 1710 {lab=VDD}
C {lab_pin.sym} 20 1710 0 0 {name=l_MP_high_S lab=VDD}
N -20 1760 -40 1760 {lab=gain_low}
C {lab_pin.sym} -40 1760 0 0 {name=l_MP_high_G lab=gain_low}
N 20 1790 20 1810 {lab=gain_high}
C {lab_pin.sym} 20 1810 0 0 {name=l_MP_high_D lab=gain_high}
N 20 1760 50 1760 {lab=VDD}
C {lab_pin.sym} 50 1760 0 1 {name=l_MP_high_B lab=VDD}
T {Buffered GAIN} 140 1730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MN_high l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1950 20 1930 {lab=gain_high}
C {lab_pin.sym} 20 1930 0 0 {name=l_MN_high_D lab=gain_high}
N -20 1980 -40 1980 {lab=gain_low}
C {lab_pin.sym} -40 1980 0 0 {name=l_MN_high_G lab=gain_low}
N 20 2010 20 2030 {lab=VSS}
C {lab_pin.sym} 20 2030 0 0 {name=l_MN_high_S lab=VSS}
N 20 1980 50 1980 {lab=VSS}
C {lab_pin.sym} 50 1980 0 1 {name=l_MN_high_B lab=VSS}
T {for the cascode gate switch} 140 1950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN_ref l=2u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -30 820 -50 {lab=IREF}
C {lab_pin.sym} 820 -50 0 0 {name=l_MN_ref_D lab=IREF}
N 780 0 760 0 {lab=IREF}
C {lab_pin.sym} 760 0 0 0 {name=l_MN_ref_G lab=IREF}
N 820 30 820 50 {lab=VSS}
C {lab_pin.sym} 820 50 0 0 {name=l_MN_ref_S lab=VSS}
N 820 0 850 0 {lab=VSS}
C {lab_pin.sym} 850 0 0 1 {name=l_MN_ref_B lab=VSS}
T {IREF diode, 14 unit fingers of 2u/2u (7.1 uA each).
Long L for matching, 0.43 V at tt, 0.48 V at ss, -20 C.} 940 -30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MN_iref_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 190 820 170 {lab=IREF}
C {lab_pin.sym} 820 170 0 0 {name=l_MN_iref_off_D lab=IREF}
N 780 220 760 220 {lab=down}
C {lab_pin.sym} 760 220 0 0 {name=l_MN_iref_off_G lab=down}
N 820 250 820 270 {lab=VSS}
C {lab_pin.sym} 820 270 0 0 {name=l_MN_iref_off_S lab=VSS}
N 820 220 850 220 {lab=VSS}
C {lab_pin.sym} 850 220 0 1 {name=l_MN_iref_off_B lab=VSS}
T {Takes the 100 uA in power-down,
the pin stays below 50 mV} 940 190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=MN_turn l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 410 820 390 {lab=turn_mid}
C {lab_pin.sym} 820 390 0 0 {name=l_MN_turn_D lab=turn_mid}
N 780 440 760 440 {lab=IREF}
C {lab_pin.sym} 760 440 0 0 {name=l_MN_turn_G lab=IREF}
N 820 470 820 490 {lab=VSS}
C {lab_pin.sym} 820 490 0 0 {name=l_MN_turn_S lab=VSS}
N 820 440 850 440 {lab=VSS}
C {lab_pin.sym} 850 440 0 1 {name=l_MN_turn_B lab=VSS}
T {Turnaround, 3 units (21 uA) into MP_ref} 940 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MN_turnc l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 630 820 610 {lab=pgate}
C {lab_pin.sym} 820 610 0 0 {name=l_MN_turnc_D lab=pgate}
N 780 660 760 660 {lab=ncas}
C {lab_pin.sym} 760 660 0 0 {name=l_MN_turnc_G lab=ncas}
N 820 690 820 710 {lab=turn_mid}
C {lab_pin.sym} 820 710 0 0 {name=l_MN_turnc_S lab=turn_mid}
N 820 660 850 660 {lab=VSS}
C {lab_pin.sym} 850 660 0 1 {name=l_MN_turnc_B lab=VSS}
T {Cascode, holds the MN_turn drain near one Vgs
like MN_ref. Uncascoded, the ratio moved 10 %.} 940 630 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 880 0 0 {name=MP_ncas l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 850 820 830 {lab=VDD}
C {lab_pin.sym} 820 830 0 0 {name=l_MP_ncas_S lab=VDD}
N 780 880 760 880 {lab=pcas_top}
C {lab_pin.sym} 760 880 0 0 {name=l_MP_ncas_G lab=pcas_top}
N 820 910 820 930 {lab=ncas}
C {lab_pin.sym} 820 930 0 0 {name=l_MP_ncas_D lab=ncas}
N 820 880 850 880 {lab=VDD}
C {lab_pin.sym} 850 880 0 1 {name=l_MP_ncas_B lab=VDD}
T {Copy of MP_casbias, feeds the ncas stack.
May leave saturation at 1.08 V, which only
lowers ncas a little.} 940 850 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MN_ncas l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1070 820 1050 {lab=ncas}
C {lab_pin.sym} 820 1050 0 0 {name=l_MN_ncas_D lab=ncas}
N 780 1100 760 1100 {lab=ncas}
C {lab_pin.sym} 760 1100 0 0 {name=l_MN_ncas_G lab=ncas}
N 820 1130 820 1150 {lab=ncas_mid}
C {lab_pin.sym} 820 1150 0 0 {name=l_MN_ncas_S lab=ncas_mid}
N 820 1100 850 1100 {lab=VSS}
C {lab_pin.sym} 850 1100 0 1 {name=l_MN_ncas_B lab=VSS}
T {One cascode finger, diode} 940 1070 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1320 0 0 {name=MN_ncas_low l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1290 820 1270 {lab=ncas_mid}
C {lab_pin.sym} 820 1270 0 0 {name=l_MN_ncas_low_D lab=ncas_mid}
N 780 1320 760 1320 {lab=ncas_mid}
C {lab_pin.sym} 760 1320 0 0 {name=l_MN_ncas_low_G lab=ncas_mid}
N 820 1350 820 1370 {lab=VSS}
C {lab_pin.sym} 820 1370 0 0 {name=l_MN_ncas_low_S lab=VSS}
N 820 1320 850 1320 {lab=VSS}
C {lab_pin.sym} 850 1320 0 1 {name=l_MN_ncas_low_B lab=VSS}
T {Two reference fingers, so MN_turn sits 20 mV
below MN_ref and MN_turnc keeps its margin.
A separate branch, IREF stays a single diode.} 940 1290 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1540 0 0 {name=MN_casbias l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1510 820 1490 {lab=pcas}
C {lab_pin.sym} 820 1490 0 0 {name=l_MN_casbias_D lab=pcas}
N 780 1540 760 1540 {lab=IREF}
C {lab_pin.sym} 760 1540 0 0 {name=l_MN_casbias_G lab=IREF}
N 820 1570 820 1590 {lab=VSS}
C {lab_pin.sym} 820 1590 0 0 {name=l_MN_casbias_S lab=VSS}
N 820 1540 850 1540 {lab=VSS}
C {lab_pin.sym} 850 1540 0 1 {name=l_MN_casbias_B lab=VSS}
T {PMOS cascode bias branch, 1 unit (7.1 uA)} 940 1510 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1760 0 0 {name=MP_casbias l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 1730 820 1710 {lab=VDD}
C {lab_pin.sym} 820 1710 0 0 {name=l_MP_casbias_S lab=VDD}
N 780 1760 760 1760 {lab=pcas_top}
C {lab_pin.sym} 760 1760 0 0 {name=l_MP_casbias_G lab=pcas_top}
N 820 1790 820 1810 {lab=pcas_top}
C {lab_pin.sym} 820 1810 0 0 {name=l_MP_casbias_D lab=pcas_top}
N 820 1760 850 1760 {lab=VDD}
C {lab_pin.sym} 850 1760 0 1 {name=l_MP_casbias_B lab=VDD}
T {Diode at the mirror finger density (2.4 uA per finger)} 940 1730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 800 1980 0 0 {name=R_pcas w=0.5e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 800 1950 800 1930 {lab=pcas_top}
C {lab_pin.sym} 800 1930 0 0 {name=l_R_pcas_P lab=pcas_top}
N 800 2010 800 2030 {lab=pcas}
C {lab_pin.sym} 800 2030 0 0 {name=l_R_pcas_M lab=pcas}
T {About 21 kohm. Its drop sets the mirror Vds near 0.14 V
for any VDD. Every mirror device is saturated at ss,
1.08 V, -20 C with 33 mV to spare. At ss, 85 C the SF
branch reaches the edge of saturation.} 900 1950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=MP_ref l=0.5u w=72u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 2170 820 2150 {lab=VDD}
C {lab_pin.sym} 820 2150 0 0 {name=l_MP_ref_S lab=VDD}
N 780 2200 760 2200 {lab=pgate}
C {lab_pin.sym} 760 2200 0 0 {name=l_MP_ref_G lab=pgate}
N 820 2230 820 2250 {lab=ref_mid}
C {lab_pin.sym} 820 2250 0 0 {name=l_MP_ref_D lab=ref_mid}
N 820 2200 850 2200 {lab=VDD}
C {lab_pin.sym} 850 2200 0 1 {name=l_MP_ref_B lab=VDD}
T {PMOS reference, 9 unit fingers of 8u/0.5u.
The unit (2.38 uA) is the step of every output.
Weak inversion keeps Vdsat near 0.11 V.} 940 2170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2420 0 0 {name=MP_refc l=0.5u w=72u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 2390 820 2370 {lab=ref_mid}
C {lab_pin.sym} 820 2370 0 0 {name=l_MP_refc_S lab=ref_mid}
N 780 2420 760 2420 {lab=pcas}
C {lab_pin.sym} 760 2420 0 0 {name=l_MP_refc_G lab=pcas}
N 820 2450 820 2470 {lab=pgate}
C {lab_pin.sym} 820 2470 0 0 {name=l_MP_refc_D lab=pgate}
N 820 2420 850 2420 {lab=VDD}
C {lab_pin.sym} 850 2420 0 1 {name=l_MP_refc_B lab=VDD}
T {Cascode, same fingers as MP_ref} 940 2390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2640 0 0 {name=MP_pgate_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 2610 820 2590 {lab=VDD}
C {lab_pin.sym} 820 2590 0 0 {name=l_MP_pgate_off_S lab=VDD}
N 780 2640 760 2640 {lab=run}
C {lab_pin.sym} 760 2640 0 0 {name=l_MP_pgate_off_G lab=run}
N 820 2670 820 2690 {lab=pgate}
C {lab_pin.sym} 820 2690 0 0 {name=l_MP_pgate_off_D lab=pgate}
N 820 2640 850 2640 {lab=VDD}
C {lab_pin.sym} 850 2640 0 1 {name=l_MP_pgate_off_B lab=VDD}
T {Power-down cuts the PMOS mirrors} 940 2610 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2860 0 0 {name=MP_pcas_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 2830 820 2810 {lab=VDD}
C {lab_pin.sym} 820 2810 0 0 {name=l_MP_pcas_off_S lab=VDD}
N 780 2860 760 2860 {lab=run}
C {lab_pin.sym} 760 2860 0 0 {name=l_MP_pcas_off_G lab=run}
N 820 2890 820 2910 {lab=pcas_top}
C {lab_pin.sym} 820 2910 0 0 {name=l_MP_pcas_off_D lab=pcas_top}
N 820 2860 850 2860 {lab=VDD}
C {lab_pin.sym} 850 2860 0 1 {name=l_MP_pcas_off_B lab=VDD}
T {and the cascode bias} 940 2830 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP_cg l=0.5u w=240u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -30 1620 -50 {lab=VDD}
C {lab_pin.sym} 1620 -50 0 0 {name=l_MP_cg_S lab=VDD}
N 1580 0 1560 0 {lab=pgate}
C {lab_pin.sym} 1560 0 0 0 {name=l_MP_cg_G lab=pgate}
N 1620 30 1620 50 {lab=cg_mid}
C {lab_pin.sym} 1620 50 0 0 {name=l_MP_cg_D lab=cg_mid}
N 1620 0 1650 0 {lab=VDD}
C {lab_pin.sym} 1650 0 0 1 {name=l_MP_cg_B lab=VDD}
T {CG replica current, 30 units (71 uA).
Set M1 current here, keep MP_cgc equal.} 1740 -30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=MP_cgc l=0.5u w=240u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 190 1620 170 {lab=cg_mid}
C {lab_pin.sym} 1620 170 0 0 {name=l_MP_cgc_S lab=cg_mid}
N 1580 220 1560 220 {lab=pcas}
C {lab_pin.sym} 1560 220 0 0 {name=l_MP_cgc_G lab=pcas}
N 1620 250 1620 270 {lab=VBCG}
C {lab_pin.sym} 1620 270 0 0 {name=l_MP_cgc_D lab=VBCG}
N 1620 220 1650 220 {lab=VDD}
C {lab_pin.sym} 1650 220 0 1 {name=l_MP_cgc_B lab=VDD}
T {Cascode, same fingers as MP_cg} 1740 190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=MN_cg_rep l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 410 1620 390 {lab=VBCG}
C {lab_pin.sym} 1620 390 0 0 {name=l_MN_cg_rep_D lab=VBCG}
N 1580 440 1560 440 {lab=VBCG}
C {lab_pin.sym} 1560 440 0 0 {name=l_MN_cg_rep_G lab=VBCG}
N 1620 470 1620 490 {lab=cg_src}
C {lab_pin.sym} 1620 490 0 0 {name=l_MN_cg_rep_S lab=cg_src}
N 1620 440 1650 440 {lab=VSS}
C {lab_pin.sym} 1650 440 0 1 {name=l_MN_cg_rep_B lab=VSS}
T {CG replica, one 2 um finger of M1 (1/48).
It gets 1/56 of 4 mA because M1 runs at
higher Vds (DIBL).} 1740 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1600 660 0 0 {name=R_cg w=1e-6 l=2.98e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 630 1600 610 {lab=cg_src}
C {lab_pin.sym} 1600 610 0 0 {name=l_R_cg_P lab=cg_src}
N 1600 690 1600 710 {lab=VSS}
C {lab_pin.sym} 1600 710 0 0 {name=l_R_cg_M lab=VSS}
T {About 840 ohm, 56 x 15 ohm of Ls1,
so the replica drop equals the coil drop} 1700 630 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=MN_cg_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 850 1620 830 {lab=VBCG}
C {lab_pin.sym} 1620 830 0 0 {name=l_MN_cg_off_D lab=VBCG}
N 1580 880 1560 880 {lab=down}
C {lab_pin.sym} 1560 880 0 0 {name=l_MN_cg_off_G lab=down}
N 1620 910 1620 930 {lab=VSS}
C {lab_pin.sym} 1620 930 0 0 {name=l_MN_cg_off_S lab=VSS}
N 1620 880 1650 880 {lab=VSS}
C {lab_pin.sym} 1650 880 0 1 {name=l_MN_cg_off_B lab=VSS}
T {Power-down pull, empties the 5 pF bypass} 1740 850 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=MP_sf l=0.5u w=272u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1070 1620 1050 {lab=VDD}
C {lab_pin.sym} 1620 1050 0 0 {name=l_MP_sf_S lab=VDD}
N 1580 1100 1560 1100 {lab=pgate}
C {lab_pin.sym} 1560 1100 0 0 {name=l_MP_sf_G lab=pgate}
N 1620 1130 1620 1150 {lab=sf_mid}
C {lab_pin.sym} 1620 1150 0 0 {name=l_MP_sf_D lab=sf_mid}
N 1620 1100 1650 1100 {lab=VDD}
C {lab_pin.sym} 1650 1100 0 1 {name=l_MP_sf_B lab=VDD}
T {SF sink replica current, 34 units (81 uA).
Set M4 current here, keep MP_sfc equal.} 1740 1070 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1320 0 0 {name=MP_sfc l=0.5u w=272u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1290 1620 1270 {lab=sf_mid}
C {lab_pin.sym} 1620 1270 0 0 {name=l_MP_sfc_S lab=sf_mid}
N 1580 1320 1560 1320 {lab=pcas}
C {lab_pin.sym} 1560 1320 0 0 {name=l_MP_sfc_G lab=pcas}
N 1620 1350 1620 1370 {lab=VBSF}
C {lab_pin.sym} 1620 1370 0 0 {name=l_MP_sfc_D lab=VBSF}
N 1620 1320 1650 1320 {lab=VDD}
C {lab_pin.sym} 1650 1320 0 1 {name=l_MP_sfc_B lab=VDD}
T {Cascode, same fingers as MP_sf} 1740 1290 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1540 0 0 {name=MN_sf_rep l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1510 1620 1490 {lab=VBSF}
C {lab_pin.sym} 1620 1490 0 0 {name=l_MN_sf_rep_D lab=VBSF}
N 1580 1540 1560 1540 {lab=VBSF}
C {lab_pin.sym} 1560 1540 0 0 {name=l_MN_sf_rep_G lab=VBSF}
N 1620 1570 1620 1590 {lab=VSS}
C {lab_pin.sym} 1620 1590 0 0 {name=l_MN_sf_rep_S lab=VSS}
N 1620 1540 1650 1540 {lab=VSS}
C {lab_pin.sym} 1650 1540 0 1 {name=l_MN_sf_rep_B lab=VSS}
T {M4 replica, one 1 um finger (1/60 of M4).
A half-width finger halves the branch current.} 1740 1510 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1760 0 0 {name=MN_sf_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1730 1620 1710 {lab=VBSF}
C {lab_pin.sym} 1620 1710 0 0 {name=l_MN_sf_off_D lab=VBSF}
N 1580 1760 1560 1760 {lab=down}
C {lab_pin.sym} 1560 1760 0 0 {name=l_MN_sf_off_G lab=down}
N 1620 1790 1620 1810 {lab=VSS}
C {lab_pin.sym} 1620 1810 0 0 {name=l_MN_sf_off_S lab=VSS}
N 1620 1760 1650 1760 {lab=VSS}
C {lab_pin.sym} 1650 1760 0 1 {name=l_MN_sf_off_B lab=VSS}
T {Power-down pull} 1740 1730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP_cs l=0.5u w=144u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -30 2420 -50 {lab=VDD}
C {lab_pin.sym} 2420 -50 0 0 {name=l_MP_cs_S lab=VDD}
N 2380 0 2360 0 {lab=pgate}
C {lab_pin.sym} 2360 0 0 0 {name=l_MP_cs_G lab=pgate}
N 2420 30 2420 50 {lab=cs_mid}
C {lab_pin.sym} 2420 50 0 0 {name=l_MP_cs_D lab=cs_mid}
N 2420 0 2450 0 {lab=VDD}
C {lab_pin.sym} 2450 0 0 1 {name=l_MP_cs_B lab=VDD}
T {CS replica current in low gain, 18 units (43 uA)} 2540 -30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 220 0 0 {name=MP_csc l=0.5u w=144u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 190 2420 170 {lab=cs_mid}
C {lab_pin.sym} 2420 170 0 0 {name=l_MP_csc_S lab=cs_mid}
N 2380 220 2360 220 {lab=pcas}
C {lab_pin.sym} 2360 220 0 0 {name=l_MP_csc_G lab=pcas}
N 2420 250 2420 270 {lab=VBCS}
C {lab_pin.sym} 2420 270 0 0 {name=l_MP_csc_D lab=VBCS}
N 2420 220 2450 220 {lab=VDD}
C {lab_pin.sym} 2450 220 0 1 {name=l_MP_csc_B lab=VDD}
T {Cascode, same fingers as MP_cs} 2540 190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 440 0 0 {name=MP_csg l=0.5u w=176u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 410 2420 390 {lab=VDD}
C {lab_pin.sym} 2420 390 0 0 {name=l_MP_csg_S lab=VDD}
N 2380 440 2360 440 {lab=pgate}
C {lab_pin.sym} 2360 440 0 0 {name=l_MP_csg_G lab=pgate}
N 2420 470 2420 490 {lab=csg_mid}
C {lab_pin.sym} 2420 490 0 0 {name=l_MP_csg_D lab=csg_mid}
N 2420 440 2450 440 {lab=VDD}
C {lab_pin.sym} 2450 440 0 1 {name=l_MP_csg_B lab=VDD}
T {Extra CS current in high gain, 22 units (52 uA).
More than MP_cs because M2 current is not
proportional to the replica current.} 2540 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 660 0 0 {name=MP_csgc l=0.5u w=176u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 630 2420 610 {lab=csg_mid}
C {lab_pin.sym} 2420 610 0 0 {name=l_MP_csgc_S lab=csg_mid}
N 2380 660 2360 660 {lab=pcas_gain}
C {lab_pin.sym} 2360 660 0 0 {name=l_MP_csgc_G lab=pcas_gain}
N 2420 690 2420 710 {lab=VBCS}
C {lab_pin.sym} 2420 710 0 0 {name=l_MP_csgc_D lab=VBCS}
N 2420 660 2450 660 {lab=VDD}
C {lab_pin.sym} 2450 660 0 1 {name=l_MP_csgc_B lab=VDD}
T {Cascode, switched off at its gate
so the switch costs no headroom} 2540 630 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 880 0 0 {name=MN_gain_pass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 850 2420 830 {lab=pcas}
C {lab_pin.sym} 2420 830 0 0 {name=l_MN_gain_pass_D lab=pcas}
N 2380 880 2360 880 {lab=gain_high}
C {lab_pin.sym} 2360 880 0 0 {name=l_MN_gain_pass_G lab=gain_high}
N 2420 910 2420 930 {lab=pcas_gain}
C {lab_pin.sym} 2420 930 0 0 {name=l_MN_gain_pass_S lab=pcas_gain}
N 2420 880 2450 880 {lab=VSS}
C {lab_pin.sym} 2450 880 0 1 {name=l_MN_gain_pass_B lab=VSS}
T {Gain switch, passes pcas in high gain.
Both halves, because pcas is near VDD/2.} 2540 850 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=MP_gain_pass l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 1070 2420 1050 {lab=pcas}
C {lab_pin.sym} 2420 1050 0 0 {name=l_MP_gain_pass_S lab=pcas}
N 2380 1100 2360 1100 {lab=gain_low}
C {lab_pin.sym} 2360 1100 0 0 {name=l_MP_gain_pass_G lab=gain_low}
N 2420 1130 2420 1150 {lab=pcas_gain}
C {lab_pin.sym} 2420 1150 0 0 {name=l_MP_gain_pass_D lab=pcas_gain}
N 2420 1100 2450 1100 {lab=VDD}
C {lab_pin.sym} 2450 1100 0 1 {name=l_MP_gain_pass_B lab=VDD}
T {Gain switch, PMOS half} 2540 1070 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1320 0 0 {name=MP_gain_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 1290 2420 1270 {lab=VDD}
C {lab_pin.sym} 2420 1270 0 0 {name=l_MP_gain_off_S lab=VDD}
N 2380 1320 2360 1320 {lab=gain_high}
C {lab_pin.sym} 2360 1320 0 0 {name=l_MP_gain_off_G lab=gain_high}
N 2420 1350 2420 1370 {lab=pcas_gain}
C {lab_pin.sym} 2420 1370 0 0 {name=l_MP_gain_off_D lab=pcas_gain}
N 2420 1320 2450 1320 {lab=VDD}
C {lab_pin.sym} 2450 1320 0 1 {name=l_MP_gain_off_B lab=VDD}
T {Turns MP_csgc off in low gain} 2540 1290 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1540 0 0 {name=MN_cs_rep l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1510 2420 1490 {lab=VBCS}
C {lab_pin.sym} 2420 1490 0 0 {name=l_MN_cs_rep_D lab=VBCS}
N 2380 1540 2360 1540 {lab=VBCS}
C {lab_pin.sym} 2360 1540 0 0 {name=l_MN_cs_rep_G lab=VBCS}
N 2420 1570 2420 1590 {lab=cs_src}
C {lab_pin.sym} 2420 1590 0 0 {name=l_MN_cs_rep_S lab=cs_src}
N 2420 1540 2450 1540 {lab=VSS}
C {lab_pin.sym} 2450 1540 0 1 {name=l_MN_cs_rep_B lab=VSS}
T {CS replica, one 2 um finger of M2 (1/32).
It gets 1/37 of 3.5 mA.} 2540 1510 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2400 1760 0 0 {name=R_cs w=4e-6 l=0.89e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2400 1730 2400 1710 {lab=cs_src}
C {lab_pin.sym} 2400 1710 0 0 {name=l_R_cs_P lab=cs_src}
N 2400 1790 2400 1810 {lab=VSS}
C {lab_pin.sym} 2400 1810 0 0 {name=l_R_cs_M lab=VSS}
T {About 75 ohm, 37 x 2 ohm of Ls2} 2500 1730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1980 0 0 {name=MN_cs_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1950 2420 1930 {lab=VBCS}
C {lab_pin.sym} 2420 1930 0 0 {name=l_MN_cs_off_D lab=VBCS}
N 2380 1980 2360 1980 {lab=down}
C {lab_pin.sym} 2360 1980 0 0 {name=l_MN_cs_off_G lab=down}
N 2420 2010 2420 2030 {lab=VSS}
C {lab_pin.sym} 2420 2030 0 0 {name=l_MN_cs_off_S lab=VSS}
N 2420 1980 2450 1980 {lab=VSS}
C {lab_pin.sym} 2450 1980 0 1 {name=l_MN_cs_off_B lab=VSS}
T {Power-down pull} 2540 1950 0 0 0.2 0.2 {layer=8}
C {capa.sym} 3200 0 0 0 {name=C_wire_vbcg m=1 value=10f}
N 3200 -30 3200 -50 {lab=VBCG}
C {lab_pin.sym} 3200 -50 0 0 {name=l_C_wire_vbcg_P lab=VBCG}
N 3200 30 3200 50 {lab=VSS}
C {lab_pin.sym} 3200 50 0 0 {name=l_C_wire_vbcg_M lab=VSS}
T {Wire load estimate, line to M1} 3300 -30 0 0 0.2 0.2 {layer=8}
C {capa.sym} 3200 220 0 0 {name=C_wire_vbcs m=1 value=10f}
N 3200 190 3200 170 {lab=VBCS}
C {lab_pin.sym} 3200 170 0 0 {name=l_C_wire_vbcs_P lab=VBCS}
N 3200 250 3200 270 {lab=VSS}
C {lab_pin.sym} 3200 270 0 0 {name=l_C_wire_vbcs_M lab=VSS}
T {Wire load estimate, line to M2} 3300 190 0 0 0.2 0.2 {layer=8}
C {capa.sym} 3200 440 0 0 {name=C_wire_vbsf m=1 value=10f}
N 3200 410 3200 390 {lab=VBSF}
C {lab_pin.sym} 3200 390 0 0 {name=l_C_wire_vbsf_P lab=VBSF}
N 3200 470 3200 490 {lab=VSS}
C {lab_pin.sym} 3200 490 0 0 {name=l_C_wire_vbsf_M lab=VSS}
T {Wire load estimate, line to M4} 3300 410 0 0 0.2 0.2 {layer=8}
C {capa.sym} 3200 660 0 0 {name=C_wire_pgate m=1 value=5f}
N 3200 630 3200 610 {lab=pgate}
C {lab_pin.sym} 3200 610 0 0 {name=l_C_wire_pgate_P lab=pgate}
N 3200 690 3200 710 {lab=VSS}
C {lab_pin.sym} 3200 710 0 0 {name=l_C_wire_pgate_M lab=VSS}
T {Wire load estimate} 3300 630 0 0 0.2 0.2 {layer=8}
C {capa.sym} 3200 880 0 0 {name=C_wire_pcas m=1 value=5f}
N 3200 850 3200 830 {lab=pcas}
C {lab_pin.sym} 3200 830 0 0 {name=l_C_wire_pcas_P lab=pcas}
N 3200 910 3200 930 {lab=VSS}
C {lab_pin.sym} 3200 930 0 0 {name=l_C_wire_pcas_M lab=VSS}
T {Wire load estimate} 3300 850 0 0 0.2 0.2 {layer=8}
C {capa.sym} 3200 1100 0 0 {name=C_wire_ncas m=1 value=3f}
N 3200 1070 3200 1050 {lab=ncas}
C {lab_pin.sym} 3200 1050 0 0 {name=l_C_wire_ncas_P lab=ncas}
N 3200 1130 3200 1150 {lab=VSS}
C {lab_pin.sym} 3200 1150 0 0 {name=l_C_wire_ncas_M lab=VSS}
T {Wire load estimate} 3300 1070 0 0 0.2 0.2 {layer=8}
