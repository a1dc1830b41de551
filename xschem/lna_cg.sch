v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-gate input stage} 0 -260 0 0 0.5 0.5 {}
T {two halves side by side, 2 um fingers:
short fingers keep the gate resistance
of the RF form low} 260 -150 0 0 0.25 0.25 {}
T {gm + gmb near 40 mS at 5.1 mA sets
1/gm under 50 ohm; the interstage
loading term completes the match} 260 -60 0 0 0.25 0.25 {}
T {wire load, drain to Ld1 pad} 260 60 0 0 0.25 0.25 {}
C {iopin.sym} 40 -200 0 0 {name=p1 lab=X}
C {ipin.sym} 40 -170 0 0 {name=p2 lab=VBCG}
C {iopin.sym} 40 -140 0 0 {name=p3 lab=RFIN}
C {iopin.sym} 40 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 -60 0 0 {name=M1A
l=0.13u
w=42u
ng=21
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -90 0 1 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} 80 -60 0 0 {name=l2 sig_type=std_logic lab=VBCG}
C {lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 120 -60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 -60 0 0 {name=M1B
l=0.13u
w=42u
ng=21
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -90 0 1 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 -60 0 0 {name=l6 sig_type=std_logic lab=VBCG}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 220 -60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {capa.sym} 200 80 0 0 {name=CWX
m=1
value=15f
footprint=1206
device="wire load"}
C {lab_pin.sym} 200 50 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 200 110 0 0 {name=l10 sig_type=std_logic lab=VSS}
