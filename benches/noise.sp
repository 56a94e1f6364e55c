* LNA noise from 2.4 to 5.2 GHz with noiseless port resistors
.include fixture.spice

vsup vbench 0 {vdd}
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
rl rfout 0 50 noisy=0

.control
set num_threads=1
noise v(rfout) vs lin 29 2.4g 5.2g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
