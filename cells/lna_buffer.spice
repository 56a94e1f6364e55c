* Source-follower output buffer with its current sink
.subckt lna_buffer IN OUT IBUF VDD VSS

* Gate stopper
* Without it the follower loads D with a negative conductance (-0.5 mS at 15 GHz, tt).
* About 25 ohm in series turns it positive above 4 GHz for under 0.1 dB of 5.2 GHz tank loss.
xrs IN GATE VSS rppd w=8u l=0.5u b=0

* Follower
* 80 um holds the loss into 50 ohm near 7 dB at ss_hot for about 70 fF of load at D.
* Outer diffusions go to the drain, so the shared ones load the output node.
xm3 VDD GATE SOURCE VSS sg13_lv_nmos w=80u l=0.13u ng=32 ad=15.95p as=15.2p pd=97.76u ps=92.16u

* Replica diode
* One sink unit at 100 uA, W/L of 16 so that M4 stays saturated with 0.3 V at ss_cold.
xmb4 IBUF IBUF VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* Gate filter
* 10 kohm and 2 pF (8 MHz) keep RF on the sink gate away from MB4, with a 20 ns time constant.
xrg IBUF SINKGATE VSS rppd w=1u l=39u b=0
xcg SINKGATE VSS cap_cmim w=36.5u l=36.5u

* Current sink, 30 units of MB4 for 3 mA
xm4_01 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_02 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_03 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_04 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_05 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_06 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_07 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_08 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_09 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_10 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_11 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_12 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_13 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_14 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_15 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_16 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_17 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_18 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_19 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_20 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_21 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_22 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_23 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_24 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_25 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_26 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_27 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_28 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_29 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm4_30 SOURCE SINKGATE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* Output coupling
* 6 pF (5.4 pF at bcs) keeps abs(S22) at 0.1 GHz, which sets mu there, clear of 1.
* The bottom plate (MINUS) sits on the low-impedance follower source.
xcc3 OUT SOURCE cap_cmim w=63u l=63u

.ends lna_buffer
