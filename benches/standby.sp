* RISBI power-down current, from power-up and after a burst
.include ../spice/risbi.spice

* Pins come from 3.3 V logic or from vdd. The code is held at 63, since its high pins leak the most.
.param pin_v={vdd}

* Supply and pins rise from zero in 10 us. en is low from power-up, high for a 200 us burst, then low again.
vsup vdd 0 pwl(0 0 10u {vdd})
ven ens 0 pwl(0 0 200u 0 200.1u {pin_v} 400u {pin_v} 400.1u 0)
ren ens en 1k
vcode codes 0 pwl(0 0 10u {pin_v})
rc0 codes code0 10k
rc1 codes code1 10k
rc2 codes code2 10k
rc3 codes code3 10k
rc4 codes code4 10k
rc5 codes code5 10k

* pad and ESD capacitance of every pin
cen en 0 1p
cc0 code0 0 1p
cc1 code1 0 1p
cc2 code2 0 1p
cc3 code3 0 1p
cc4 code4 0 1p
cc5 code5 0 1p

* the stage ahead stays powered, so the inputs sit at its common mode
vin ins 0 0.85
rsp ins inp 1k
rsn ins inn 1k
clp outp 0 1p
cln outn 0 1p
xdut vdd 0 en code0 code1 code2 code3 code4 code5 inp inn outp outn vcm risbi

* With everything off most nodes are held only by leakage of femtoamperes, and at ss transistors with bcs
* passives at 0 C Newton finds no operating point, even at zero supply. The run therefore starts every node
* at zero (uic) and powers up as the chip does. A 1 Pohm shunt at every node keeps the leakage-held nodes
* defined, and its current (a few fA per node) is far under the nanoamperes measured here.
.options rshunt=1e15

.tran 1u 700u uic
.meas tran idd_cold_na avg par('-i(vsup)*1e9') from=100u to=200u
.meas tran idd_on_ua avg par('-i(vsup)*1e6') from=350u to=400u
.meas tran idd_after_na avg par('-i(vsup)*1e9') from=600u to=700u
.meas tran idd_na param='max(idd_cold_na,idd_after_na)'
.end
