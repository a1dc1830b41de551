v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower output stage} 0 -300 0 0 0.5 0.5 {}
T {44 um at 3.2 mA: about 20 mS into 50 ohm,
the gate rides at VDD through Ld2} 260 -200 0 0 0.25 0.25 {}
T {L of 0.2 um trades sink noise against
headroom: the output sits near 0.36 V at tt
and 0.21 V at 1.08 V, -20 C, where M4
leaves saturation} 260 -80 0 0 0.25 0.25 {}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=Y}
C {opin.sym} 40 -280 0 0 {name=p2 lab=OUT}
C {ipin.sym} 40 -260 0 0 {name=p3 lab=VBSF}
C {iopin.sym} 40 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -220 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 -180 0 0 {name=M3
l=0.13u
w=44u
ng=22
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -210 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -180 0 0 {name=l2 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 -150 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 -180 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=M4
l=0.2u
w=48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -90 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 -60 0 0 {name=l6 sig_type=std_logic lab=VBSF}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {capa.sym} 400 -80 0 0 {name=CWO
m=1
value=10f
footprint=1206
device="wire load"}
C {lab_pin.sym} 400 -110 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 -50 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {wire load, source to the output capacitor} 380 -10 0 0 0.25 0.25 {}
