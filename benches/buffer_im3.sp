* lna_buffer two-tone third-order intermodulation into 50 ohm

.include ../cells/lna_buffer.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibuf 100u

* Two tones 100 MHz apart, 50 mV each, on top of VDD through 50 ohm
vlevel level 0 {vdd}
vtone1 src mid dc 0 sin(0 50m 2.4g)
vtone2 mid level dc 0 sin(0 50m 2.5g)
rsource src in 50

xdut in out ibuf vdd 0 lna_buffer
rload out 0 50

.options method=gear reltol=1e-4

.control
set num_threads=1

* Tone amplitudes by correlation over one 10 ns common period, after 2 ns of settling

* Band near 2.4 GHz, products at 2.3 and 2.6 GHz
tran 2p 12n 2n 2p
linearize v(in) v(out)
let in_lo = 2*sqrt(mean(v(in)*cos(2*pi*2.4e9*time))^2 + mean(v(in)*sin(2*pi*2.4e9*time))^2)
let out_lo = (2*sqrt(mean(v(out)*cos(2*pi*2.4e9*time))^2 + mean(v(out)*sin(2*pi*2.4e9*time))^2) + 2*sqrt(mean(v(out)*cos(2*pi*2.5e9*time))^2 + mean(v(out)*sin(2*pi*2.5e9*time))^2))/2
let im3_lo = (2*sqrt(mean(v(out)*cos(2*pi*2.3e9*time))^2 + mean(v(out)*sin(2*pi*2.3e9*time))^2) + 2*sqrt(mean(v(out)*cos(2*pi*2.6e9*time))^2 + mean(v(out)*sin(2*pi*2.6e9*time))^2))/2
let iip3_2g4 = in_lo*sqrt(out_lo/im3_lo)
let oip3_2g4 = 10*log10((out_lo*sqrt(out_lo/im3_lo))^2/100*1e3)
let im3_2g4 = 20*log10(im3_lo/out_lo)
echo "im3_2g4_dbc = $&im3_2g4"
echo "iip3_2g4_v = $&iip3_2g4"
echo "oip3_2g4_dbm = $&oip3_2g4"

* Band near 5.2 GHz, products at 5.1 and 5.4 GHz
alter @vtone1[sin] = [ 0 50m 5.2g ]
alter @vtone2[sin] = [ 0 50m 5.3g ]
tran 2p 12n 2n 1p
linearize v(in) v(out)
let in_hi = 2*sqrt(mean(v(in)*cos(2*pi*5.2e9*time))^2 + mean(v(in)*sin(2*pi*5.2e9*time))^2)
let out_hi = (2*sqrt(mean(v(out)*cos(2*pi*5.2e9*time))^2 + mean(v(out)*sin(2*pi*5.2e9*time))^2) + 2*sqrt(mean(v(out)*cos(2*pi*5.3e9*time))^2 + mean(v(out)*sin(2*pi*5.3e9*time))^2))/2
let im3_hi = (2*sqrt(mean(v(out)*cos(2*pi*5.1e9*time))^2 + mean(v(out)*sin(2*pi*5.1e9*time))^2) + 2*sqrt(mean(v(out)*cos(2*pi*5.4e9*time))^2 + mean(v(out)*sin(2*pi*5.4e9*time))^2))/2
let iip3_5g2 = in_hi*sqrt(out_hi/im3_hi)
let oip3_5g2 = 10*log10((out_hi*sqrt(out_hi/im3_hi))^2/100*1e3)
let im3_5g2 = 20*log10(im3_hi/out_hi)
echo "im3_5g2_dbc = $&im3_5g2"
echo "iip3_5g2_v = $&iip3_5g2"
echo "oip3_5g2_dbm = $&oip3_5g2"
.endc

.end
