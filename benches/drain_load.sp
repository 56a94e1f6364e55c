* Load at D of the gain stage and the buffer together, for the tank law
.include ../cells/ind_q10.spice
.include ../cells/lna_bias.spice
.include ../cells/lna_stage.spice
.include ../cells/lna_buffer.spice
.param lg=4.1n l3=3.0n ls=0.174n

* supplies, the bench's 100 uA reference sink and the mirror
vdd vdd 0 {vdd}
vss vss 0 0
iref iref 0 dc 100u
xbias iref istg ibuf vdd vss lna_bias

* stage with its input network and a 50 ohm source, buffer into 50 ohm
rport rfin 0 50
xlg a b ind_q10 l={lg}
xl3 b g ind_q10 l={l3}
xls s vss ind_q10 l={ls}
xstage rfin a b g s d istg vdd vss lna_stage
xbuffer d out ibuf vdd vss lna_buffer
rload out 0 50

* D held at VDD as the tank inductors hold it, driven for its admittance
vd d 0 dc {vdd} ac 0

.control
set num_threads=1
op
alter vd acmag = 1
ac lin 1 2.4e9 2.4e9
let cd = imag(-i(vd))/(2*pi*2.4e9)*1e15
let gd = real(-i(vd))*1e6
echo "c_2g4_ff = $&cd"
echo "g_2g4_us = $&gd"
ac lin 1 5.2e9 5.2e9
let cd = imag(-i(vd))/(2*pi*5.2e9)*1e15
let gd = real(-i(vd))*1e6
echo "c_5g2_ff = $&cd"
echo "g_5g2_us = $&gd"
.endc

.end
