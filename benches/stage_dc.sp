Gain stage current from the bias copy

.include ../cells/ind_q10.spice
.include ../cells/lna_stage.spice
.param lg=4.1n l3=3.0n ls=0.174n

* supplies and the 100 uA copy, sourced from VDD as the bias block's PMOS does
vdd vdd 0 {vdd}
vss vss 0 0
.param ireference=100u
iref vdd istg dc {ireference}

* DC paths as the top level gives them. G reaches ISTG only through Rbias, S returns
* to VSS through Ls and the drain tanks hold D at VDD.
rport rfin 0 50
xlg a b ind_q10 l={lg}
xl3 b g ind_q10 l={l3}
xls s vss ind_q10 l={ls}
vd vdd d dc 0

xdut rfin a b g s d istg vdd vss lna_stage

.control
set num_threads=1
op
let stage_ma = i(vd)*1e3
let gate_v = v(g)
let source_mv = v(s)*1e3
echo "stage_current_ma = $&stage_ma"
echo "istg_v = $&v(istg)"
echo "g_v = $&gate_v"
echo "s_mv = $&source_mv"
.endc

.end
