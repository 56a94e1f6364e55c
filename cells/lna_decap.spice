* Supply decoupling of the LNA, damped MOS bulk and a low-loss MIM
.subckt lna_decap VDD VSS

* Damping resistor
* 3.3 ohm is near sqrt(1 nH / 100 pF), so the bond wire and the bulk ring with a Q near 1.
xrdamp VDD DAMP VSS rppd w=60u l=0.5u b=0

* MOS bulk, 12 x 640 um2 at 12.7 fF/um2, about 98 pF
* The quasi-static model leaves out the inversion channel's own resistance, about
* R_sq L / (12 W) a finger. Fingers 10 um wide and 4 um long keep it near 0.7 ohm for
* the 192 fingers, so the damping stays near 4 ohm and the resonance's Q near 1.
xmc01 VSS DAMP VSS VSS sg13_lv_nmos w=160u l=4u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmc02 VSS DAMP VSS VSS sg13_lv_nmos w=160u l=4u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmc03 VSS DAMP VSS VSS sg13_lv_nmos w=160u l=4u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmc04 VSS DAMP VSS VSS sg13_lv_nmos w=160u l=4u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmc05 VSS DAMP VSS VSS sg13_lv_nmos w=160u l=4u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmc06 VSS DAMP VSS VSS sg13_lv_nmos w=160u l=4u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmc07 VSS DAMP VSS VSS sg13_lv_nmos w=160u l=4u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmc08 VSS DAMP VSS VSS sg13_lv_nmos w=160u l=4u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmc09 VSS DAMP VSS VSS sg13_lv_nmos w=160u l=4u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmc10 VSS DAMP VSS VSS sg13_lv_nmos w=160u l=4u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmc11 VSS DAMP VSS VSS sg13_lv_nmos w=160u l=4u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmc12 VSS DAMP VSS VSS sg13_lv_nmos w=160u l=4u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u

* Low-loss part, 9.6 pF of MIM straight across the supply
* One MIM may not exceed 5625 um2 (MIM.g), so the 80 um square is drawn as two halves over the bulk.
xcrf1 VDD VSS cap_cmim w=64u l=50u
xcrf2 VDD VSS cap_cmim w=64u l=50u

.ends lna_decap
