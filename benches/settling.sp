* LNA tone gains after the GAIN pin toggles, two -40 dBm tones from a 50 ohm source
.include fixture.spice

* 6.325 mV open-circuit peak is -40 dBm available from 50 ohm
.param freq1=2.4g amp1=6.325m freq2=5.2g amp2=6.325m
.param step=10p tstop=100.5n
.csparam step={step}
.csparam tstop={tstop}

vsup vbench 0 {vdd}
vtone1 src mid dc 0 sin(0 {amp1} {freq1})
vtone2 mid 0 dc 0 sin(0 {amp2} {freq2})
rs src rfin 50
rl rfout 0 50

.control
set num_threads=1
save v(src) v(rfout)
tran $&step $&tstop 0 $&step
linearize v(src) v(rfout)
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(src) v(rfout)
.endc
.end
