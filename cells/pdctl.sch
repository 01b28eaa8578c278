v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable buffer and delayed reset release} -220 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=en}
C {iopin.sym} -200 -30 0 0 {name=p4 lab=pbias}
C {iopin.sym} -200 0 0 0 {name=p5 lab=enb}
C {iopin.sym} -200 30 0 0 {name=p6 lab=rstb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=sp1}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {rail gate} -20 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=sp1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=a}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vdd}
T {rail gate} -20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=sp1}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=a}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vdd}
T {hysteresis} 280 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=a}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=sn1}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=vss}
T {rail gate} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=M5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=sn1}
C {lab_pin.sym} -20 700 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 730 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l20 lab=vss}
T {rail gate} -20 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 700 0 0 {name=M6 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 280 700 0 0 {name=l22 lab=a}
C {lab_pin.sym} 320 730 0 1 {name=l23 lab=sn1}
C {lab_pin.sym} 320 700 0 1 {name=l24 lab=vss}
T {hysteresis} 280 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=a}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=b}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=vdd}
T {rail gate} 580 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=b}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=a}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=vss}
T {rail gate} 580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=M9 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l34 lab=b}
C {lab_pin.sym} 920 -170 0 1 {name=l35 lab=enb}
C {lab_pin.sym} 920 -200 0 1 {name=l36 lab=vdd}
T {drives every power-down gate} 880 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M10 l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l37 lab=enb}
C {lab_pin.sym} 880 100 0 0 {name=l38 lab=b}
C {lab_pin.sym} 920 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l40 lab=vss}
T {drives every power-down gate} 880 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M11A l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 1220 -370 0 1 {name=l91 lab=m11_1}
C {lab_pin.sym} 1220 -400 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M11B l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l93 lab=m11_1}
C {lab_pin.sym} 1180 -200 0 0 {name=l94 lab=pbias}
C {lab_pin.sym} 1220 -170 0 1 {name=l43 lab=tc}
C {lab_pin.sym} 1220 -200 0 1 {name=l44 lab=vdd}
T {about 1/50 of the unit mirror; two 6 um
devices in series, as the model ends at L = 10 um} 1180 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=M12 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l45 lab=tc}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 1220 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l48 lab=vss}
T {discharge, rail gate} 1180 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l49 lab=tc}
C {lab_pin.sym} 1200 430 0 1 {name=l50 lab=vss}
T {timing cap; rstb rises about 17 us after en at typical
and at least 5 us after vcm, vc2 and vc1 settle at every
corner, at 0 and 70 C (bench bias, rst_margin_us)} 1180 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l52 lab=tc}
C {lab_pin.sym} 1520 -170 0 1 {name=l53 lab=sp2}
C {lab_pin.sym} 1520 -200 0 1 {name=l54 lab=vdd}
T {rail gate} 1480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l55 lab=sp2}
C {lab_pin.sym} 1480 100 0 0 {name=l56 lab=tc}
C {lab_pin.sym} 1520 130 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 1520 100 0 1 {name=l58 lab=vdd}
T {rail gate} 1480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l59 lab=sp2}
C {lab_pin.sym} 1780 -200 0 0 {name=l60 lab=dn}
C {lab_pin.sym} 1820 -170 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l62 lab=vdd}
T {hysteresis} 1780 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=M16 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l63 lab=dn}
C {lab_pin.sym} 1480 400 0 0 {name=l64 lab=tc}
C {lab_pin.sym} 1520 430 0 1 {name=l65 lab=sn2}
C {lab_pin.sym} 1520 400 0 1 {name=l66 lab=vss}
T {rail gate} 1480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=M17 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l67 lab=sn2}
C {lab_pin.sym} 1480 700 0 0 {name=l68 lab=tc}
C {lab_pin.sym} 1520 730 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1520 700 0 1 {name=l70 lab=vss}
T {rail gate} 1480 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 700 0 0 {name=M18 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l72 lab=dn}
C {lab_pin.sym} 1820 730 0 1 {name=l73 lab=sn2}
C {lab_pin.sym} 1820 700 0 1 {name=l74 lab=vss}
T {hysteresis} 1780 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -200 0 0 {name=M19 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2080 -200 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 2120 -170 0 1 {name=l77 lab=nx}
C {lab_pin.sym} 2120 -200 0 1 {name=l78 lab=vdd}
T {drives 1 pF of reset gates} 2080 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=M20 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l79 lab=nx}
C {lab_pin.sym} 2080 100 0 0 {name=l80 lab=dn}
C {lab_pin.sym} 2120 130 0 1 {name=l81 lab=rstb}
C {lab_pin.sym} 2120 100 0 1 {name=l82 lab=vdd}
T {drives 1 pF of reset gates} 2080 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=M21 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l83 lab=rstb}
C {lab_pin.sym} 2380 100 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 2420 130 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=l86 lab=vss}
T {rail gate} 2380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=M22 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l87 lab=rstb}
C {lab_pin.sym} 2380 400 0 0 {name=l88 lab=dn}
C {lab_pin.sym} 2420 430 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=l90 lab=vss}
T {rail gate} 2380 450 0 0 0.2 0.2 {}
