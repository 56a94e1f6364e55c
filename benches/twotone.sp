* LNA two tones of -40 dBm at 2.4 and 5.2 GHz
.include fixture.spice

* 6.32 mV open-circuit peak is -40 dBm available from 50 ohm
.param tone=6.325m

vsup vbench 0 {vdd}
vtone1 src mid dc 0 sin(0 {tone} 2.4g)
vtone2 mid 0 dc 0 sin(0 {tone} 5.2g)
rs src rfin 50
rl rfout 0 50

.control
set num_threads=1
* 5 ns settle, then three whole 2.5 ns periods of both tones. A 4 ps step gives 48 points
* a period at 5.2 GHz and moves the tone gains by under 0.01 dB from a 2 ps step.
tran 4p 12.5n 0 4p
linearize v(src) v(rfout)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat v(src) v(rfout)
.endc
.end
