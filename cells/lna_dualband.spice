* Concurrent 2.4/5.2 GHz LNA, top level with the off-core inductors and wire estimates
.subckt lna_dualband RFIN RFOUT IREF TRIM_LO0 TRIM_LO1 TRIM_LO2 TRIM_HI0 TRIM_HI1 TRIM_HI2 VDD VSS
+ lg=4.26n l3=3.70n ls=0.174n l1=0.85n l2=1.1n

* blocks
xbias IREF ISTG IBUF VDD VSS lna_bias
xstage RFIN A B G S D ISTG VDD VSS lna_stage
xbanklo VDD X TRIM_LO0 TRIM_LO1 TRIM_LO2 VDD VSS lna_bank_lo
xbankhi X D TRIM_HI0 TRIM_HI1 TRIM_HI2 VDD VSS lna_bank_hi
xbuffer D RFOUT IBUF VDD VSS lna_buffer
xdecap VDD VSS lna_decap

* off-core inductors
xlg A B ind_q10 l={lg}
xl3 B G ind_q10 l={l3}
xls S VSS ind_q10 l={ls}
xl1 VDD X ind_q10 l={l1}
xl2 X D ind_q10 l={l2}

* wire estimates
* Floorplan: a core of about 400 x 250 um with the five inductors on its edges. The two
* banks (261 and 127 um wide, 109 um tall) sit side by side along the top edge, so X is
* short and L1 and L2 land next to them. Stage, bias, decap and buffer form the bottom row,
* with the stage on the input edge by Lg, L3 and Ls and the buffer on the output edge.
* Each inductor lead is about 150 um of 5 um TopMetal2 (0.08 fF/um with fringe) plus its
* via stack, 20 fF a net end. Nets between blocks inside the core run about 60 um on Metal3
* to Metal5, 10 fF a net. These stay in every run, drawn blocks included, because no
* extraction of a block reaches past its own pins.
xwa A VSS cparasitic c=20f
xwb B VSS cparasitic c=40f
xwg G VSS cparasitic c=20f
xws S VSS cparasitic c=20f
xwx X VSS cparasitic c=50f
xwd D VSS cparasitic c=30f
xwistg ISTG VSS cparasitic c=10f
xwibuf IBUF VSS cparasitic c=10f
.ends lna_dualband
