* 5.2 GHz tank capacitor bank, fixed MIM and 3-bit binary switched MIM, floating
.subckt lna_bank_hi P N T0 T1 T2 GAIN VDD VSS

* fixed capacitance
xcfix P N cap_cmim w=11.75u l=11.75u  $ puts code 4 on 5.2 GHz with L2 = 1.1 nH on the extracted blocks and the wire estimates

* Units of bits 0 and 1 are drawn a little wider than those of bit 2 because every bit carries
* the same two rppd and the inverter, whose parasitics take a larger share of the smaller steps.
* Top plates face P and N, which run on TopMetal2 right above them, and the bottom plates
* face the switch, so the Metal5 plate capacitance to substrate stays off the tank nodes.

* bit 0
xc0p P a0 cap_cmim w=8u l=8u  $ two units in series give the step, about 5 % of the tank capacitance
xc0n N b0 cap_cmim w=8u l=8u  $ two units in series give the step, about 5 % of the tank capacitance
xsw0 a0 g0 b0 VSS sg13_lv_nmos w=36u l=0.13u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u  $ 18 ohm on, branch Q near 35 at 5.2 GHz
xrg0 g0 T0 VSS rppd w=0.5u l=96u b=0  $ 49 kohm, far above the gate reactance, so the gate floats at RF whatever drives the pin; bit 2 settles in 0.12 us
xra0 a0 tb0 VSS rppd w=0.5u l=96u b=0  $ 49 kohm, far above the switch node reactance, so it adds little loss
xrb0 b0 tb0 VSS rppd w=0.5u l=96u b=0  $ 49 kohm, as on the other terminal
xpi0 tb0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ small inverter, it only biases the rppd
xni0 tb0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small inverter, it only biases the rppd

* bit 1
xc1p P a1 cap_cmim w=7.9u l=7.9u  $ two units on each side
xc1q P a1 cap_cmim w=7.9u l=7.9u  $ two units on each side
xc1n N b1 cap_cmim w=7.9u l=7.9u  $ two units on each side
xc1o N b1 cap_cmim w=7.9u l=7.9u  $ two units on each side
xsw1 a1 g1 b1 VSS sg13_lv_nmos w=72u l=0.13u ng=12 ad=13.68p as=15.48p pd=76.56u ps=89.16u  $ twice bit 0, same branch Q
xrg1 g1 T1 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xra1 a1 tb1 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xrb1 b1 tb1 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xpi1 tb1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as bit 0
xni1 tb1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as bit 0

* bit 2
xc2p P a2 cap_cmim w=7.85u l=7.85u  $ four units on each side
xc2q P a2 cap_cmim w=7.85u l=7.85u  $ four units on each side
xc2r P a2 cap_cmim w=7.85u l=7.85u  $ four units on each side
xc2s P a2 cap_cmim w=7.85u l=7.85u  $ four units on each side
xc2n N b2 cap_cmim w=7.85u l=7.85u  $ four units on each side
xc2o N b2 cap_cmim w=7.85u l=7.85u  $ four units on each side
xc2t N b2 cap_cmim w=7.85u l=7.85u  $ four units on each side
xc2u N b2 cap_cmim w=7.85u l=7.85u  $ four units on each side
xsw2 a2 g2 b2 VSS sg13_lv_nmos w=144u l=0.13u ng=24 ad=27.36p as=29.16p pd=153.12u ps=165.72u  $ four times bit 0, same branch Q
xrg2 g2 T2 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xra2 a2 tb2 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xrb2 b2 tb2 VSS rppd w=0.5u l=96u b=0  $ as bit 0
xpi2 tb2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as bit 0
xni2 tb2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as bit 0

* gain step
* The shunt is on with GAIN low. Its PMOS sits at P, so its channel and junction capacitance
* hang behind the rppd when it is off, where they cost about w^2 C^2 R of tank loss.
xrsh N sh VSS rppd w=8u l=0.75u b=0  $ 33 ohm, with the switch 75 ohm across the loaded tank
xpsh sh gsh P VDD sg13_lv_pmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u  $ about 42 ohm on at tt, small so that little capacitance hangs behind the rppd
xrgsh gsh GAIN VSS rppd w=0.5u l=96u b=0  $ 49 kohm, the gate floats at RF and settles in under 10 ns

.ends lna_bank_hi
