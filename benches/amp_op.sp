* LNA operating point, stage and supply currents
.include fixture.spice

vsup vbench 0 {vdd}
rs rfin 0 50
rl rfout 0 50

.control
set num_threads=1
op
let stage_ma = i(l.xdut.xl1.lcoil)*1e3
let supply_ma = -i(vsup)*1e3
let m1_vds = v(xdut.xstage.mid) - v(xdut.s)
let m4_vds = v(xdut.xbuffer.source) - v(vss)
echo "stage_current_ma = $&stage_ma"
echo "supply_current_ma = $&supply_ma"
echo "m1_vds_v = $&m1_vds"
echo "m4_vds_v = $&m4_vds"
.endc
.end
