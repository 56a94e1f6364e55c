* lna_bias copies and output compliance

.include ../cells/lna_bias.spice

vdd vdd 0 {vdd}
.param ireference=100u
.csparam reference_ua={ireference*1e6}
iref iref 0 {ireference}

* Both copies end on one swept level through their own ammeters.
vset out 0 0.6
vstg istg out 0
vbuf ibuf out 0

xdut iref istg ibuf vdd 0 lna_bias

.control
set num_threads=1

* Copies at 0.6 V
op
let istg = i(vstg)*1e6
let ibuf = i(vbuf)*1e6
let stg_error = (istg/reference_ua - 1)*100
let buf_error = (ibuf/reference_ua - 1)*100
let iref_v = v(iref)
echo "istg_ua = $&istg"
echo "ibuf_ua = $&ibuf"
echo "istg_error_pct = $&stg_error"
echo "ibuf_error_pct = $&buf_error"
echo "iref_v = $&iref_v"

* Compliance from 0.3 to 0.8 V
* Index 0 is 0.3 V and 50 is 0.8 V.
dc vset 0.3 0.8 0.01
let stg = i(vstg)*1e6
let buf = i(vbuf)*1e6
let istg_low = stg[0]
let istg_high = stg[50]
let ibuf_low = buf[0]
let ibuf_high = buf[50]
let istg_spread = (istg_low - istg_high)/(istg_low + istg_high)*200
let ibuf_spread = (ibuf_low - ibuf_high)/(ibuf_low + ibuf_high)*200
echo "istg_0v3_ua = $&istg_low"
echo "istg_0v8_ua = $&istg_high"
echo "ibuf_0v3_ua = $&ibuf_low"
echo "ibuf_0v8_ua = $&ibuf_high"
echo "istg_spread_pct = $&istg_spread"
echo "ibuf_spread_pct = $&ibuf_spread"
.endc

.end
