v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-gate input stage} 60 -340 0 0 0.5 0.5 {}
T {drawn as two mirrored halves of
26 fingers, each finger written
as one RF device as extracted} 60 -290 0 0 0.25 0.25 {}
T {M1A, 26 x 2u} 120 30 0 0 0.25 0.25 {}
T {M1B, 26 x 2u} 740 30 0 0 0.25 0.25 {}
T {gm + gmb near 40 mS at 4.3 mA,
1/gm under 50 ohm} 560 -290 0 0 0.25 0.25 {}
T {G1 and GD are joined outside the cell,
where the strap between them is modelled} 1000 -250 0 0 0.25 0.25 {}
T {R_damp, 4 ohm rsil: damps the gate loop,
costs about 0.2 dB NF} 1010 -105 0 0 0.25 0.25 {}
T {C_bypass, 5 pF: holds the gate
at AC ground from 3.1 GHz} 1010 30 0 0 0.25 0.25 {}
N 320 -30 320 -80 {lab=X}
N 320 -80 480 -80 {lab=X}
N 480 -80 640 -80 {lab=X}
N 640 -80 640 -30 {lab=X}
N 480 -80 480 -240 {lab=X}
N 320 30 320 80 {lab=S1}
N 320 80 480 80 {lab=S1}
N 480 80 640 80 {lab=S1}
N 640 80 640 30 {lab=S1}
N 480 80 480 200 {lab=S1}
N 280 0 240 0 {lab=G1}
N 240 0 240 -160 {lab=G1}
N 240 -160 720 -160 {lab=G1}
N 720 -160 720 0 {lab=G1}
N 720 0 680 0 {lab=G1}
N 720 -160 1300 -160 {lab=G1}
N 1300 -130 880 -130 {lab=GD}
N 880 -130 880 -100 {lab=GD}
N 880 -40 880 0 {lab=VBCG}
N 880 0 880 20 {lab=VBCG}
N 880 0 1300 0 {lab=VBCG}
N 880 80 880 160 {lab=VSS}
N 880 160 1300 160 {lab=VSS}
N 320 0 480 0 {lab=VSS}
N 480 0 640 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 0 0 0 {name=M1A[1:26]
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 660 0 0 1 {name=M1B[1:26]
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rsil.sym} 880 -70 0 0 {name=R_damp
w=4e-6
l=1e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 880 50 0 0 {name=C_bypass
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 480 0 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {iopin.sym} 480 -240 3 0 {name=p1 lab=X}
C {iopin.sym} 1300 -160 0 0 {name=p2 lab=G1}
C {iopin.sym} 1300 -130 0 0 {name=p3 lab=GD}
C {ipin.sym} 1300 0 0 1 {name=p4 lab=VBCG}
C {iopin.sym} 480 200 1 0 {name=p5 lab=S1}
C {iopin.sym} 1300 160 0 0 {name=p6 lab=VSS}
