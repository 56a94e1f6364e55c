* lna_buffer small signal into 50 ohm

.include ../cells/lna_buffer.spice

* Supplies and reference
* The reference has its own supply, so i(vdd) is the follower branch alone.
vdd vdd 0 {vdd}
vref ref 0 {vdd}
.param ireference=100u
iref ref ibuf {ireference}

* Ports
* Port 1 holds IN at VDD through its 50 ohm, as the tank inductors do at DC.
vin in 0 dc {vdd} portnum 1 z0 50
vout out 0 dc 0 portnum 2 z0 50

xdut in out ibuf vdd 0 lna_buffer

.control
set num_threads=1

* Bias
op
let current = -i(vdd)*1e3
let ibuf_v = v(ibuf)
let m4_vds = v(xdut.source)
echo "buffer_current_ma = $&current"
echo "ibuf_v = $&ibuf_v"
echo "m4_vds_v = $&m4_vds"

* S-parameters on a 0.1 GHz grid
* Index 0 is 0.1 GHz, 23 is 2.4 GHz, 51 is 5.2 GHz and 149 is 15 GHz.
sp lin 150 0.1g 15g
let gain = db(s_2_1/(1+s_1_1))
let yin = (1-s_1_1)/(1+s_1_1)/50
let cin = imag(yin)/(2*pi*frequency)*1e15
let gin = real(yin)*1e6
let s22 = db(s_2_2)
let zout = 50*(1+s_2_2)/(1-s_2_2)

let gain_2g4 = real(gain[23])
let gain_5g2 = real(gain[51])
let cin_2g4 = real(cin[23])
let cin_5g2 = real(cin[51])
let gin_2g4 = real(gin[23])
let gin_5g2 = real(gin[51])
let gin_15g = real(gin[149])
let s22_0g1 = real(s22[0])
let s22_2g4 = real(s22[23])
let s22_5g2 = real(s22[51])
let rout_2g4 = real(zout[23])
let rout_5g2 = real(zout[51])
echo "gain_2g4_db = $&gain_2g4"
echo "gain_5g2_db = $&gain_5g2"
echo "cin_2g4_ff = $&cin_2g4"
echo "cin_5g2_ff = $&cin_5g2"
echo "gin_2g4_us = $&gin_2g4"
echo "gin_5g2_us = $&gin_5g2"
echo "gin_15g_us = $&gin_15g"
echo "s22_0g1_db = $&s22_0g1"
echo "s22_2g4_db = $&s22_2g4"
echo "s22_5g2_db = $&s22_5g2"
echo "rout_2g4_ohm = $&rout_2g4"
echo "rout_5g2_ohm = $&rout_5g2"
.endc

.end
