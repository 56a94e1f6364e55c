* Stage and buffer small signal at their terminals, stage drain noise and operating points, for the model
.param ireference=100u spacing=50meg
.csparam below={0.5*spacing}
.csparam above={1.5*spacing}

* supply, reference sink and one mirror feeding both blocks, as in the amplifier
vdd vdd 0 {vdd}
iref iref 0 dc {ireference}
xbias iref istg ibuf vdd 0 lna_bias

* Stage, each RF terminal and VDD, which is the cascode's gate, on its own source. G keeps the DC
* level that Rbias gives it behind 100 nF, a short at RF. The others take their source's level.
vrfin rfin 0 dc 0 ac 0
va a 0 dc 0 ac 0
vb b 0 dc 0 ac 0
vg gport 0 dc 0 ac 0
cgport gport g 100n
vs s 0 dc 0 ac 0
vd d 0 dc {vdd} ac 0
vcascode vddstage 0 dc {vdd} ac 0
xstage rfin a b g s d istg vddstage 0 lna_stage

* drain current as a voltage across 1 ohm, for the noise run
hsense sense 0 vd 1

* buffer, input held at VDD as the tanks hold D, into 50 ohm, drain on its own supply
vin in 0 dc {vdd} ac 0
iout 0 out dc 0 ac 0
vbuffer vddbuffer 0 dc {vdd}
xbuffer in out ibuf vddbuffer 0 lna_buffer
rload out 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating points
op
let stage_ma = -i(vd)*1e3
let gate_v = v(g)
let buffer_ma = -i(vbuffer)*1e3
let follower_vgs_v = v(xbuffer.gate) - v(xbuffer.source)
let follower_source_v = v(xbuffer.source)
echo "stage_current_ma = $&stage_ma"
echo "gate_v = $&gate_v"
echo "buffer_current_ma = $&buffer_ma"
echo "follower_vgs_v = $&follower_vgs_v"
echo "follower_source_v = $&follower_source_v"

* drain noise current with every stage terminal held
alter vg acmag = 1
noise v(sense) vg lin 97 1.5g 11.1g
setplot noise1
wrdata blocks_noise.dat onoise_spectrum
alter vg acmag = 0

* Follower's own noise at RFOUT with its input held, the load noiseless as in the noise bench.
* ngspice makes two plots for each noise run, so this run's spectra are in noise3.
alter vin acmag = 1
noise v(out) vin lin 97 1.5g 11.1g
setplot noise3
wrdata blocks_follower_noise.dat onoise_spectrum
alter vin acmag = 0

* One source at a time carries 1 V (1 A for iout). Each file holds the current from every stage
* source into its terminal, v(mid), and the buffer's output, input current and drain current.
foreach port vrfin va vb vg vs vd vcascode vin vbuffer iout
  alter $port acmag = 1
  ac lin 97 1.5g 11.1g
  let i_rfin = -i(vrfin)
  let i_a = -i(va)
  let i_b = -i(vb)
  let i_g = -i(vg)
  let i_s = -i(vs)
  let i_d = -i(vd)
  let i_vdd = -i(vcascode)
  let v_mid = v(xstage.mid)
  let v_out = v(out)
  let i_in = -i(vin)
  let i_supply = -i(vbuffer)
  let v_source = v(xbuffer.source)
  wrdata blocks_{$port}.dat i_rfin i_a i_b i_g i_s i_d i_vdd v_mid v_out i_in i_supply v_source
  alter $port acmag = 0
end

* Follower's source against its input at the two-tone spacing, where Cc3 no longer ties the
* source to 50 ohm. Its second-order product there sets much of the follower's IIP3.
alter vin acmag = 1
ac lin 3 $&below $&above
let v_source = v(xbuffer.source)
wrdata blocks_spacing.dat v_source
.endc
.end
