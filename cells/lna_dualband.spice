* Concurrent 2.4/5.2 GHz LNA, top level with the off-core inductors and wire estimates
.subckt lna_dualband RFIN RFOUT IREF TRIM_LO0 TRIM_LO1 TRIM_LO2 TRIM_HI0 TRIM_HI1 TRIM_HI2 GAIN VDD VSS VSS_STAGE VSS_LS
+ lg=4.1n l3=3.0n ls=0.174n l1=0.85n l2=1.1n

* blocks
xbias IREF ISTG_BIAS IBUF_BIAS VDD_BUFFER VSS lna_bias
xstage RFIN A B G S D_CORE ISTG VDD_STAGE VSS_STAGE lna_stage
xbanklo VDD X TRIM_LO0 TRIM_LO1 TRIM_LO2 GAIN VDD VSS lna_bank_lo
xbankhi X D TRIM_HI0 TRIM_HI1 TRIM_HI2 GAIN VDD VSS lna_bank_hi
xbuffer D_CORE RFOUT IBUF VDD_BUFFER VSS lna_buffer
xdecap VDD VSS lna_decap

* Ground partition
* The stage has a ground pin of its own, apart from VSS, which returns the decap, the banks and
* the follower's sink. With one ground behind 0.5 nH of down-bonds, the output current moved the
* stage's bulk and the cascode gate's capacitor and mu fell to 0.66 near 5.5 GHz at tt.

* Off-core inductors
* Each carries the resistance of its two leads. Ls returns on its own pin, whose pad and
* down-bonds are part of Ls, so the output current and the degeneration share no inductance.
xlg A lg_end ind_q10 l={lg}
xrlg lg_end B rparasitic r=0.116
xl3 B l3_end ind_q10 l={l3}
xrl3 l3_end G rparasitic r=0.116
xls S ls_end ind_q10 l={ls}
xrls ls_end VSS_LS rparasitic r=0.029
xl1 VDD l1_end ind_q10 l={l1}
xrl1 l1_end X rparasitic r=0.0097
xl2 X l2_end ind_q10 l={l2}
xrl2 l2_end D rparasitic r=0.0097

* Floorplan
* The core is about 450 x 300 um. The two banks sit side by side along the top edge, and L1
* and L2 land straight on their banks' P and N pads, so that each tank loop closes within a
* few squares of TopMetal2. The VDD pad, the decap and bank_lo's P pad meet at the top left,
* where the package's bond wire lands, so the tank return is the decap's own node. The stage
* sits on the input edge by Lg, L3 and Ls, the bias in the middle of the bottom row and the
* buffer on the output edge.

* Wire estimates
* TopMetal2 is 0.0145 ohm/sq and about 0.08 fF/um along a 5 to 10 um strip with fringe, and a
* via stack to the block pins is about 5 fF a net end. Inductor leads are 10 um of 30 um
* (L1, L2), 40 um of 10 um (Lg, L3) and 20 um of 20 um (Ls), two a coil. Nets between blocks
* run on TopMetal2 or Metal5. Their capacitance goes on the block side of each net.
xwa A VSS_STAGE cparasitic c=10f
xwb B VSS_STAGE cparasitic c=15f
xwg G VSS_STAGE cparasitic c=10f
xws S VSS_STAGE cparasitic c=10f
xwx X VSS cparasitic c=25f
xwd D VSS cparasitic c=30f
xwistg ISTG VSS cparasitic c=15f
xwibuf IBUF VSS cparasitic c=15f

* D from bank_hi's N pad to the stage and the buffer, 150 um of 10 um TopMetal2
xrd D D_CORE rparasitic r=0.22

* Bias lines, 150 um of 1 um Metal5 each, 100 uA
xristg ISTG_BIAS ISTG rparasitic r=15
xribuf IBUF_BIAS IBUF rparasitic r=15

* VDD runs on 20 um TopMetal2 from the pad, 150 um to the stage and 300 um to the buffer and
* the bias. Their inductance is the partial self-inductance of a straight strip,
* 0.2 l (ln(2 l / (w + t)) + 0.5) nH with l in mm, which leaves out the return's mutual term.
xrvstage VDD vdd_stage_run rparasitic r=0.11
lvstage vdd_stage_run VDD_STAGE 0.092n
xrvbuffer VDD vdd_buffer_run rparasitic r=0.22
lvbuffer vdd_buffer_run VDD_BUFFER 0.226n
.ends lna_dualband
