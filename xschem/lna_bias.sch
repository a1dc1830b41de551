v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA bias: PMOS mirror and stage replicas from the 100 uA reference} -300 -700 0 0 0.45 0.45 {}
T {One PMOS unit finger is 8u/0.5u (2.38 uA), so each output is a whole number of units.
Only the follower line has a cascode (MP_sfc). Its gate sits one R_pcas drop (about 0.25 V)
below the diode MP_casbias, which keeps MP_sf in saturation for any VDD.} -300 -650 0 0 0.25 0.25 {}
T {Power-down and gain control} -300 500 0 0 0.35 0.35 {}
T {Gain switch} 1580 -320 0 0 0.35 0.35 {}
C {ipin.sym} -300 280 0 0 {name=p1 lab=IREF}
C {ipin.sym} -300 950 0 0 {name=p2 lab=GAIN}
C {ipin.sym} -300 650 0 0 {name=p3 lab=PD}
C {opin.sym} 2000 60 0 0 {name=p4 lab=VBCG}
C {opin.sym} 2000 100 0 0 {name=p5 lab=VBCS}
C {opin.sym} 2000 140 0 0 {name=p6 lab=VBSF}
C {iopin.sym} -140 -520 0 1 {name=p7 lab=VDD}
C {iopin.sym} -320 420 0 1 {name=p8 lab=VSS}
N -140 -520 1680 -520 {lab=VDD}
N -320 420 1280 420 {lab=VSS}

T {IREF diode} -20 380 0 0 0.2 0.2 {}
T {14 x 2u/2u} -20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=MN_ref l=2u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
N -300 280 400 280 {lab=IREF}
N 120 310 120 280 {lab=IREF}
N 80 340 80 280 {lab=IREF}
N 120 370 120 420 {lab=VSS}
N 120 340 150 340 {lab=VSS}
C {lab_pin.sym} 150 340 0 1 {name=l1 lab=VSS}

