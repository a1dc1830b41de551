v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inductively degenerated cascode CS stage} 0 -300 0 0 0.5 0.5 {}
T {68 um at 3.7 mA: omega_T times Ls2 sets
the series-tank resistance below the
CG tank resistance} 280 -170 0 0 0.25 0.25 {}
T {cascode matches M2, cuts the Miller
capacitance that would detune the tank} 280 -250 0 0 0.25 0.25 {}
T {Rd2 390 ohm lowers the Q of Ld2, so the
load rises toward 8 GHz without peaking} 280 -330 0 0 0.25 0.25 {}
T {39 kohm gate feed keeps its noise out
of the series tank} -340 -60 0 0 0.25 0.25 {}
T {5.6 kohm and the core's decoupling keep
supply ripple off the cascode gate} -340 -170 0 0 0.25 0.25 {}
C {iopin.sym} 40 -420 0 0 {name=p1 lab=Y}
C {ipin.sym} 40 -400 0 0 {name=p2 lab=G2}
C {iopin.sym} 40 -380 0 0 {name=p3 lab=S2}
C {ipin.sym} 40 -360 0 0 {name=p4 lab=VBCS}
C {iopin.sym} 40 -340 0 0 {name=p5 lab=VCASC}
C {iopin.sym} 40 -320 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 -300 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 -80 0 0 {name=M2
l=0.13u
w=68u
ng=34
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -110 0 1 {name=l1 sig_type=std_logic lab=M2D}
C {lab_pin.sym} 180 -80 0 0 {name=l2 sig_type=std_logic lab=G2}
C {lab_pin.sym} 220 -50 0 1 {name=l3 sig_type=std_logic lab=S2}
C {lab_pin.sym} 220 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 -200 0 0 {name=M2C
l=0.13u
w=68u
ng=34
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=VCASC}
C {lab_pin.sym} 220 -170 0 1 {name=l7 sig_type=std_logic lab=M2D}
C {lab_pin.sym} 220 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -320 0 0 {name=RD2
w=2e-6
l=2.73e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -350 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -290 0 0 {name=l10 sig_type=std_logic lab=Y}
C {sg13g2_pr/rppd.sym} -100 -80 0 0 {name=RG2
w=0.5e-6
l=74.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -100 -110 0 0 {name=l11 sig_type=std_logic lab=VBCS}
C {lab_pin.sym} -100 -50 0 0 {name=l12 sig_type=std_logic lab=G2}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=RCASC
w=0.5e-6
l=10.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -100 -230 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 -170 0 0 {name=l14 sig_type=std_logic lab=VCASC}
C {capa.sym} 400 -80 0 0 {name=CWY
m=1
value=10f
footprint=1206
device="wire load"}
C {lab_pin.sym} 400 -110 0 0 {name=l15 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 -50 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {capa.sym} 480 -80 0 0 {name=CWG
m=1
value=10f
footprint=1206
device="wire load"}
C {lab_pin.sym} 480 -110 0 0 {name=l17 sig_type=std_logic lab=G2}
C {lab_pin.sym} 480 -50 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {wire loads: drain to Ld2 and follower, gate to Lg2 pad} 380 -10 0 0 0.25 0.25 {}
