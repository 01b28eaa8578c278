* RISBI supply ramp with en high: every OTA output common mode must come to vcm
.include ../spice/risbi.spice

vsup vdd 0 pwl(0 0 10u {vdd})
ren vdd en 1k
vcode codes 0 0
rc0 codes code0 10k
rc1 vdd code1 10k
rc2 vdd code2 10k
rc3 vdd code3 10k
rc4 vdd code4 10k
rc5 codes code5 10k

* pad and ESD capacitance of every pin
cen en 0 1p
cc0 code0 0 1p
cc1 code1 0 1p
cc2 code2 0 1p
cc3 code3 0 1p
cc4 code4 0 1p
cc5 code5 0 1p

* input common mode follows vcm
ecm incm 0 vcm 0 1
rsp incm inp 1k
rsn incm inn 1k
clp outp 0 1p
cln outn 0 1p
* While the supply is low, nodes that only leakage holds leave the matrix ill-conditioned: at slow, 0 C,
* Sparse 1.3 spent 301 of 361 s refactoring it. A 1 Tohm shunt at every node, far below any conductance that
* matters here, keeps it regular (44 s); cm_error_mv moved from 0.899 to 0.889 mV (the deck of the CI run of
* 0da623b at that corner, run alone with each; doc/failures.rst, "CI over its 20 minutes").
.options rshunt=1e12

xdut vdd 0 en code0 code1 code2 code3 code4 code5 inp inn outp outn vcm risbi

.tran 0.1u 150u
.meas tran vcm_end find v(vcm) at=150u
.meas tran cm_x1 find par('(v(xdut.x1p)+v(xdut.x1n))/2') at=150u
.meas tran cm_y1 find par('(v(xdut.xres1.yp)+v(xdut.xres1.yn))/2') at=150u
.meas tran cm_x2 find par('(v(xdut.x2p)+v(xdut.x2n))/2') at=150u
.meas tran cm_y2 find par('(v(xdut.xres2.yp)+v(xdut.xres2.yn))/2') at=150u
.meas tran cm_x3 find par('(v(outp)+v(outn))/2') at=150u
.meas tran cm_y3 find par('(v(xdut.xres3.yp)+v(xdut.xres3.yn))/2') at=150u
.meas tran cm_error_mv param='1e3*max(max(max(abs(cm_x1-vcm_end),abs(cm_y1-vcm_end)),max(abs(cm_x2-vcm_end),abs(cm_y2-vcm_end))),max(abs(cm_x3-vcm_end),abs(cm_y3-vcm_end)))'
.end
