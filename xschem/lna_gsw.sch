v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain step shunt on X, closed for low gain (GAIN=0)} -420 -150 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=X}
C {ipin.sym} -400 40 0 0 {name=p2 lab=GAIN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R_shunt w=2e-6 l=1.46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -30 0 -50 {lab=X}
C {lab_pin.sym} 0 -50 0 0 {name=l_R_shunt_P lab=X}
N 0 30 0 50 {lab=shunt}
C {lab_pin.sym} 0 50 0 0 {name=l_R_shunt_M lab=shunt}
T {Shunt, 224 ohm at tt, 251 ohm with the switch.
Change l alone to move the gain step
(about 130 ohm per um).} 100 -30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C_block model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 0 220 0 200 {lab=shunt}
C {lab_pin.sym} 0 200 0 0 {name=l_C_block_PLUS lab=shunt}
N 0 280 0 300 {lab=tail}
C {lab_pin.sym} 0 300 0 0 {name=l_C_block_MINUS lab=tail}
T {2 pF DC block, 26 ohm at 3.1 GHz and 13 ohm at 6 GHz.
X sits at VDD, so the shunt must carry no DC.} 100 220 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M_switch l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 470 20 450 {lab=tail}
C {lab_pin.sym} 20 450 0 0 {name=l_M_switch_D lab=tail}
N -20 500 -40 500 {lab=gain_low}
C {lab_pin.sym} -40 500 0 0 {name=l_M_switch_G lab=gain_low}
N 20 530 20 550 {lab=VSS}
C {lab_pin.sym} 20 550 0 0 {name=l_M_switch_S lab=VSS}
N 20 500 50 500 {lab=VSS}
C {lab_pin.sym} 50 500 0 1 {name=l_M_switch_B lab=VSS}
T {Switch at the ground end, so its off capacitance is seen
through the shunt (17 fF at X). 12 fingers of 2 um give
27 ohm on at tt, 11 % of the shunt, 22 to 38 ohm over corners.} 140 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 500 500 0 0 {name=R_keep w=0.5e-6 l=16e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 500 470 500 450 {lab=tail}
C {lab_pin.sym} 500 450 0 0 {name=l_R_keep_P lab=tail}
N 500 530 500 550 {lab=VSS}
C {lab_pin.sym} 500 550 0 0 {name=l_R_keep_M lab=VSS}
T {About 50 kohm, holds the tail at VSS while the
switch is off. Short, so it adds little capacitance.} 600 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=MP_gain l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 820 20 800 {lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l_MP_gain_S lab=VDD}
N -20 850 -40 850 {lab=GAIN}
C {lab_pin.sym} -40 850 0 0 {name=l_MP_gain_G lab=GAIN}
N 20 880 20 900 {lab=gain_low}
C {lab_pin.sym} 20 900 0 0 {name=l_MP_gain_D lab=gain_low}
N 20 850 50 850 {lab=VDD}
C {lab_pin.sym} 50 850 0 1 {name=l_MP_gain_B lab=VDD}
T {Gain inverter, minimum size} 140 820 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN_gain l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 970 20 950 {lab=gain_low}
C {lab_pin.sym} 20 950 0 0 {name=l_MN_gain_D lab=gain_low}
N -20 1000 -40 1000 {lab=GAIN}
C {lab_pin.sym} -40 1000 0 0 {name=l_MN_gain_G lab=GAIN}
N 20 1030 20 1050 {lab=VSS}
C {lab_pin.sym} 20 1050 0 0 {name=l_MN_gain_S lab=VSS}
N 20 1000 50 1000 {lab=VSS}
C {lab_pin.sym} 50 1000 0 1 {name=l_MN_gain_B lab=VSS}
T {gain_low is high in low gain} 140 970 0 0 0.2 0.2 {layer=8}
C {capa.sym} 500 0 0 0 {name=C_wire_shunt m=1 value=2f}
N 500 -30 500 -50 {lab=shunt}
C {lab_pin.sym} 500 -50 0 0 {name=l_C_wire_shunt_P lab=shunt}
N 500 30 500 50 {lab=VSS}
C {lab_pin.sym} 500 50 0 0 {name=l_C_wire_shunt_M lab=VSS}
T {Wire load estimate} 600 -30 0 0 0.2 0.2 {layer=8}
C {capa.sym} 500 250 0 0 {name=C_wire_tail m=1 value=2f}
N 500 220 500 200 {lab=tail}
C {lab_pin.sym} 500 200 0 0 {name=l_C_wire_tail_P lab=tail}
N 500 280 500 300 {lab=VSS}
C {lab_pin.sym} 500 300 0 0 {name=l_C_wire_tail_M lab=VSS}
T {Wire load estimate} 600 220 0 0 0.2 0.2 {layer=8}