T {2u/0.13u} -290 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 340 0 0 {name=MN_iref_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 310 -200 280 {lab=IREF}
N -200 370 -200 420 {lab=VSS}
N -240 340 -270 340 {lab=down}
C {lab_pin.sym} -270 340 0 0 {name=l2 lab=down}
N -200 340 -170 340 {lab=VSS}
C {lab_pin.sym} -170 340 0 1 {name=l3 lab=VSS}

T {6 x 2u/2u} 170 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 340 0 0 {name=MN_turn l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 340 240 280 {lab=IREF}
N 280 370 280 420 {lab=VSS}
N 280 340 310 340 {lab=VSS}
C {lab_pin.sym} 310 340 0 1 {name=l4 lab=VSS}
N 280 230 280 310 {lab=turn_mid}

T {6 x 2u/0.5u} 190 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN_turnc l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 200 310 200 {lab=VSS}
C {lab_pin.sym} 310 200 0 1 {name=l5 lab=VSS}
N 280 170 280 140 {lab=pgate}
N 280 140 340 140 {lab=pgate}
N 340 140 340 -240 {lab=pgate}
N 340 -240 620 -240 {lab=pgate}
N 180 200 240 200 {lab=ncas}
N 180 -200 180 200 {lab=ncas}
N -40 -200 180 -200 {lab=ncas}

T {2 x 2u/2u} 330 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 0 {name=MN_casbias l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 340 400 280 {lab=IREF}
N 440 370 440 420 {lab=VSS}
N 440 340 470 340 {lab=VSS}
C {lab_pin.sym} 470 340 0 1 {name=l6 lab=VSS}
N 440 150 440 310 {lab=pcas}
N 440 230 500 230 {lab=pcas}
N 500 -370 500 230 {lab=pcas}

T {about 19 kohm} 455 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 120 0 0 {name=R_pcas w=0.5e-6 l=37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 440 -360 440 90 {lab=pcas_top}

T {3 x 8u/0.2u} -160 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -420 0 0 {name=MP_ncas l=0.2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N -40 -450 -40 -520 {lab=VDD}
N -40 -420 -10 -420 {lab=VDD}
C {lab_pin.sym} -10 -420 0 1 {name=l7 lab=VDD}
N -80 -420 -100 -420 {lab=pcas_top}
N -100 -420 -100 -340 {lab=pcas_top}
N -100 -340 440 -340 {lab=pcas_top}
N -40 -390 -40 -130 {lab=ncas}

T {2u/0.5u} -150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -100 0 0 {name=MN_ncas l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 -100 -100 -100 {lab=ncas}
N -100 -160 -100 -100 {lab=ncas}
N -100 -160 -40 -160 {lab=ncas}
N -40 -100 -10 -100 {lab=VSS}
C {lab_pin.sym} -10 -100 0 1 {name=l8 lab=VSS}
N -40 -70 -40 30 {lab=ncas_mid}

T {2 x 2u/2u} -160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 60 0 0 {name=MN_ncas_low l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 60 -100 60 {lab=ncas_mid}
N -100 0 -100 60 {lab=ncas_mid}
N -100 0 -40 0 {lab=ncas_mid}
N -40 60 -10 60 {lab=VSS}
C {lab_pin.sym} -10 60 0 1 {name=l9 lab=VSS}
N -40 90 -40 420 {lab=VSS}

T {1u/0.13u} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -420 0 0 {name=MP_pcas_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 140 -450 140 -520 {lab=VDD}
N 140 -420 170 -420 {lab=VDD}
C {lab_pin.sym} 170 -420 0 1 {name=l10 lab=VDD}
N 100 -420 80 -420 {lab=run}
C {lab_pin.sym} 80 -420 0 0 {name=l11 lab=run}
N 140 -390 140 -340 {lab=pcas_top}

T {1u/0.13u} 240 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=MP_pgate_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -450 320 -520 {lab=VDD}
N 320 -420 350 -420 {lab=VDD}
C {lab_pin.sym} 350 -420 0 1 {name=l12 lab=VDD}
N 280 -420 260 -420 {lab=run}
C {lab_pin.sym} 260 -420 0 0 {name=l13 lab=run}
N 320 -390 320 -240 {lab=pgate}
N 320 -240 340 -240 {lab=pgate}

T {6 x 8u/0.2u} 360 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -420 0 0 {name=MP_casbias l=0.2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 -450 440 -520 {lab=VDD}
N 440 -420 470 -420 {lab=VDD}
C {lab_pin.sym} 470 -420 0 1 {name=l14 lab=VDD}
N 440 -390 440 -360 {lab=pcas_top}
N 380 -360 440 -360 {lab=pcas_top}
N 380 -420 380 -360 {lab=pcas_top}
N 380 -420 400 -420 {lab=pcas_top}

N 540 -480 1180 -480 {lab=pgate}
C {lab_wire.sym} 700 -480 0 0 {name=w1 lab=pgate}
C {lab_wire.sym} 720 -370 0 0 {name=w2 lab=pcas}
C {lab_wire.sym} 40 -340 0 0 {name=w3 lab=pcas_top}
C {lab_wire.sym} 1520 -370 0 0 {name=w4 lab=pgate_gain}
C {lab_wire.sym} 80 -200 0 0 {name=w5 lab=ncas}
C {lab_wire.sym} -40 -30 0 0 {name=w6 lab=ncas_mid}
C {lab_wire.sym} 280 260 0 0 {name=w7 lab=turn_mid}
C {lab_wire.sym} 1020 -380 0 0 {name=w9 lab=sf_mid}
C {lab_wire.sym} 820 -280 0 0 {name=w12 lab=cg_rep}
C {lab_wire.sym} 1020 -240 0 0 {name=w13 lab=sf_rep}
C {lab_wire.sym} 1220 -25 0 0 {name=w15 lab=cs_src}
N 540 -480 540 -240 {lab=pgate}
N 500 -370 980 -370 {lab=pcas}

T {18 x 8u/0.5u,
diode} 520 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=MP_ref l=0.5u w=144u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -450 620 -520 {lab=VDD}
N 580 -420 580 -480 {lab=pgate}
N 620 -420 650 -420 {lab=VDD}
C {lab_pin.sym} 650 -420 0 1 {name=l15 lab=VDD}
N 620 -390 620 -240 {lab=pgate}

T {41 x 8u/0.5u} 720 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -420 0 0 {name=MP_cg l=0.5u w=328u ng=41 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -450 820 -520 {lab=VDD}
N 780 -420 780 -480 {lab=pgate}
N 820 -420 850 -420 {lab=VDD}
C {lab_pin.sym} 850 -420 0 1 {name=l17 lab=VDD}
N 820 -390 820 -100 {lab=cg_rep}

T {31 x 8u/0.5u} 920 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -420 0 0 {name=MP_sf l=0.5u w=248u ng=31 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -450 1020 -520 {lab=VDD}
N 980 -420 980 -480 {lab=pgate}
N 1020 -420 1050 -420 {lab=VDD}
C {lab_pin.sym} 1050 -420 0 1 {name=l18 lab=VDD}
N 1020 -390 1020 -350 {lab=sf_mid}
T {31 x 8u/0.2u} 920 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -320 0 0 {name=MP_sfc l=0.2u w=248u ng=31 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 -320 980 -370 {lab=pcas}
N 1020 -320 1050 -320 {lab=VDD}
C {lab_pin.sym} 1050 -320 0 1 {name=l19 lab=VDD}
N 1020 -290 1020 -100 {lab=sf_rep}

T {18 x 8u/0.5u, 18 of 104 units
in low gain} 1120 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -420 0 0 {name=MP_cs l=0.5u w=144u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -450 1220 -520 {lab=VDD}
N 1180 -420 1180 -480 {lab=pgate}
N 1220 -420 1250 -420 {lab=VDD}
C {lab_pin.sym} 1250 -420 0 1 {name=l20 lab=VDD}
N 1220 -390 1220 -250 {lab=VBCS}

T {86 x 8u/0.5u,
off in low gain} 1470 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -420 0 1 {name=MP_csg l=0.5u w=688u ng=86 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -450 1420 -520 {lab=VDD}
N 1420 -420 1390 -420 {lab=VDD}
C {lab_pin.sym} 1390 -420 0 0 {name=l22 lab=VDD}
N 1420 -390 1420 -250 {lab=VBCS}
N 1220 -250 1420 -250 {lab=VBCS}
N 1220 -250 1220 -100 {lab=VBCS}
N 1460 -420 1460 -370 {lab=pgate_gain}
N 1460 -370 1720 -370 {lab=pgate_gain}

T {CG replica, M1/45.2} 690 -30 0 0 0.2 0.2 {}
T {2.3u/0.13u} 720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -70 0 0 {name=MN_cg_rep l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 -70 760 -70 {lab=cg_rep}
N 760 -130 760 -70 {lab=cg_rep}
N 760 -130 820 -130 {lab=cg_rep}
N 820 -70 850 -70 {lab=VSS}
C {lab_pin.sym} 850 -70 0 1 {name=l24 lab=VSS}
N 820 -40 820 420 {lab=VSS}
N 820 -200 880 -200 {lab=cg_rep}
C {sg13g2_pr/rppd.sym} 880 -170 0 0 {name=R_filter_cg w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 880 -140 880 170 {lab=VBCG}
N 880 100 930 100 {lab=VBCG}
C {lab_pin.sym} 930 100 0 1 {name=l25 lab=VBCG}
T {2u/0.13u} 800 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 200 0 0 {name=MN_cg_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 230 880 420 {lab=VSS}
N 840 200 790 200 {lab=down}
C {lab_pin.sym} 790 200 0 0 {name=l26 lab=down}
N 880 200 910 200 {lab=VSS}
C {lab_pin.sym} 910 200 0 1 {name=l27 lab=VSS}

T {SF sink replica} 900 -30 0 0 0.2 0.2 {}
T {3 x 1u/0.2u} 910 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -70 0 0 {name=MN_sf_rep l=0.2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 -70 960 -70 {lab=sf_rep}
N 960 -130 960 -70 {lab=sf_rep}
N 960 -130 1020 -130 {lab=sf_rep}
N 1020 -70 1050 -70 {lab=VSS}
C {lab_pin.sym} 1050 -70 0 1 {name=l28 lab=VSS}
N 1020 -40 1020 420 {lab=VSS}
N 1020 -200 1080 -200 {lab=sf_rep}
C {sg13g2_pr/rppd.sym} 1080 -170 0 0 {name=R_filter_sf w=0.5e-6 l=9.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1080 -140 1080 170 {lab=VBSF}
N 1080 100 1130 100 {lab=VBSF}
C {lab_pin.sym} 1130 100 0 1 {name=l29 lab=VBSF}
T {2u/0.13u} 1000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=MN_sf_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 230 1080 420 {lab=VSS}
N 1040 200 990 200 {lab=down}
C {lab_pin.sym} 990 200 0 0 {name=l30 lab=down}
N 1080 200 1110 200 {lab=VSS}
C {lab_pin.sym} 1110 200 0 1 {name=l31 lab=VSS}

T {CS replica, two M2 fingers} 1090 -30 0 0 0.2 0.2 {}
T {2 x 2u/0.13u} 1120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -70 0 0 {name=MN_cs_rep l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 -70 1160 -70 {lab=VBCS}
N 1160 -130 1160 -70 {lab=VBCS}
N 1160 -130 1220 -130 {lab=VBCS}
N 1220 -70 1250 -70 {lab=VSS}
C {lab_pin.sym} 1250 -70 0 1 {name=l32 lab=VSS}
N 1220 -40 1220 -10 {lab=cs_src}
T {about 7.5 ohm} 1120 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 20 0 0 {name=R_cs w=40e-6 l=0.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1220 50 1220 420 {lab=VSS}
N 1220 -200 1280 -200 {lab=VBCS}
N 1280 -200 1280 170 {lab=VBCS}
N 1280 100 1330 100 {lab=VBCS}
C {lab_pin.sym} 1330 100 0 1 {name=l33 lab=VBCS}
T {2u/0.13u} 1200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MN_cs_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 230 1280 420 {lab=VSS}
N 1240 200 1190 200 {lab=down}
C {lab_pin.sym} 1190 200 0 0 {name=l34 lab=down}
N 1280 200 1310 200 {lab=VSS}
C {lab_pin.sym} 1310 200 0 1 {name=l35 lab=VSS}

T {1u/0.13u} 1580 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -420 0 0 {name=MP_gain_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 -450 1660 -520 {lab=VDD}
N 1660 -420 1690 -420 {lab=VDD}
C {lab_pin.sym} 1690 -420 0 1 {name=l36 lab=VDD}
N 1620 -420 1600 -420 {lab=gain_high}
C {lab_pin.sym} 1600 -420 0 0 {name=l37 lab=gain_high}
N 1660 -390 1660 -370 {lab=pgate_gain}
T {1u/0.13u} 1580 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -200 0 0 {name=MN_gain_pass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -200 1600 -200 {lab=gain_high}
C {lab_pin.sym} 1600 -200 0 0 {name=l38 lab=gain_high}
N 1660 -200 1690 -200 {lab=VSS}
C {lab_pin.sym} 1690 -200 0 1 {name=l39 lab=VSS}
T {1u/0.13u} 1820 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -200 0 1 {name=MP_gain_pass l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1840 -200 1870 -200 {lab=gain_low}
C {lab_pin.sym} 1870 -200 0 1 {name=l40 lab=gain_low}
N 1800 -200 1780 -200 {lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l41 lab=VDD}
N 1660 -230 1660 -260 {lab=pgate}
N 1800 -230 1800 -260 {lab=pgate}
N 1660 -260 1800 -260 {lab=pgate}
N 1800 -260 1850 -260 {lab=pgate}
C {lab_pin.sym} 1850 -260 0 1 {name=l42 lab=pgate}
N 1660 -170 1660 -140 {lab=pgate_gain}
N 1800 -170 1800 -140 {lab=pgate_gain}
N 1660 -140 1800 -140 {lab=pgate_gain}
N 1720 -370 1720 -140 {lab=pgate_gain}

T {Weak pull-up, about 1 uA:
an open PD pin powers down} -310 570 0 1 0.2 0.2 {}
T {0.15u/6u} -330 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 560 0 0 {name=MP_pull_pd l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -220 530 -220 510 {lab=VDD}
C {lab_pin.sym} -220 510 0 0 {name=l43 lab=VDD}
N -260 560 -280 560 {lab=VSS}
C {lab_pin.sym} -280 560 0 0 {name=l44 lab=VSS}
N -220 590 -220 650 {lab=PD}
N -220 560 -190 560 {lab=VDD}
C {lab_pin.sym} -190 560 0 1 {name=l45 lab=VDD}
N -300 650 -160 650 {lab=PD}

C {sg13g2_pr/sg13_lv_pmos.sym} -120 600 0 0 {name=MP_run l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 700 0 0 {name=MN_run l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u and 0.5u/0.13u} -150 770 0 0 0.2 0.2 {}
N -100 570 -100 550 {lab=VDD}
C {lab_pin.sym} -100 550 0 0 {name=l46 lab=VDD}
N -100 600 -70 600 {lab=VDD}
C {lab_pin.sym} -70 600 0 1 {name=l47 lab=VDD}
N -100 630 -100 670 {lab=run}
N -100 730 -100 750 {lab=VSS}
C {lab_pin.sym} -100 750 0 0 {name=l48 lab=VSS}
N -100 700 -70 700 {lab=VSS}
C {lab_pin.sym} -70 700 0 1 {name=l49 lab=VSS}
N -140 600 -160 600 {lab=PD}
N -160 600 -160 700 {lab=PD}
N -160 700 -140 700 {lab=PD}
N -100 650 0 650 {lab=run}
N -40 650 -40 620 {lab=run}
C {lab_pin.sym} -40 620 0 0 {name=l50 lab=run}

C {sg13g2_pr/sg13_lv_pmos.sym} 40 600 0 0 {name=MP_down l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 700 0 0 {name=MN_down l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u and 0.5u/0.13u} 10 770 0 0 0.2 0.2 {}
N 60 570 60 550 {lab=VDD}
C {lab_pin.sym} 60 550 0 0 {name=l51 lab=VDD}
N 60 600 90 600 {lab=VDD}
C {lab_pin.sym} 90 600 0 1 {name=l52 lab=VDD}
N 60 630 60 670 {lab=down}
N 60 730 60 750 {lab=VSS}
C {lab_pin.sym} 60 750 0 0 {name=l53 lab=VSS}
N 60 700 90 700 {lab=VSS}
C {lab_pin.sym} 90 700 0 1 {name=l54 lab=VSS}
N 20 600 0 600 {lab=run}
N 0 600 0 700 {lab=run}
N 0 700 20 700 {lab=run}
N 60 650 140 650 {lab=down}
C {lab_pin.sym} 140 650 0 1 {name=l55 lab=down}
T {down is high in power-down} 170 640 0 0 0.2 0.2 {}

T {Same pull-up: an open
GAIN pin gives high gain} -310 870 0 1 0.2 0.2 {}
T {0.15u/6u} -330 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 860 0 0 {name=MP_pull_gain l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -220 830 -220 810 {lab=VDD}
C {lab_pin.sym} -220 810 0 0 {name=l56 lab=VDD}
N -260 860 -280 860 {lab=VSS}
C {lab_pin.sym} -280 860 0 0 {name=l57 lab=VSS}
N -220 890 -220 950 {lab=GAIN}
N -220 860 -190 860 {lab=VDD}
C {lab_pin.sym} -190 860 0 1 {name=l58 lab=VDD}
N -300 950 -160 950 {lab=GAIN}

C {sg13g2_pr/sg13_lv_pmos.sym} -120 900 0 0 {name=MP_low l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 1000 0 0 {name=MN_low l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u and 0.5u/0.13u} -150 1070 0 0 0.2 0.2 {}
N -100 870 -100 850 {lab=VDD}
C {lab_pin.sym} -100 850 0 0 {name=l59 lab=VDD}
N -100 900 -70 900 {lab=VDD}
C {lab_pin.sym} -70 900 0 1 {name=l60 lab=VDD}
N -100 930 -100 970 {lab=gain_low}
N -100 1030 -100 1050 {lab=VSS}
C {lab_pin.sym} -100 1050 0 0 {name=l61 lab=VSS}
N -100 1000 -70 1000 {lab=VSS}
C {lab_pin.sym} -70 1000 0 1 {name=l62 lab=VSS}
N -140 900 -160 900 {lab=GAIN}
N -160 900 -160 1000 {lab=GAIN}
N -160 1000 -140 1000 {lab=GAIN}
N -100 950 0 950 {lab=gain_low}
N -40 950 -40 920 {lab=gain_low}
C {lab_pin.sym} -40 920 0 0 {name=l63 lab=gain_low}

C {sg13g2_pr/sg13_lv_pmos.sym} 40 900 0 0 {name=MP_high l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1000 0 0 {name=MN_high l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u and 0.5u/0.13u} 10 1070 0 0 0.2 0.2 {}
N 60 870 60 850 {lab=VDD}
C {lab_pin.sym} 60 850 0 0 {name=l64 lab=VDD}
N 60 900 90 900 {lab=VDD}
C {lab_pin.sym} 90 900 0 1 {name=l65 lab=VDD}
N 60 930 60 970 {lab=gain_high}
N 60 1030 60 1050 {lab=VSS}
C {lab_pin.sym} 60 1050 0 0 {name=l66 lab=VSS}
N 60 1000 90 1000 {lab=VSS}
C {lab_pin.sym} 90 1000 0 1 {name=l67 lab=VSS}
N 20 900 0 900 {lab=gain_low}
N 0 900 0 1000 {lab=gain_low}
N 0 1000 20 1000 {lab=gain_low}
N 60 950 140 950 {lab=gain_high}
C {lab_pin.sym} 140 950 0 1 {name=l68 lab=gain_high}
T {gain_high drives the gate switch of MP_csg} 170 940 0 0 0.2 0.2 {}
