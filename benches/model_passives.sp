* Both banks at every code in both modes, the decap and the corner's scale of a wire estimate, for the model
.param code=4 gain=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* supply and trim levels, each pin through the fixture's series resistance
.param rtrim=1k
vsupply vdd 0 {vdd}
vt0 t0_drive 0 {vdd*bit0}
vt1 t1_drive 0 {vdd*bit1}
vt2 t2_drive 0 {vdd*bit2}
rtlop0 t0_drive tlop0 {rtrim}
rtlop1 t1_drive tlop1 {rtrim}
rtlop2 t2_drive tlop2 {rtrim}
rtlon0 t0_drive tlon0 {rtrim}
rtlon1 t1_drive tlon1 {rtrim}
rtlon2 t2_drive tlon2 {rtrim}
rthip0 t0_drive thip0 {rtrim}
rthip1 t1_drive thip1 {rtrim}
rthip2 t2_drive thip2 {rtrim}
rthin0 t0_drive thin0 {rtrim}
rthin1 t1_drive thin1 {rtrim}
rthin2 t2_drive thin2 {rtrim}

* gain-step pin of every copy
vgain gain_drive 0 {vdd*gain}
rglop gain_drive glop {rtrim}
rglon gain_drive glon {rtrim}
rghip gain_drive ghip {rtrim}
rghin gain_drive ghin {rtrim}

* Both banks float, each as a pi of a series element and a shunt to ground at P and at N.
* One copy is driven at P and one at N, the other side held at VDD as the tank inductors hold
* it. The 2.4 GHz bank's VDD pin goes with P, which is VDD in the amplifier.

* 2.4 GHz bank
vlop pla vdd dc 0 ac 1
vloholdn nla vdd dc 0
xbanklop pla nla tlop0 tlop1 tlop2 glop pla 0 lna_bank_lo
vloholdp plb vdd dc 0
vlon nlb vdd dc 0 ac 1
xbanklon plb nlb tlon0 tlon1 tlon2 glon plb 0 lna_bank_lo

* 5.2 GHz bank
vhip pa vdd dc 0 ac 1
vholdn na vdd dc 0
xbankhip pa na thip0 thip1 thip2 ghip vdd 0 lna_bank_hi
vholdp pb vdd dc 0
vhin nb vdd dc 0 ac 1
xbankhin pb nb thin0 thin1 thin2 ghin vdd 0 lna_bank_hi

* decap across its own supply source
vdecap vdec 0 dc {vdd} ac 1
xdecap vdec 0 lna_decap

* one 1 pF wire estimate, as the top level writes them
vwire wire 0 dc 0 ac 1
xwire wire 0 cparasitic c=1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every code in high gain (GAIN at VDD) and then in low gain
foreach level 1 0
  alterparam gain = $level
  foreach code 0 1 2 3 4 5 6 7
    alterparam code = $code
    reset
    ac lin 97 1.5g 11.1g
    let lo11 = -i(vlop)
    let lo21 = -i(vloholdn)
    let lo22 = -i(vlon)
    let hi11 = -i(vhip)
    let hi21 = -i(vholdn)
    let hi22 = -i(vhin)
    let y_decap = -i(vdecap)
    let y_wire = -i(vwire)
    wrdata passives_{$level}_{$code}.dat lo11 lo21 lo22 hi11 hi21 hi22 y_decap y_wire
  end
end
.endc
.end
