* LNA supply power after a supply ramp
.include fixture.spice

.csparam vdd_level={vdd}
.csparam ireference_level={ireference}
vsup vbench 0 pwl(0 0 50n {vdd})
rs rfin 0 50
rl rfout 0 50

* The gate bias settles through Rbias (about 30 kohm) into about 5 pF, a time
* constant near 150 ns, so the average starts after seven of them.
.tran 2n 1.6u

.control
set num_threads=1
run
meas tran supply_a avg vsup#branch from=1.2u to=1.6u
meas tran stage_a avg l.xdut.xl1.lcoil#branch from=1.2u to=1.6u
meas tran iref_v avg v(iref) from=1.2u to=1.6u
let power_mw = -1000*vdd_level*supply_a
let stage_ma = 1000*stage_a
let reference_ma = ireference_level*1e3+iref_v/1000
* The buffer and the two mirror copies share the rest, because only L1 isolates a block's current.
let buffer_and_copies_ma = -1000*supply_a-stage_ma-reference_ma
print power_mw stage_ma reference_ma buffer_and_copies_ma
.endc
.end
