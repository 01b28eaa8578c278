v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable buffer and delayed reset release} -420 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -430 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -370 0 0 {name=p4 lab=pbias}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=enb}
C {iopin.sym} -400 -310 0 0 {name=p6 lab=rstb}
T {enable buffer} -60 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -240 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -140 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=M4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -160 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 1 {name=l5 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=M6 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 180 -130 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 180 -30 0 1 {name=l10 lab=vdd}
N -20 -240 -60 -240 {lab=en}
N -60 -240 -60 -140 {lab=en}
N -60 -140 -60 -80 {lab=en}
N -60 -80 -60 -20 {lab=en}
N -60 -20 -60 80 {lab=en}
N -60 80 -20 80 {lab=en}
N -20 -140 -60 -140 {lab=en}
N -20 -20 -60 -20 {lab=en}
N 20 -210 20 -190 {lab=sp1}
N 20 -190 20 -170 {lab=sp1}
N 20 -190 180 -190 {lab=sp1}
N 20 10 20 30 {lab=sn1}
N 20 30 20 50 {lab=sn1}
N 20 30 180 30 {lab=sn1}
N 20 -110 20 -80 {lab=a}
N 20 -80 20 -50 {lab=a}
N 20 -80 120 -80 {lab=a}
N 120 -80 220 -80 {lab=a}
N 220 -80 320 -80 {lab=a}
C {lab_wire.sym} 220 -80 0 0 {name=l11 sig_type=std_logic lab=a}
N 140 -160 120 -160 {lab=a}
N 120 -160 120 -80 {lab=a}
N 140 0 120 0 {lab=a}
N 120 0 120 -80 {lab=a}
T {rail gate} 60 -250 0 0 0.2 0.2 {}
T {rail gate} 60 -150 0 0 0.2 0.2 {}
T {rail gate} 60 -10 0 0 0.2 0.2 {}
T {rail gate} 60 90 0 0 0.2 0.2 {}
T {hysteresis} 200 -200 0 0 0.2 0.2 {}
T {hysteresis} 200 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -80 0 0 {name=l12 lab=en}
C {lab_pin.sym} 20 -190 0 0 {name=l13 lab=sp1}
C {lab_pin.sym} 20 30 0 0 {name=l14 lab=sn1}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -140 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -140 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -20 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -20 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 380 -170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 10 0 1 {name=l18 lab=vss}
N 340 -140 320 -140 {lab=a}
N 320 -140 320 -80 {lab=a}
N 320 -80 320 -20 {lab=a}
N 320 -20 340 -20 {lab=a}
N 380 -110 380 -80 {lab=b}
N 380 -80 380 -50 {lab=b}
N 380 -80 440 -80 {lab=b}
N 440 -80 480 -80 {lab=b}
C {lab_wire.sym} 440 -80 0 0 {name=l19 sig_type=std_logic lab=b}
T {rail gate} 420 -150 0 0 0.2 0.2 {}
T {rail gate} 420 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -140 0 0 {name=M9 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -140 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -20 0 0 {name=M10 l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -20 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 540 -170 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 540 10 0 1 {name=l23 lab=vss}
N 500 -140 480 -140 {lab=b}
N 480 -140 480 -80 {lab=b}
N 480 -80 480 -20 {lab=b}
N 480 -20 500 -20 {lab=b}
N 540 -110 540 -80 {lab=enb}
N 540 -80 540 -50 {lab=enb}
N 540 -80 600 -80 {lab=enb}
N 600 -80 640 -80 {lab=enb}
C {lab_wire.sym} 600 -80 0 0 {name=l24 sig_type=std_logic lab=enb}
T {drives every power-down gate} 580 -150 0 0 0.2 0.2 {}
T {drives every power-down gate} 580 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -80 0 1 {name=l25 lab=enb}
T {reset delay} 900 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -240 0 0 {name=M11A l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -240 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -140 0 0 {name=M11B l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -140 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l28 lab=vdd}
N 880 -240 860 -240 {lab=pbias}
N 860 -240 860 -190 {lab=pbias}
N 860 -190 860 -140 {lab=pbias}
N 860 -140 880 -140 {lab=pbias}
C {lab_pin.sym} 860 -190 0 0 {name=l29 lab=pbias}
N 920 -210 920 -190 {lab=m11_1}
N 920 -190 920 -170 {lab=m11_1}
C {lab_pin.sym} 920 -190 0 1 {name=l30 lab=m11_1}
T {about 1/50 of the unit mirror; two 6 um
devices in series, as the model ends at L = 10 um} 960 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 40 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l31 lab=vss}
T {timing cap; rstb rises about 17 us after en at typical
and at least 5 us after vcm, vc2 and vc1 settle at every
corner, at 0 and 70 C (bench bias, rst_margin_us)} 940 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -20 0 0 {name=M12 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -20 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1040 -20 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 1080 10 0 1 {name=l34 lab=vss}
T {discharge, rail gate} 1100 10 0 0 0.2 0.2 {}
N 920 -110 920 -80 {lab=tc}
N 920 -80 920 10 {lab=tc}
N 920 -80 1080 -80 {lab=tc}
N 1080 -80 1080 -50 {lab=tc}
N 1080 -80 1300 -80 {lab=tc}
C {lab_pin.sym} 920 -80 0 0 {name=l35 lab=tc}
T {reset release} 1300 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -240 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -240 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -140 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -140 0 1 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -20 0 0 {name=M16 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -20 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 80 0 0 {name=M17 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 80 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -160 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -160 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 0 0 0 {name=M18 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1380 -270 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1380 110 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1540 -130 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1540 -30 0 1 {name=l45 lab=vdd}
N 1340 -240 1300 -240 {lab=tc}
N 1300 -240 1300 -140 {lab=tc}
N 1300 -140 1300 -80 {lab=tc}
N 1300 -80 1300 -20 {lab=tc}
N 1300 -20 1300 80 {lab=tc}
N 1300 80 1340 80 {lab=tc}
N 1340 -140 1300 -140 {lab=tc}
N 1340 -20 1300 -20 {lab=tc}
N 1380 -210 1380 -190 {lab=sp2}
N 1380 -190 1380 -170 {lab=sp2}
N 1380 -190 1540 -190 {lab=sp2}
N 1380 10 1380 30 {lab=sn2}
N 1380 30 1380 50 {lab=sn2}
N 1380 30 1540 30 {lab=sn2}
N 1380 -110 1380 -80 {lab=dn}
N 1380 -80 1380 -50 {lab=dn}
N 1380 -80 1480 -80 {lab=dn}
N 1480 -80 1580 -80 {lab=dn}
N 1580 -80 1680 -80 {lab=dn}
C {lab_wire.sym} 1580 -80 0 0 {name=l46 sig_type=std_logic lab=dn}
N 1500 -160 1480 -160 {lab=dn}
N 1480 -160 1480 -80 {lab=dn}
N 1500 0 1480 0 {lab=dn}
N 1480 0 1480 -80 {lab=dn}
T {rail gate} 1420 -250 0 0 0.2 0.2 {}
T {rail gate} 1420 -150 0 0 0.2 0.2 {}
T {rail gate} 1420 -10 0 0 0.2 0.2 {}
T {rail gate} 1420 90 0 0 0.2 0.2 {}
T {hysteresis} 1560 -200 0 0 0.2 0.2 {}
T {hysteresis} 1560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -190 0 0 {name=l47 lab=sp2}
C {lab_pin.sym} 1380 30 0 0 {name=l48 lab=sn2}
T {rstb driver} 1740 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -240 0 0 {name=M19 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -240 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -140 0 0 {name=M20 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -140 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -20 0 0 {name=M21 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -20 0 1 {name=l51 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -20 0 0 {name=M22 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -20 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1820 -270 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 -240 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 1780 -20 0 0 {name=l55 lab=enb}
C {lab_pin.sym} 1820 10 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1980 10 0 1 {name=l57 lab=vss}
N 1820 -210 1820 -190 {lab=nx}
N 1820 -190 1820 -170 {lab=nx}
C {lab_pin.sym} 1820 -190 0 1 {name=l58 lab=nx}
N 1820 -110 1820 -80 {lab=rstb}
N 1820 -80 1820 -50 {lab=rstb}
N 1820 -80 1980 -80 {lab=rstb}
N 1980 -80 1980 -50 {lab=rstb}
N 1980 -80 2100 -80 {lab=rstb}
C {lab_pin.sym} 2100 -80 0 1 {name=l59 lab=rstb}
N 1680 -80 1720 -80 {lab=dn}
N 1720 -80 1720 -140 {lab=dn}
N 1720 -140 1780 -140 {lab=dn}
N 1720 -80 1720 40 {lab=dn}
N 1720 40 1920 40 {lab=dn}
N 1920 40 1920 -20 {lab=dn}
N 1920 -20 1940 -20 {lab=dn}
C {lab_pin.sym} 1720 -80 0 0 {name=l60 lab=dn}
T {drives 1 pF of reset gates} 1860 -250 0 0 0.2 0.2 {}
T {drives 1 pF of reset gates} 1860 -150 0 0 0.2 0.2 {}
T {rail gate} 1860 -10 0 0 0.2 0.2 {}
T {rail gate} 2000 10 0 0 0.2 0.2 {}
T {wiring} -60 260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -40 380 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -40 350 0 1 {name=l900 lab=a}
C {lab_pin.sym} -40 410 0 1 {name=l901 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 380 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 80 350 0 1 {name=l902 lab=b}
C {lab_pin.sym} 80 410 0 1 {name=l903 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 380 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 350 0 1 {name=l904 lab=sp1}
C {lab_pin.sym} 200 410 0 1 {name=l905 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 380 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l906 lab=sn1}
C {lab_pin.sym} 320 410 0 1 {name=l907 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 380 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 440 350 0 1 {name=l908 lab=dn}
C {lab_pin.sym} 440 410 0 1 {name=l909 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 380 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 350 0 1 {name=l910 lab=sp2}
C {lab_pin.sym} 560 410 0 1 {name=l911 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 380 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 350 0 1 {name=l912 lab=sn2}
C {lab_pin.sym} 680 410 0 1 {name=l913 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 380 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 350 0 1 {name=l914 lab=nx}
C {lab_pin.sym} 800 410 0 1 {name=l915 lab=vss}
T {about 50 um of Metal1 on each internal node of the enable buffer and the reset release;
with device capacitance alone, Newton stopped as a trigger began to regenerate} -60 440 0 0 0.2 0.2 {}
