* Supply decoupling of the LNA, damped MOS bulk and a low-loss MIM
.subckt lna_decap VDD VSS

* Damping resistor
* 3.3 ohm is near sqrt(1 nH / 100 pF), so the bond wire and the bulk ring with a Q near 1.
xrdamp VDD DAMP VSS rppd w=60u l=0.5u b=0

* MOS bulk, 12 x 640 um2 at 12.7 fF/um2, about 98 pF
* Fingers are 10 um wide and 8 um long, short enough that the inversion channel adds
* well under an ohm to the damping resistor (the quasi-static model leaves it out).
xmc01 VSS DAMP VSS VSS sg13_lv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
xmc02 VSS DAMP VSS VSS sg13_lv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
xmc03 VSS DAMP VSS VSS sg13_lv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
xmc04 VSS DAMP VSS VSS sg13_lv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
xmc05 VSS DAMP VSS VSS sg13_lv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
xmc06 VSS DAMP VSS VSS sg13_lv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
xmc07 VSS DAMP VSS VSS sg13_lv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
xmc08 VSS DAMP VSS VSS sg13_lv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
xmc09 VSS DAMP VSS VSS sg13_lv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
xmc10 VSS DAMP VSS VSS sg13_lv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
xmc11 VSS DAMP VSS VSS sg13_lv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
xmc12 VSS DAMP VSS VSS sg13_lv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u

* Low-loss part, 9.6 pF of MIM straight across the supply
* One MIM may not exceed 5625 um2 (MIM.g), so the 80 um square is drawn as two halves over the bulk.
xcrf1 VDD VSS cap_cmim w=64u l=50u
xcrf2 VDD VSS cap_cmim w=64u l=50u

.ends lna_decap
