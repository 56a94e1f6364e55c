* 2.4 GHz tank capacitor bank, fixed MIM and 3-bit binary switched MIM
.subckt lna_bank_lo P N T0 T1 T2 VDD VSS

* fixed capacitance
xcfix N P cap_cmim w=45.65u l=45.65u  $ puts code 4 on 2.4 GHz with L1 = 0.85 nH, the simulated stage and buffer load at D and the wire estimates

* Bit 0 units are 0.1 um wider than the others because every bit carries the same rppd and
* inverter parasitics, which take a larger share of the smallest step.

* bit 0
xc0a N s0 cap_cmim w=13.9u l=13.9u  $ one unit, about 5 % of the tank capacitance
xsw0 s0 T0 VSS VSS sg13_lv_nmos w=60u l=0.13u ng=10 ad=11.4p as=13.2p pd=63.8u ps=76.4u  $ 11 ohm on, branch Q near 20 at 2.4 GHz
xr0 s0 tb0 VSS rppd w=0.5u l=96u b=0  $ 49 kohm, far above the switch node reactance, so it adds little loss
xpi0 tb0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ small inverter, it only biases the rppd
xni0 tb0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small inverter, it only biases the rppd

* bit 1
xc1a N s1 cap_cmim w=13.8u l=13.8u  $ two units
xc1b N s1 cap_cmim w=13.8u l=13.8u  $ two units
xsw1 s1 T1 VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20 ad=22.8p as=24.6p pd=127.6u ps=140.2u  $ twice bit 0, same branch Q
xr1 s1 tb1 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xpi1 tb1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as bit 0
xni1 tb1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as bit 0

* bit 2
xc2a N s2 cap_cmim w=13.8u l=13.8u  $ four units
xc2b N s2 cap_cmim w=13.8u l=13.8u  $ four units
xc2c N s2 cap_cmim w=13.8u l=13.8u  $ four units
xc2d N s2 cap_cmim w=13.8u l=13.8u  $ four units
xsw2 s2 T2 VSS VSS sg13_lv_nmos w=240u l=0.13u ng=40 ad=45.6p as=47.4p pd=255.2u ps=267.8u  $ four times bit 0, same branch Q
xr2 s2 tb2 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xpi2 tb2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as bit 0
xni2 tb2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as bit 0

.ends lna_bank_lo
