* PMOS current mirror for the stage and buffer references
.subckt lna_bias IREF ISTG IBUF VDD VSS

* Every device is four units of 24 um / 2 um, so the row can be drawn in common centroid.
* The 2 um length holds each copy within 3 % from 0.3 to 0.8 V. W/L of 48 leaves
* 0.46 V for the reference sink and 0.3 V of saturation margin on MP1 and MP2 at ss_cold.

* Reference diode MP0
xmp0_1 IREF IREF VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xmp0_2 IREF IREF VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xmp0_3 IREF IREF VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xmp0_4 IREF IREF VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u

* Stage copy MP1
xmp1_1 ISTG IREF VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xmp1_2 ISTG IREF VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xmp1_3 ISTG IREF VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xmp1_4 ISTG IREF VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u

* Buffer copy MP2
xmp2_1 IBUF IREF VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xmp2_2 IBUF IREF VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xmp2_3 IBUF IREF VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xmp2_4 IBUF IREF VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u

* Gate decoupling
* 2 pF across source and gate holds the mirror's VSG against supply ripple at RF.
* It is drawn 111 um by 12 um along the row, the area of a 36.5 um square.
xcg IREF VDD cap_cmim w=111u l=12u

.ends lna_bias
