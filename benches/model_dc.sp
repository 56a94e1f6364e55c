* Stage drain current against gate voltage and follower source against sink current, for the model's third-order terms
.param ireference=100u
.options reltol=1e-6

vdd vdd 0 {vdd}

* stage with G forced, its replica on a mirror of its own, the spare copy into a resistor
iref_stage iref_stage 0 dc {ireference}
xbias_stage iref_stage istg spare_stage vdd 0 lna_bias
rspare_stage spare_stage 0 5k
vgate g 0 dc 0.5
vs s 0 dc 0
vd d 0 dc {vdd}
vrfin rfin 0 dc 0
va a 0 dc 0
vb b 0 dc 0
xstage rfin a b g s d istg vdd 0 lna_stage

* follower with its gate held at VDD, the sink set through its own mirror's reference
iref_buffer iref_buffer 0 dc {ireference}
xbias_buffer iref_buffer spare_buffer ibuf vdd 0 lna_bias
rspare_buffer spare_buffer 0 5k
vin in 0 dc {vdd}
vbuffer vddbuffer 0 dc {vdd}
xbuffer in out ibuf vddbuffer 0 lna_buffer
rload out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgate 0.3 0.9 2m
let drain = -i(vd)
let gate = -i(vgate)
wrdata stage_dc.dat drain gate
dc iref_buffer 40u 160u 1u
let source = v(xbuffer.source)
let drain = -i(vbuffer)
wrdata buffer_dc.dat source drain
.endc
.end
