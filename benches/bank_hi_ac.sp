* 5.2 GHz bank, two-port capacitance and conductance at one code
.include ../cells/lna_bank_hi.spice
.param code=4 gain=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* supply and trim levels
vsupply vdd 0 {vdd}
vt0 t0 0 {vdd*bit0}
vt1 t1 0 {vdd*bit1}
vt2 t2 0 {vdd*bit2}
vgain gain 0 {vdd*gain}

* P and N both sit at VDD through the inductors, so each copy drives one side and holds the other
vdrivep pa vdd dc 0 ac 1
vholdn na vdd dc 0
xdriven_p pa na t0 t1 t2 gain vdd 0 lna_bank_hi
vholdp pb vdd dc 0
vdriven nb vdd dc 0 ac 1
xdriven_n pb nb t0 t1 t2 gain vdd 0 lna_bank_hi

* the N-driven copy again with its pins behind 1 Mohm, so that a gate which takes its RF termination
* from the pin shows up
rpin0 t0 tf0 1meg
rpin1 t1 tf1 1meg
rpin2 t2 tf2 1meg
rping gain gainf 1meg
vholdf pf vdd dc 0
vdrivef nf vdd dc 0 ac 1
xfloat_n pf nf tf0 tf1 tf2 gainf vdd 0 lna_bank_hi

* the N-driven copy in low gain (GAIN at 0 V), so that the shunt shows up as the conductance it adds
vgainlow gainl 0 0
vholdl pl vdd dc 0
vdrivel nl vdd dc 0 ac 1
xlow_n pl nl t0 t1 t2 gainl vdd 0 lna_bank_hi

.control
set num_threads=1
op
ac lin 29 2.4e9 5.2e9
let w = 2*pi*frequency
let y11 = -i(vdrivep)
let y21 = -i(vholdn)
let y22 = -i(vdriven)

* pi model, series element between P and N and a shunt to ground at each side
let c_pn = -imag(y21)/w*1e15
let g_pn = -real(y21)*1e6
let c_p = imag(y11+y21)/w*1e15
let c_n = imag(y22+y21)/w*1e15
let g_p = real(y11+y21)*1e6
let g_n = real(y22+y21)*1e6

* quality factor seen from N with P held, as the tank at D sees it with X held by the 2.4 GHz tank
let q_n = imag(y22)/real(y22)
meas ac c_pn_2g4_ff find c_pn at=2.4e9
meas ac c_pn_5g2_ff find c_pn at=5.2e9
meas ac g_pn_2g4_us find g_pn at=2.4e9
meas ac g_pn_5g2_us find g_pn at=5.2e9
meas ac c_p_2g4_ff find c_p at=2.4e9
meas ac c_p_5g2_ff find c_p at=5.2e9
meas ac c_n_2g4_ff find c_n at=2.4e9
meas ac c_n_5g2_ff find c_n at=5.2e9
meas ac g_p_2g4_us find g_p at=2.4e9
meas ac g_p_5g2_us find g_p at=5.2e9
meas ac g_n_2g4_us find g_n at=2.4e9
meas ac g_n_5g2_us find g_n at=5.2e9
meas ac q_n_5g2 find q_n at=5.2e9

* pins from 0 ohm against 1 Mohm, capacitance and Q seen from N with P held
let c_nn = imag(y22)/w*1e15
let yf = -i(vdrivef)
let c_nn_pin1meg = imag(yf)/w*1e15
let q_n_pin1meg = imag(yf)/real(yf)
meas ac c_nn_5g2_ff find c_nn at=5.2e9
meas ac c_nn_5g2_pin1meg_ff find c_nn_pin1meg at=5.2e9
meas ac q_n_5g2_pin1meg find q_n_pin1meg at=5.2e9
let c_pin_shift_pct = 100*abs(c_nn_5g2_pin1meg_ff/c_nn_5g2_ff - 1)
let q_pin_shift_pct = 100*abs(q_n_5g2_pin1meg/q_n_5g2 - 1)
print c_pin_shift_pct q_pin_shift_pct

* the shunt, 1 over the conductance that low gain adds at 5.2 GHz, seen from N with P held
let yl = -i(vdrivel)
let gl = real(yl)*1e6
let gnn = real(y22)*1e6
meas ac g_nn_5g2_us find gnn at=5.2e9
meas ac g_nn_5g2_low_us find gl at=5.2e9
let r_shunt_ohm = 1e6/(g_nn_5g2_low_us - g_nn_5g2_us)
print r_shunt_ohm
.endc
.end
