* RISBI power-down current
.include ../spice/risbi.spice

vsup vdd 0 {vdd}
ven ens 0 0
ren ens en 1k
vcode codes 0 0
rc0 codes code0 10k
rc1 codes code1 10k
rc2 codes code2 10k
rc3 codes code3 10k
rc4 codes code4 10k
rc5 codes code5 10k

* the stage ahead stays powered, so the inputs sit at its common mode
vin ins 0 0.85
rsp ins inp 1k
rsn ins inn 1k
clp outp 0 1p
cln outn 0 1p
xdut vdd 0 en code0 code1 code2 code3 code4 code5 inp inn outp outn vcm risbi

.tran 1u 300u
.meas tran idd_na avg par('-i(vsup)*1e9') from=200u to=300u
.end
