* LNA S21 from 1.6 to 7.5 GHz for the trim procedure
.include fixture.spice

vsup vbench 0 {vdd}
vs src 0 dc 0 ac 1
rs src rfin 50
rl rfout 0 50

.control
set num_threads=1
ac lin 591 1.6g 7.5g
let s21 = 2*v(rfout)
set wr_singlescale
set wr_vecnames
wrdata response.dat s21
.endc
.end
