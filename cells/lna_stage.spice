* Gain stage of the dual-band LNA, inductively degenerated cascode with added Cgs
.subckt lna_stage RFIN A B G S D ISTG VDD VSS

* finger geometry, end and shared diffusions as in the kit's defaults
.param wf=2u lf=0.13u lc=0.2u zend=0.34u zmid=0.38u
.param nrep=3 ratio=32 ncas=3
.param n1={nrep*ratio} n2={ncas*ratio}

* input device, 32 times the replica, so 100 uA sets 3.4 mA with the replica's lower VDS
xm1 mid G S VSS sg13_lv_nmos w={wf*n1} l={lf} ng={n1}
+ as={wf*(2*zend+(n1-2)/2*zmid)} ad={wf*zmid/2*n1}
+ ps={2*(wf*(2+(n1-2)/2)+2*zend+(n1-2)/2*zmid)} pd={(wf+zmid)*n1}

* cascode gate capacitor, 4 x 240 um2 at about 12.7 fF/um2 to VSS, right at M2's gate bar
* Fingers 1 um long keep the inversion channel's R_sq L / (12 W) near 0.3 ohm for all 40.
xmc1 VSS VDD VSS VSS sg13_lv_nmos w=240u l=1u ng=10 ad=45.6p as=52.8p pd=243.8u ps=292.4u
xmc2 VSS VDD VSS VSS sg13_lv_nmos w=240u l=1u ng=10 ad=45.6p as=52.8p pd=243.8u ps=292.4u
xmc3 VSS VDD VSS VSS sg13_lv_nmos w=240u l=1u ng=10 ad=45.6p as=52.8p pd=243.8u ps=292.4u
xmc4 VSS VDD VSS VSS sg13_lv_nmos w=240u l=1u ng=10 ad=45.6p as=52.8p pd=243.8u ps=292.4u

* cascode as wide as M1, which keeps the drain capacitance near 190 fF. Its 0.2 um gate has a lower
* threshold than 0.13 um in this kit, so M1 keeps 0.43 V of VDS at 1.08 V and -40 C.
xm2 D VDD mid VSS sg13_lv_nmos w={wf*n2} l={lc} ng={n2}
+ as={wf*(2*zend+(n2-2)/2*zmid)} ad={wf*zmid/2*n2}
+ ps={2*(wf*(2+(n2-2)/2)+2*zend+(n2-2)/2*zmid)} pd={(wf+zmid)*n2}

* replica of M1, diode-connected through its cascode replica (odd finger count, equal end diffusions)
xmb1 rmid ISTG VSS VSS sg13_lv_nmos w={wf*nrep} l={lf} ng={nrep}
+ as={wf*(zend+(nrep-1)/2*zmid)} ad={wf*(zend+(nrep-1)/2*zmid)}
+ ps={2*(wf*((nrep-1)/2+1)+zend+(nrep-1)/2*zmid)} pd={2*(wf*((nrep-1)/2+1)+zend+(nrep-1)/2*zmid)}

* replica of M2 at M2's current density. Its drain is MB1's gate, so it is saturated only at ss_cold.
* Elsewhere it is in triode and MB1 sees about its own VGS instead of M1's VDS.
xmb2 ISTG VDD rmid VSS sg13_lv_nmos w={wf*ncas} l={lc} ng={ncas}
+ as={wf*(zend+(ncas-1)/2*zmid)} ad={wf*(zend+(ncas-1)/2*zmid)}
+ ps={2*(wf*((ncas-1)/2+1)+zend+(ncas-1)/2*zmid)} pd={2*(wf*((ncas-1)/2+1)+zend+(ncas-1)/2*zmid)}

* gate bias, 30 kohm so that its noise current at G stays small
xrbias ISTG G VSS rppd w=0.5u l=58u b=0

* added gate-source capacitance, 60 fF for a Ct of 0.21 pF (Sattar and Zulkifli, "A 2.4/5.2-GHz
* Concurrent Dual-Band CMOS Low Noise Amplifier", IEEE Access, 2017, sections III.A and III.B)
xcex G S cap_cmim w=6.25u l=6.25u

* input DC block, 4 pF so that its reactance is small in both bands, bottom plate on RFIN
xcc1 A RFIN cap_cmim w=51.6u l=51.6u

* Parallel capacitor of the L3 tank, 0.73 pF, bottom plate on B. With 3.0 nH it resonates near
* 3.4 GHz, which centres both input resonances in their WLAN bands at tt and keeps S11 under
* -10 dB over both whole bands from ss to ff.
xc3 G B cap_cmim w=22u l=22u


.ends lna_stage
