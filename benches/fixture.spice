* LNA fixture: reference sink, trim pins and the amplifier
.include ../cells/ind_q10.spice
.include ../cells/lna_dualband.spice

.param code_lo=4 code_hi=4 lsupply=1n ireference=100u

* package, one bond wire from the bench supply to the VDD pad
lbond vbench bond {lsupply}
rbond bond vdd 0.2

xdut rfin rfout iref tlo0 tlo1 tlo2 thi0 thi1 thi2 vdd 0 lna_dualband

* reference sink, 1 Mohm output resistance
iref iref 0 {ireference}
rref iref 0 1meg

* trim pins from vdd levels through 1 kohm
vtlo0 tlo0_drive 0 {vdd*(code_lo-2*floor(code_lo/2))}
vtlo1 tlo1_drive 0 {vdd*(floor(code_lo/2)-2*floor(code_lo/4))}
vtlo2 tlo2_drive 0 {vdd*floor(code_lo/4)}
vthi0 thi0_drive 0 {vdd*(code_hi-2*floor(code_hi/2))}
vthi1 thi1_drive 0 {vdd*(floor(code_hi/2)-2*floor(code_hi/4))}
vthi2 thi2_drive 0 {vdd*floor(code_hi/4)}
rtlo0 tlo0_drive tlo0 1k
rtlo1 tlo1_drive tlo1 1k
rtlo2 tlo2_drive tlo2 1k
rthi0 thi0_drive thi0 1k
rthi1 thi1_drive thi1 1k
rthi2 thi2_drive thi2 1k
