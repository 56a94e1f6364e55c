* LNA noise at one frequency from a source of impedance rsource + j(w lsource - 1/(w csource))
.include fixture.spice

.param rsource=50 lsource=1f csource=1 fnoise=2.4e9
.csparam frequency={fnoise}

vsup vbench 0 {vdd}
vs src 0 dc 0 ac 1
rs src s1 {rsource} noisy=0
ls s1 s2 {lsource}
cs s2 rfin {csource}
rl rfout 0 50 noisy=0

* RFIN has no DC path of its own behind the series capacitor
rdc rfin 0 1g noisy=0

.control
set num_threads=1
noise v(rfout) vs lin 1 $&frequency $&frequency
setplot noise1
let input_noise = inoise_spectrum
echo "input_noise = $&input_noise"
.endc
.end
