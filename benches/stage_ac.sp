Gain stage input match, transconductance and noise figure per band

.include ../cells/ind_q10.spice
.include ../cells/lna_stage.spice
.param lg=4.1n l3=3.0n ls=0.174n

* tank stand-in at D, one ideal parallel RLC tuned with the stage's own drain capacitance
.param fband=2.4e9 rtank=130 ctank=180f cdrain=200f

* supplies and the bias block's 100 uA copy
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd istg dc 100u

* 50 ohm port, its resistor noiseless so that the output noise excludes the source
vsrc port 0 dc 0 ac 1
rport port rfin 50 noisy=0

xlg a b ind_q10 l={lg}
xl3 b g ind_q10 l={l3}
xls s vss ind_q10 l={ls}
rtank d vdd {rtank}
ltank d vdd {1/((6.283185307*fband)^2*(ctank+cdrain))}
ctank d vss {ctank}

xdut rfin a b g s d istg vdd vss lna_stage

.control
set num_threads=1
let boltzmann = 1.380649e-23
op
let stage_ma = -i(vdd)*1e3 - 0.1
echo "stage_current_ma = $&stage_ma"

* 2.4 GHz band, tank of 130 ohm
ac lin 1 2.4e9 2.4e9
let s11 = db(2*v(rfin)/v(port) - 1)
let gain = mag(v(d)/v(port))
let s21_stage = db(2*gain)
echo "s11_2g4_db = $&s11"
echo "s21_stage_2g4_db = $&s21_stage"
set gain_low = "$&gain"
noise v(d) vsrc lin 1 2.4e9 2.4e9
let nf = 10*log10(1 + onoise_spectrum^2/(4*boltzmann*290*50*$gain_low^2))
echo "nf_2g4_db = $&nf"

* 5.2 GHz band, tank of 220 ohm
alterparam fband=5.2e9
alterparam rtank=220
alterparam cdrain=170f
reset
ac lin 1 5.2e9 5.2e9
let s11 = db(2*v(rfin)/v(port) - 1)
let gain = mag(v(d)/v(port))
let s21_stage = db(2*gain)
echo "s11_5g2_db = $&s11"
echo "s21_stage_5g2_db = $&s21_stage"
set gain_high = "$&gain"
noise v(d) vsrc lin 1 5.2e9 5.2e9
let nf = 10*log10(1 + onoise_spectrum^2/(4*boltzmann*290*50*$gain_high^2))
echo "nf_5g2_db = $&nf"
.endc

.end
