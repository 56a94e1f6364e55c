* Output tanks of both bands, impedance at D against frequency for one code pair
.include ../cells/ind_q10.spice
.include ../cells/lna_bank_lo.spice
.include ../cells/lna_bank_hi.spice
.param code_lo=4 code_hi=4 gain=1
.param lo0={code_lo-2*floor(code_lo/2)} lo1={floor(code_lo/2)-2*floor(code_lo/4)} lo2={floor(code_lo/4)}
.param hi0={code_hi-2*floor(code_hi/2)} hi1={floor(code_hi/2)-2*floor(code_hi/4)} hi2={floor(code_hi/4)}
.param l1=0.85n l2=1.1n
.param cdrain=180f cwirex=50f cwired=30f

* supply and trim levels
vsupply vdd 0 {vdd}
vtl0 tl0 0 {vdd*lo0}
vtl1 tl1 0 {vdd*lo1}
vtl2 tl2 0 {vdd*lo2}
vth0 th0 0 {vdd*hi0}
vth1 th1 0 {vdd*hi1}
vth2 th2 0 {vdd*hi2}
vgain gain 0 {vdd*gain}

* tanks
xl1 vdd x ind_q10 l={l1}
xbanklo vdd x tl0 tl1 tl2 gain vdd 0 lna_bank_lo
xl2 x d ind_q10 l={l2}
xbankhi x d th0 th1 th2 gain vdd 0 lna_bank_hi

* stage and buffer load at D, wire estimates of the top level at X and D
cdrain d 0 {cdrain}
cwired d 0 {cwired}
cwirex x 0 {cwirex}

* unit AC current into D, so v(d) reads as the impedance in ohms
idrive 0 d dc 0 ac 1

.control
set num_threads=1
op
ac lin 2201 1.5e9 7e9
let z = mag(v(d))
let slope = deriv(z)
meas ac f_2g4_hz when slope=0 fall=1 from=1.8e9 to=3.4e9
meas ac f_5g2_hz when slope=0 fall=1 from=3.8e9 to=6.8e9
meas ac z_2g4_ohm find z at=f_2g4_hz
meas ac z_5g2_ohm find z at=f_5g2_hz
meas ac r_2g4_ohm find vr(d) at=f_2g4_hz
meas ac r_5g2_ohm find vr(d) at=f_5g2_hz
.endc
.end
