* LNA one-tone transient from a 50 ohm source, every node voltage kept for the device ratings
.include fixture.spice

* open-circuit peak amplitude, 63.25 mV being -20 dBm available from 50 ohm
.param freq=2.4g amp=63.25m
.param step=6.25p tstop=10n reltol=1e-4
.csparam step={step}
.csparam tstop={tstop}
.csparam reltol={reltol}

vsup vbench 0 {vdd}
vtone src 0 dc 0 sin(0 {amp} {freq})
rs src rfin 50
rl rfout 0 50

.control
set num_threads=1
option reltol=$&reltol
tran $&step $&tstop 0 $&step
linearize
write ratings.raw
.endc
.end
