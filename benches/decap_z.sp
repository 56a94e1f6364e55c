* lna_decap supply impedance through the package

.include ../cells/lna_decap.spice

* Package
* The bench supply is an AC ground, so the test current sees the bond wire and the decap in parallel.
vsup vbench 0 {vdd}
lbond vbench bond 1n
rbond bond vdd 0.2

* Test current of 1 A, so v(vdd) reads in ohms
itest 0 vdd dc 0 ac 1

xdut vdd 0 lna_decap

.control
set num_threads=1
ac dec 400 0.1g 10g
let z = mag(v(vdd))
meas ac z_peak_ohm max z
meas ac f_peak_hz max_at z
meas ac z_2g4_ohm find z at=2.4g
meas ac z_5g2_ohm find z at=5.2g
.endc

.end
