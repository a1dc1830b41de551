Shunt resistor noise behind a bond wire and pad, 50 ohm in high gain and 100 ohm in low gain
.param gain_level=1
vsrc src 0 dc 0 ac 1
rsrc src board 50 noisy=0
lbond board in 0
cpad in 0 0
rdut in 0 {100 - 50*gain_level}
.temp 16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(in) vsrc lin 50 3.1e9 8.0e9
setplot previous
wrdata noise.txt inoise_spectrum
alter cpad = 50f
alter lbond = 0.5n
noise v(in) vsrc lin 50 3.1e9 8.0e9
setplot previous
wrdata noise_hg_bond0p5.txt inoise_spectrum
alter lbond = 1n
noise v(in) vsrc lin 50 3.1e9 8.0e9
setplot previous
wrdata noise_hg_bond1.txt inoise_spectrum
alterparam gain_level=0
reset
noise v(in) vsrc lin 50 3.1e9 8.0e9
setplot previous
wrdata noise_lg.txt inoise_spectrum
alter cpad = 50f
alter lbond = 0.5n
noise v(in) vsrc lin 50 3.1e9 8.0e9
setplot previous
wrdata noise_lg_bond0p5.txt inoise_spectrum
alter lbond = 1n
noise v(in) vsrc lin 50 3.1e9 8.0e9
setplot previous
wrdata noise_lg_bond1.txt inoise_spectrum
.endc
.end
