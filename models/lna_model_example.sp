LNA Verilog-A model, S-parameters from 3.1 to 8.0 GHz in the high-gain range

* Run from the repository's root after make model and make views:
*   ngspice -b models/lna_model_example.sp
* Each include holds one range at one corner. It sets lna_c_block and
* lna_c_pad, the DC block and the pad capacitance that the model expects
* between the port and its rfin, and names the model lna_hg or lna_lg.
.include build/views/lna_model_hg_tt.inc

* port 1, pad and DC block
vport1 pad 0 dc 0 ac 1 portnum 1 z0 50
cpad pad 0 {lna_c_pad}
cblock pad rfin {lna_c_block}

nlna rfin rfout 0 lna_hg

* port 2 with its routing capacitance
cpout rfout 0 30f
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
pre_osdi build/lna.osdi
sp lin 50 3.1e9 8.0e9
let Rbase = 50
wrs2p build/lna_model_example.s2p
.endc
.end
