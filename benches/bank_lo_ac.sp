* 2.4 GHz bank, capacitance and conductance at one code
.include ../cells/lna_bank_lo.spice
.param code=4 gain=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* supply and trim levels
vsupply vdd 0 {vdd}
vt0 t0 0 {vdd*bit0}
vt1 t1 0 {vdd*bit1}
vt2 t2 0 {vdd*bit2}
vgain gain 0 {vdd*gain}

* N sits at VDD through L1 in the tank, so the drive is referred to VDD
vdrive n vdd dc 0 ac 1
xdut vdd n t0 t1 t2 gain vdd 0 lna_bank_lo

* a copy with its pins behind 1 Mohm, so that a gate which takes its RF termination from the pin shows up
rpin0 t0 tf0 1meg
rpin1 t1 tf1 1meg
rpin2 t2 tf2 1meg
rping gain gainf 1meg
vdrivef nf vdd dc 0 ac 1
xfloat vdd nf tf0 tf1 tf2 gainf vdd 0 lna_bank_lo

* a copy in low gain (GAIN at 0 V), so that the shunt shows up as the conductance it adds
vgainlow gainl 0 0
vdrivel nl vdd dc 0 ac 1
xlow vdd nl t0 t1 t2 gainl vdd 0 lna_bank_lo

.control
set num_threads=1
op
ac lin 29 2.4e9 5.2e9
let y = -i(vdrive)
let c = imag(y)/(2*pi*frequency)*1e15
let g = real(y)*1e6
let q = imag(y)/real(y)
meas ac c_2g4_ff find c at=2.4e9
meas ac c_5g2_ff find c at=5.2e9
meas ac g_2g4_us find g at=2.4e9
meas ac g_5g2_us find g at=5.2e9
meas ac q_2g4 find q at=2.4e9

* pins from 0 ohm against 1 Mohm
let yf = -i(vdrivef)
let cf = imag(yf)/(2*pi*frequency)*1e15
let qf = imag(yf)/real(yf)
meas ac c_2g4_pin1meg_ff find cf at=2.4e9
meas ac q_2g4_pin1meg find qf at=2.4e9
let c_pin_shift_pct = 100*abs(c_2g4_pin1meg_ff/c_2g4_ff - 1)
let q_pin_shift_pct = 100*abs(q_2g4_pin1meg/q_2g4 - 1)
print c_pin_shift_pct q_pin_shift_pct

* the shunt, 1 over the conductance that low gain adds at 2.4 GHz
let yl = -i(vdrivel)
let gl = real(yl)*1e6
meas ac g_2g4_low_us find gl at=2.4e9
let r_shunt_ohm = 1e6/(g_2g4_low_us - g_2g4_us)
print r_shunt_ohm
.endc
.end
