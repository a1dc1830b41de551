6 dB pi attenuator noise
vsrc src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in 0 150
r2 in out 37.5
r3 out 0 150
rl out 0 50 noisy=0
.temp 16.85
.noise v(out) vsrc lin 50 3.1e9 8.0e9
.control
set num_threads=1
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
