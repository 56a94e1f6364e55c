* LNA S-parameters from 0.1 to 15 GHz, 50 ohm ports
.include fixture.spice

vsup vbench 0 {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin 299 0.1g 15g
set wr_singlescale
set wr_vecnames
wrdata sparam.dat s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
