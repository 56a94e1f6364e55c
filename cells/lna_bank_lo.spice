* 2.4 GHz tank capacitor bank, fixed MIM and 3-bit binary switched MIM, floating
.subckt lna_bank_lo P N T0 T1 T2 GAIN VDD VSS

* fixed capacitance
xcfix N P cap_cmim w=42.7u l=42.7u  $ puts code 4 on 2.4 GHz with L1 = 0.85 nH on the extracted blocks and the wire estimates

* Each switched unit is two MIMs in series with the switch between them, so the tank's
* circulating current never leaves the tank through the supply. Bit 0 units are a little
* wider than the others because every bit carries the same rppd and inverter parasitics.
* Top plates face P and N, which run on TopMetal2 right above them, and the bottom plates
* face the switch, so the Metal5 plate capacitance to substrate stays off the tank nodes.

* bit 0
xc0n N a0 cap_cmim w=19.7u l=19.7u  $ two units in series give the step, about 5 % of the tank capacitance
xc0p P b0 cap_cmim w=19.7u l=19.7u  $ two units in series give the step, about 5 % of the tank capacitance
xsw0 a0 g0 b0 VSS sg13_lv_nmos w=60u l=0.13u ng=10 ad=11.4p as=13.2p pd=63.8u ps=76.4u  $ 11 ohm on, branch Q near 20 at 2.4 GHz
xrg0 g0 T0 VSS rppd w=0.5u l=96u b=0  $ 49 kohm, far above the gate reactance, so the gate floats at RF whatever drives the pin; bit 2 settles in 0.4 us
xra0 a0 tb0 VSS rppd w=0.5u l=96u b=0  $ 49 kohm, far above the switch node reactance, so it adds little loss
xrb0 b0 tb0 VSS rppd w=0.5u l=96u b=0  $ 49 kohm, as on the other terminal
xpi0 tb0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ small inverter, it only biases the rppd
xni0 tb0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small inverter, it only biases the rppd

* bit 1
xc1n N a1 cap_cmim w=19.6u l=19.6u  $ two units on each side
xc1o N a1 cap_cmim w=19.6u l=19.6u  $ two units on each side
xc1p P b1 cap_cmim w=19.6u l=19.6u  $ two units on each side
xc1q P b1 cap_cmim w=19.6u l=19.6u  $ two units on each side
xsw1 a1 g1 b1 VSS sg13_lv_nmos w=120u l=0.13u ng=20 ad=22.8p as=24.6p pd=127.6u ps=140.2u  $ twice bit 0, same branch Q
xrg1 g1 T1 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xra1 a1 tb1 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xrb1 b1 tb1 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xpi1 tb1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as bit 0
xni1 tb1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as bit 0

* bit 2
xc2n N a2 cap_cmim w=19.6u l=19.6u  $ four units on each side
xc2o N a2 cap_cmim w=19.6u l=19.6u  $ four units on each side
xc2r N a2 cap_cmim w=19.6u l=19.6u  $ four units on each side
xc2s N a2 cap_cmim w=19.6u l=19.6u  $ four units on each side
xc2p P b2 cap_cmim w=19.6u l=19.6u  $ four units on each side
xc2q P b2 cap_cmim w=19.6u l=19.6u  $ four units on each side
xc2t P b2 cap_cmim w=19.6u l=19.6u  $ four units on each side
xc2u P b2 cap_cmim w=19.6u l=19.6u  $ four units on each side
xsw2 a2 g2 b2 VSS sg13_lv_nmos w=240u l=0.13u ng=40 ad=45.6p as=47.4p pd=255.2u ps=267.8u  $ four times bit 0, same branch Q
xrg2 g2 T2 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xra2 a2 tb2 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xrb2 b2 tb2 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xpi2 tb2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as bit 0
xni2 tb2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as bit 0

* gain step
* The shunt is on with GAIN low. Its PMOS sits at P, so its channel and junction capacitance
* hang behind the rppd when it is off, where they cost about w^2 C^2 R of tank loss.
xrsh N sh VSS rppd w=24u l=0.6u b=0  $ 9 ohm, with the switch 17 ohm across the loaded tank
xpsh sh gsh P VDD sg13_lv_pmos w=270u l=0.13u ng=54 ad=51.3p as=52.8p pd=290.5u ps=301.1u  $ about 8 ohm on at tt
xrgsh gsh GAIN VSS rppd w=0.5u l=96u b=0  $ 49 kohm, the gate floats at RF and settles in under 10 ns

.ends lna_bank_lo
