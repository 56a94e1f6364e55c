* LNA fixture: package, reference sink, trim pins and the amplifier
.include ../cells/ind_q10.spice
.include ../cells/lna_dualband.spice

.param code_lo=4 code_hi=4 gain=1 lsupply=1n lground=0.2n ireference=100u rtrim=1m

* package, one bond wire from the bench supply to the VDD pad
lbond vbench bond {lsupply}
rbond bond vdd 0.2

* Down-bonds of the IP's two grounds, each its own. Both ports, the supply and Ls return to the
* board's ground (0) apart from them.
ldownbond vss downbond {lground}
rdownbond downbond 0 0.05
ldownbondstage vss_stage downbond_stage {lground}
rdownbondstage downbond_stage 0 0.05

xdut rfin rfout iref tlo0 tlo1 tlo2 thi0 thi1 thi2 gain_pin vdd vss vss_stage 0 lna_dualband

* reference sink, 1 Mohm output resistance
iref iref 0 {ireference}
rref iref 0 1meg

* Trim pins, straight from ideal levels. rtrim stands for the driver's output resistance, 1 mohm
* here; the trim bench also runs code 4 with 1 Mohm to show that the banks' tuning ignores it.
vtlo0 tlo0_drive 0 {vdd*(code_lo-2*floor(code_lo/2))}
vtlo1 tlo1_drive 0 {vdd*(floor(code_lo/2)-2*floor(code_lo/4))}
vtlo2 tlo2_drive 0 {vdd*floor(code_lo/4)}
vthi0 thi0_drive 0 {vdd*(code_hi-2*floor(code_hi/2))}
vthi1 thi1_drive 0 {vdd*(floor(code_hi/2)-2*floor(code_hi/4))}
vthi2 thi2_drive 0 {vdd*floor(code_hi/4)}
rtlo0 tlo0_drive tlo0 {rtrim}
rtlo1 tlo1_drive tlo1 {rtrim}
rtlo2 tlo2_drive tlo2 {rtrim}
rthi0 thi0_drive thi0 {rtrim}
rthi1 thi1_drive thi1 {rtrim}
rthi2 thi2_drive thi2 {rtrim}

* Gain-step pin, high for high gain, through the same driver resistance. A transient can toggle
* it once to the other mode, on a ramp of gain_ramp from gain_toggle; the default toggle at 1 s
* lies past every run.
.param gain_toggle=1 gain_ramp=1n
vgain gain_drive 0 dc {vdd*gain} pwl(0 {vdd*gain} {gain_toggle} {vdd*gain} {gain_toggle+gain_ramp} {vdd*(1-gain)})
rgain gain_drive gain_pin {rtrim}
