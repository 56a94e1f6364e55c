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
* 7.5 ns settle, then four whole 2.5 ns periods of both tones
tran 2p 17.5n 0 2p
linearize v(src) v(rfout)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat v(src) v(rfout)
.endc
.end
