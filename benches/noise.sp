* LNA noise from 2.4 to 5.2 GHz with noiseless port resistors
.include fixture.spice

vsup vbench 0 {vdd}
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
rl rfout 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rfout) vs lin 29 2.4g 5.2g
setplot noise1
wrdata noise.dat inoise_spectrum

* WLAN bands, edges included, on 4.9 and 5 MHz grids; each noise run adds a spectrum and a total plot
noise v(rfout) vs lin 18 2.4g 2.4835g
setplot noise3
wrdata noise_2g4.dat inoise_spectrum
noise v(rfout) vs lin 41 5.15g 5.35g
setplot noise5
wrdata noise_5g2.dat inoise_spectrum
.endc
.end
