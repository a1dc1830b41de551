v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain-step shunt on X, closed for low gain (GAIN=0)} -160 -500 0 0 0.4 0.4 {}
T {bottom plate on X, so only the switch's
off capacitance is seen through R_shunt} 260 -440 0 0 0.25 0.25 {}
T {about 330 ohm} -80 -190 0 0 0.25 0.25 {}
T {2 pF DC block} -110 -325 0 0 0.25 0.25 {}
T {16 x 2u,
15 to 24 ohm on} 160 -70 0 0 0.25 0.25 {}
T {about 50 kohm} -220 50 0 0 0.25 0.25 {}
T {about 20 kohm} 380 30 0 0 0.25 0.25 {}
T {0.5 pF} 300 95 0 0 0.25 0.25 {}
T {gain_low is high in low gain} 400 -300 0 0 0.25 0.25 {}
N -160 -400 100 -400 {lab=X}
N 100 -400 100 -330 {lab=X}
N 100 -270 100 -240 {lab=plate}
N 100 -240 100 -210 {lab=plate}
N 100 -150 100 -90 {lab=tail}
N 100 -90 100 -30 {lab=tail}
N 100 -90 40 -90 {lab=tail}
N 40 -90 -20 -90 {lab=tail}
N -20 -90 -20 -30 {lab=tail}
N 140 0 230 0 {lab=switch_gate}
N 230 0 240 0 {lab=switch_gate}
N 240 0 360 0 {lab=switch_gate}
N 240 0 240 30 {lab=switch_gate}
N 360 -60 360 -135 {lab=gain_low}
N 360 -135 440 -135 {lab=gain_low}
N 440 -135 540 -135 {lab=gain_low}
N 540 -150 540 -135 {lab=gain_low}
N 540 -135 540 -120 {lab=gain_low}
N 580 -180 600 -180 {lab=GAIN}
N 600 -180 600 -135 {lab=GAIN}
N 600 -135 600 -90 {lab=GAIN}
N 600 -90 580 -90 {lab=GAIN}
N 600 -135 680 -135 {lab=GAIN}
N 540 -210 540 -240 {lab=VDD}
N 500 -240 540 -240 {lab=VDD}
N 540 -240 680 -240 {lab=VDD}
N 540 -180 500 -180 {lab=VDD}
N 500 -180 500 -240 {lab=VDD}
N 540 -60 540 -30 {lab=VSS}
N 540 -90 500 -90 {lab=VSS}
N 500 -90 500 -30 {lab=VSS}
N 500 -30 540 -30 {lab=VSS}
N 100 0 60 0 {lab=VSS}
N 60 0 60 120 {lab=VSS}
N 100 30 100 120 {lab=VSS}
N -20 30 -20 120 {lab=VSS}
N 240 90 240 120 {lab=VSS}
N -160 120 -20 120 {lab=VSS}
N -20 120 60 120 {lab=VSS}
N 60 120 100 120 {lab=VSS}
N 100 120 240 120 {lab=VSS}
C {iopin.sym} -160 -400 0 1 {name=p1 lab=X}
C {ipin.sym} 680 -135 0 1 {name=p2 lab=GAIN}
C {iopin.sym} 680 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -160 120 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 100 -240 0 0 {name=l1 sig_type=std_logic lab=plate}
C {lab_wire.sym} 40 -90 0 0 {name=l2 sig_type=std_logic lab=tail}
C {lab_wire.sym} 230 0 0 0 {name=l3 sig_type=std_logic lab=switch_gate}
C {lab_wire.sym} 440 -135 0 0 {name=l4 sig_type=std_logic lab=gain_low}
C {sg13g2_pr/rppd.sym} 100 -180 0 0 {name=R_shunt
w=2.5e-6
l=3.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 100 -300 2 1 {name=C_block
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 1 {name=M_switch
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} -20 0 0 1 {name=R_keep
w=0.5e-6
l=16e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 360 -30 0 0 {name=R_gate
w=0.5e-6
l=6.7e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 240 60 0 0 {name=C_gate
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -180 0 1 {name=MP_gain
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -90 0 1 {name=MN_gain
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
