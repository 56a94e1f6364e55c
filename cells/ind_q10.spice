* Lumped inductor with Q = 10.0 at 2.4 and 5.2 GHz
* Rs = l w1 w2 / (Q (w1 + w2)), Rp = Q l (w1 + w2), no temperature coefficient
.subckt ind_q10 a b l=1n
.param qind=10 w1={2*3.14159265358979*2.4e9} w2={2*3.14159265358979*5.2e9}
lcoil a mid {l}
rseries mid b {l*w1*w2/(qind*(w1+w2))}
rshunt a b {qind*l*(w1+w2)}
.ends ind_q10
