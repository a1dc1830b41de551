v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower output stage} 60 -520 0 0 0.5 0.5 {}
T {M3 is written finger by finger,
as it is drawn and extracted} 60 -470 0 0 0.25 0.25 {}
T {M3, 44 x 2u / 0.13u: the gate rides at
VDD through Ld2, and the low vgs of the
wide device lifts OUT} 220 -345 0 0 0.25 0.25 {}
T {M4, 144u in 72 fingers, l 0.2u: the low
current density keeps its vdsat down,
so it stays saturated at 1.08 V} 220 -60 0 0 0.25 0.25 {}
N 60 -400 580 -400 {lab=VDD}
N 580 -400 580 -290 {lab=VDD}
N 60 -260 540 -260 {lab=Y}
N 580 -260 640 -260 {lab=VSS}
N 580 -230 580 -170 {lab=OUT}
N 580 -170 580 -110 {lab=OUT}
N 580 -170 860 -170 {lab=OUT}
N 60 -80 540 -80 {lab=VBSF}
N 580 -80 720 -80 {lab=VSS}
N 580 -50 580 0 {lab=VSS}
N 580 0 720 0 {lab=VSS}
N 720 -80 720 0 {lab=VSS}
N 720 0 860 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 560 -260 0 0 {name=M3[1:44]
l=0.13u
w=2u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -260 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -80 0 0 {name=M4
l=0.2u
w=144u
ng=72
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} 60 -400 0 1 {name=p4 lab=VDD}
C {ipin.sym} 60 -260 0 0 {name=p1 lab=Y}
C {ipin.sym} 60 -80 0 0 {name=p3 lab=VBSF}
C {opin.sym} 860 -170 0 0 {name=p2 lab=OUT}
C {iopin.sym} 860 0 0 0 {name=p5 lab=VSS}
