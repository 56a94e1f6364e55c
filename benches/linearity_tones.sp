* LNA transient with two tones from a 50 ohm source, for intermodulation, compression and blocking
.include fixture.spice

* open-circuit peak amplitudes, 6.325 mV being -40 dBm available from 50 ohm
.param freq1=2.4g amp1=6.325m freq2=2.45g amp2=6.325m
.param step=4p tstop=45n reltol=1e-4
.csparam step={step}
.csparam tstop={tstop}
.csparam reltol={reltol}

vsup vbench 0 {vdd}
vtone1 src mid dc 0 sin(0 {amp1} {freq1})
vtone2 mid 0 dc 0 sin(0 {amp2} {freq2})
rs src rfin 50
rl rfout 0 50

.control
set num_threads=1
option reltol=$&reltol
tran $&step $&tstop 0 $&step
linearize v(src) v(rfout) v(xdut.d_core)
set wr_singlescale
set wr_vecnames
* D_CORE is M2's drain and the follower's gate, for the stage's own compression
wrdata tones.dat v(src) v(rfout) v(xdut.d_core)
.endc
.end
