Gain stage operating point and drain capacitance

.include ../cells/ind_q10.spice
.include ../cells/lna_stage.spice
.param lg=4.1n l3=3.0n ls=0.174n

* supplies and the bias block's 100 uA copy
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd istg dc 100u

* input network, source port at DC and the tanks' DC path at D
rport rfin 0 50
xlg a b ind_q10 l={lg}
xl3 b g ind_q10 l={l3}
xls s vss ind_q10 l={ls}
vd d 0 dc {vdd} ac 0

xdut rfin a b g s d istg vdd vss lna_stage

.control
set num_threads=1
op
let stage_ma = -i(vd)*1e3
let m1_vds = v(xdut.mid) - v(s)
let mb1_vds = v(xdut.rmid)
let mb2_vds = v(istg) - v(xdut.rmid)
let mb2_vdsat = @n.xdut.xmb2.nsg13_lv_nmos[vdss]
let m2_vds = v(d) - v(xdut.mid)
let m2_vdsat = @n.xdut.xm2.nsg13_lv_nmos[vdss]
let m1_vgs = v(g) - v(s)
let m1_gm = @n.xdut.xm1.nsg13_lv_nmos[gm]*1e3
let m1_id = @n.xdut.xm1.nsg13_lv_nmos[ids]*1e3
echo "stage_current_ma = $&stage_ma"
echo "istg_v = $&v(istg)"
echo "m1_vgs_v = $&m1_vgs"
echo "m1_vds_v = $&m1_vds"
echo "mb1_vds_v = $&mb1_vds"
echo "mb2_vds_v = $&mb2_vds"
echo "mb2_vdsat_v = $&mb2_vdsat"
echo "m2_vds_v = $&m2_vds"
echo "m2_vdsat_v = $&m2_vdsat"
echo "m1_gm_ms = $&m1_gm"
echo "m1_id_ma = $&m1_id"

* capacitance looking into D, from the imaginary part of the drain current
alter vd acmag = 1
ac lin 1 2.4e9 2.4e9
let cd = imag(-i(vd))/(2*pi*2.4e9)*1e15
let gd = real(-i(vd))*1e6
echo "drain_cap_2g4_ff = $&cd"
echo "drain_conductance_2g4_us = $&gd"
ac lin 1 5.2e9 5.2e9
let cd = imag(-i(vd))/(2*pi*5.2e9)*1e15
let gd = real(-i(vd))*1e6
echo "drain_cap_5g2_ff = $&cd"
echo "drain_conductance_5g2_us = $&gd"
.endc

.end
