* RISBI passives: the bias resistor, the lead resistor Rz and the integrating capacitor (sixteen 30 um units)

vrb b 0 1
xrb1 b bm 0 rppd w=1u l=292u b=0 m=1
xrb2 bm 0 0 rsil w=0.5u l=243u b=0 m=1
vrz z 0 1
xrz z 0 0 rppd w=9u l=4u b=0 m=1
vc c 0 dc 0 ac 1
xc c 0 cap_cmim w=30u l=30u m=36

.control
op
let rb_kohm = -1e-3/i(vrb)
let rz_ohm = -1/i(vrz)
print rb_kohm rz_ohm
ac lin 1 100k 100k
let c_pf = -1e12*imag(i(vc))/(2*pi*100k)
print c_pf
.endc
.end
