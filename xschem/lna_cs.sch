v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inductively degenerated cascode CS stage} -200 -640 0 0 0.5 0.5 {}
T {each RF device is written finger by finger,
as it is drawn and extracted} -200 -590 0 0 0.25 0.25 {}
T {RCASC, 5.5 kohm: with the core's
decoupling it keeps supply ripple
off the cascode gate} -190 -470 0 0 0.25 0.25 {}
T {RD2, 180 ohm: flattens the CS load,
and the lower gain keeps low-gain IIP3} 280 -480 0 0 0.25 0.25 {}
T {M2C, 51 x 2u / 0.13u: wider than M2,
so its lower vgs leaves M2 about 90 mV
of margin at 1.08 V, 85 C} 240 -245 0 0 0.25 0.25 {}
T {RG2, 39 kohm: keeps the noise of the
gate feed out of the series tank} -190 -160 0 0 0.25 0.25 {}
T {M2, 34 x 2u / 0.13u at 3.7 mA:
omega_T times Ls2 sets the
series-tank resistance} 290 -40 0 0 0.25 0.25 {}
N -200 -520 80 -520 {lab=VDD}
N 80 -520 580 -520 {lab=VDD}
N 80 -520 80 -470 {lab=VDD}
N 580 -520 580 -470 {lab=VDD}
N 80 -410 80 -260 {lab=VCASC}
N -200 -260 80 -260 {lab=VCASC}
N 80 -260 540 -260 {lab=VCASC}
N 580 -410 580 -350 {lab=Y}
N 580 -350 580 -290 {lab=Y}
N 580 -350 860 -350 {lab=Y}
N 580 -230 580 -170 {lab=M2D}
N 580 -170 580 -110 {lab=M2D}
N -200 -180 200 -180 {lab=VBCS}
N 200 -120 200 -80 {lab=G2}
N -200 -80 200 -80 {lab=G2}
N 200 -80 540 -80 {lab=G2}
N 580 -50 580 40 {lab=S2}
N 580 -260 720 -260 {lab=VSS}
N 580 -80 720 -80 {lab=VSS}
N 720 -260 720 -80 {lab=VSS}
N 720 -80 860 -80 {lab=VSS}
C {sg13g2_pr/rppd.sym} 80 -440 0 0 {name=RCASC
w=0.5e-6
l=10.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 580 -440 0 0 {name=RD2
w=2e-6
l=1.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 560 -260 0 0 {name=M2C[1:51]
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_wire.sym} 580 -170 0 1 {name=l1 sig_type=std_logic lab=M2D}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=RG2
w=0.5e-6
l=74.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 560 -80 0 0 {name=M2[1:34]
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -200 -520 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 -260 0 1 {name=p5 lab=VCASC}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=VBCS}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=G2}
C {iopin.sym} 860 -350 0 0 {name=p1 lab=Y}
C {iopin.sym} 860 -80 0 0 {name=p7 lab=VSS}
C {iopin.sym} 580 40 1 0 {name=p3 lab=S2}
