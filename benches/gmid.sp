gm/ID sweep of one sg13_lv_nmos at fixed VDS

.param vds=0.5 wf=2u lf=0.13u nf=10
.param zend=0.34u zmid=0.38u

* fingers at fixed width, junction areas as the kit's even-finger defaults
xn d g s 0 sg13_lv_nmos w={wf*nf} l={lf} ng={nf}
+ as={wf*(2*zend+(nf-2)/2*zmid)} ad={wf*zmid/2*nf}
+ ps={2*(wf*(2+(nf-2)/2)+2*zend+(nf-2)/2*zmid)} pd={(wf+zmid)*nf}

vg g 0 dc 0.5 ac 0
vd d 0 dc {vds} ac 0
vs s 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
let omega = 2*pi*1e9
let vgs = 0.2
echo "columns vgs id gm gds sid cgg cgd cgs"

* small-signal capacitances from the gate current at 1 GHz, one terminal driven at a time
while vgs < 1.0001
  alter vg dc = vgs
  alter vg acmag = 1
  ac lin 1 1e9 1e9
  let cgg = abs(imag(i(vg)))/omega
  let id = @n.xn.nsg13_lv_nmos[ids]
  let gm = @n.xn.nsg13_lv_nmos[gm]
  let gds = @n.xn.nsg13_lv_nmos[gds]
  let sid = @n.xn.nsg13_lv_nmos[sid]
  set point = "$&vgs $&id $&gm $&gds $&sid $&cgg"
  destroy
  alter vg acmag = 0
  alter vd acmag = 1
  ac lin 1 1e9 1e9
  let cgd = abs(imag(i(vg)))/omega
  set point = "$point $&cgd"
  destroy
  alter vd acmag = 0
  alter vs acmag = 1
  ac lin 1 1e9 1e9
  let cgs = abs(imag(i(vg)))/omega
  set point = "$point $&cgs"
  destroy
  alter vs acmag = 0
  echo "row $point"
  let vgs = vgs + 0.01
end
.endc

.end
