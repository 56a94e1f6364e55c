* LNA S-parameters from 0.1 to 15 GHz, 50 ohm ports
.include fixture.spice

vsup vbench 0 {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 299 0.1g 15g
wrdata sparam.dat s_1_1 s_1_2 s_2_1 s_2_2

* WLAN bands, edges included, on 4.9 and 5 MHz grids
sp lin 18 2.4g 2.4835g
wrdata sparam_2g4.dat s_1_1 s_2_1
sp lin 41 5.15g 5.35g
wrdata sparam_5g2.dat s_1_1 s_2_1
.endc
.end
