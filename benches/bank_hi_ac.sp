* 5.2 GHz bank, two-port capacitance and conductance at one code
.include ../cells/lna_bank_hi.spice
.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* supply and trim levels
vsupply vdd 0 {vdd}
vt0 t0 0 {vdd*bit0}
vt1 t1 0 {vdd*bit1}
vt2 t2 0 {vdd*bit2}

* P and N both sit at VDD through the inductors, so each copy drives one side and holds the other
vdrivep pa vdd dc 0 ac 1
vholdn na vdd dc 0
xdriven_p pa na t0 t1 t2 vdd 0 lna_bank_hi
vholdp pb vdd dc 0
vdriven nb vdd dc 0 ac 1
xdriven_n pb nb t0 t1 t2 vdd 0 lna_bank_hi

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
.endc
.end
