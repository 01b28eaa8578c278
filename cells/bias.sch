v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias with the vcm and vc2 stack} -420 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -430 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -370 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=pbias}
C {iopin.sym} -400 -310 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vc2}
T {core} -40 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 1 {name=M3A l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 1 {name=M3B l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -320 0 0 {name=M3C l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -320 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -240 0 0 {name=M3D l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -240 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -20 -350 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 120 -350 0 1 {name=l6 lab=vdd}
N -20 -290 -20 -280 {lab=n3a}
N -20 -280 -20 -270 {lab=n3a}
C {lab_pin.sym} -20 -280 0 0 {name=l7 lab=n3a}
N 120 -290 120 -280 {lab=n3c}
N 120 -280 120 -270 {lab=n3c}
C {lab_pin.sym} 120 -280 0 1 {name=l8 lab=n3c}
N -20 -210 -20 -180 {lab=pbias}
N 120 -210 120 -180 {lab=pbias}
N -20 -180 50 -180 {lab=pbias}
N 50 -180 120 -180 {lab=pbias}
N 20 -320 50 -320 {lab=pbias}
N 50 -320 80 -320 {lab=pbias}
N 20 -240 50 -240 {lab=pbias}
N 50 -240 80 -240 {lab=pbias}
N 50 -180 50 -240 {lab=pbias}
N 50 -240 50 -320 {lab=pbias}
N 50 -320 50 -380 {lab=pbias}
T {pbias reference: two stacks of two 4u/2u,
so each unit is the 4u/2u of the other mirrors
and the pair matches M4 twice as well} -380 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -320 0 1 {name=M4A l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -320 0 0 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -240 0 1 {name=M4B l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -320 0 0 {name=M4C l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -320 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -240 0 0 {name=M4D l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -240 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 380 -350 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 520 -350 0 1 {name=l14 lab=vdd}
N 380 -290 380 -280 {lab=n4a}
N 380 -280 380 -270 {lab=n4a}
C {lab_pin.sym} 380 -280 0 0 {name=l15 lab=n4a}
N 520 -290 520 -280 {lab=n4c}
N 520 -280 520 -270 {lab=n4c}
C {lab_pin.sym} 520 -280 0 1 {name=l16 lab=n4c}
N 420 -320 450 -320 {lab=pbias}
N 450 -320 480 -320 {lab=pbias}
N 420 -240 450 -240 {lab=pbias}
N 450 -240 480 -240 {lab=pbias}
N 450 -240 450 -320 {lab=pbias}
N 450 -320 450 -380 {lab=pbias}
T {matches M3} 540 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 1 {name=M2A l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 1 {name=M2B l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -20 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M2C l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -100 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -20 0 0 {name=M2D l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -20 0 1 {name=l20 lab=vss}
N -20 -180 -20 -130 {lab=pbias}
N 120 -180 120 -130 {lab=pbias}
N -20 -70 -20 -60 {lab=n2a}
N -20 -60 -20 -50 {lab=n2a}
C {lab_pin.sym} -20 -60 0 0 {name=l21 lab=n2a}
N 120 -70 120 -60 {lab=n2c}
N 120 -60 120 -50 {lab=n2c}
C {lab_pin.sym} 120 -60 0 1 {name=l22 lab=n2c}
N 20 -100 50 -100 {lab=ng}
N 50 -100 80 -100 {lab=ng}
N 20 -20 50 -20 {lab=ng}
N 50 -20 80 -20 {lab=ng}
N 50 -100 50 -60 {lab=ng}
N 50 -60 50 -20 {lab=ng}
C {lab_pin.sym} 50 -60 0 1 {name=l23 lab=ng}
N -20 10 -20 40 {lab=rs}
N 120 10 120 40 {lab=rs}
N -20 40 50 40 {lab=rs}
N 50 40 120 40 {lab=rs}
C {lab_pin.sym} -20 40 0 0 {name=l24 lab=rs}
T {k = 4 times M1; Vov near 0.55 V;
two stacks of two 2u/5u for matching} -380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 50 110 0 0 {name=RB1 w=1u l=292u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/rsil.sym} 50 220 0 0 {name=RB2 w=0.5u l=243u b=0 m=1 model=rsil body=vss spiceprefix=X}
N 50 40 50 80 {lab=rs}
N 50 140 50 165 {lab=rm}
N 50 165 50 190 {lab=rm}
C {lab_pin.sym} 50 165 0 0 {name=l25 lab=rm}
C {lab_pin.sym} 50 250 0 1 {name=l26 lab=vss}
T {sets 5 uA at typical with RB2. rppd at w = 1u
as the DAC units, so the code steps track} 80 90 0 0 0.2 0.2 {}
T {rsil, 4% of Rb. Its +3100 ppm/K lifts the coefficient
of Rb by about 125 ppm/K, which holds the trimmed f0
from 0 to 70 C (bench held). w = 0.5u, the kit's least} 80 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 1 {name=M1A l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l27 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 1 {name=M1B l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -20 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=M1C l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -100 0 1 {name=l29 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -20 0 0 {name=M1D l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -20 0 1 {name=l30 lab=vss}
N 380 -210 380 -180 {lab=ng}
N 520 -210 520 -180 {lab=ng}
N 380 -180 450 -180 {lab=ng}
N 450 -180 520 -180 {lab=ng}
N 380 -180 380 -130 {lab=ng}
N 520 -180 520 -130 {lab=ng}
N 380 -70 380 -60 {lab=n1a}
N 380 -60 380 -50 {lab=n1a}
C {lab_pin.sym} 380 -60 0 0 {name=l31 lab=n1a}
N 520 -70 520 -60 {lab=n1c}
N 520 -60 520 -50 {lab=n1c}
C {lab_pin.sym} 520 -60 0 1 {name=l32 lab=n1c}
N 420 -100 450 -100 {lab=ng}
N 450 -100 480 -100 {lab=ng}
N 420 -20 450 -20 {lab=ng}
N 450 -20 480 -20 {lab=ng}
N 450 -180 450 -100 {lab=ng}
N 450 -100 450 -20 {lab=ng}
C {lab_pin.sym} 380 10 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 520 10 0 1 {name=l34 lab=vss}
T {Vov near 1.0 V: strong inversion, so the current
goes as 1/mu and tracks the MOS resistors;
two stacks of two 0.5u/5u for matching} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -320 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -320 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 -350 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 180 -320 0 0 {name=l37 lab=en}
N 220 -290 220 -180 {lab=pbias}
N 220 -180 120 -180 {lab=pbias}
T {rail gate} 230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=M11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -100 0 1 {name=l38 lab=vss}
N 620 -130 620 -180 {lab=ng}
N 620 -180 520 -180 {lab=ng}
C {lab_pin.sym} 620 -180 0 1 {name=l39 lab=ng}
C {lab_pin.sym} 580 -100 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 620 -70 0 1 {name=l41 lab=vss}
T {rail gate} 640 -60 0 0 0.2 0.2 {}
T {start-up} 840 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -320 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -320 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 880 -350 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 840 -320 0 0 {name=l44 lab=vc2}
T {weak, the longest L that the model covers;
a few hundred nA into M7 once vc2 is up} 940 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -240 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -240 0 1 {name=l45 lab=vdd}
N 880 -290 880 -280 {lab=su}
N 880 -280 880 -270 {lab=su}
C {lab_pin.sym} 880 -280 0 1 {name=l46 lab=su}
C {lab_pin.sym} 840 -240 0 0 {name=l47 lab=enb}
T {enable switch, rail gate; below M6, so that su
rests at vdd when off instead of floating} 940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -60 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -60 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=M9 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -60 0 1 {name=l49 lab=vss}
N 880 -210 880 -160 {lab=st}
N 880 -160 880 -90 {lab=st}
N 880 -160 1020 -160 {lab=st}
N 1020 -160 1020 -90 {lab=st}
C {lab_pin.sym} 840 -60 0 0 {name=l50 lab=ng}
C {lab_pin.sym} 880 -30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 980 -60 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 1020 -30 0 1 {name=l53 lab=vss}
T {pulls st low once ng is up} 800 0 0 0 0.2 0.2 {}
T {holds st low when off} 980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -200 0 0 {name=M8 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 1 {name=l54 lab=vss}
N 1020 -160 1100 -160 {lab=st}
N 1100 -160 1100 -200 {lab=st}
N 1100 -200 1140 -200 {lab=st}
C {lab_pin.sym} 1020 -160 0 1 {name=l55 lab=st}
N 1180 -230 1180 -380 {lab=pbias}
C {lab_pin.sym} 1180 -170 0 1 {name=l56 lab=ng}
T {kick, rail gate} 1200 -160 0 0 0.2 0.2 {}
T {vc2 and vcm} 1500 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -320 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -320 0 1 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -320 0 0 {name=M13 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -320 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1520 -350 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1660 -350 0 1 {name=l60 lab=vdd}
N 1400 -380 1400 -320 {lab=pbias}
N 1400 -320 1480 -320 {lab=pbias}
N 1540 -380 1600 -380 {lab=pbias}
N 1600 -380 1600 -320 {lab=pbias}
N 1600 -320 1620 -320 {lab=pbias}
T {unit mirror, 5 uA} 1480 -270 0 0 0.2 0.2 {}
T {unit mirror, 5 uA} 1620 -270 0 0 0.2 0.2 {}
N 1520 -290 1520 -200 {lab=vc2}
N 1520 -200 1590 -200 {lab=vc2}
N 1590 -200 1660 -200 {lab=vc2}
N 1660 -290 1660 -200 {lab=vc2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 -100 0 0 {name=M14 l=6.25u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1590 -100 0 1 {name=l61 lab=vss}
N 1590 -200 1590 -160 {lab=vc2}
N 1590 -160 1590 -130 {lab=vc2}
N 1550 -100 1530 -100 {lab=vc2}
N 1530 -100 1530 -160 {lab=vc2}
N 1530 -160 1590 -160 {lab=vc2}
C {lab_pin.sym} 1520 -200 0 0 {name=l62 lab=vc2}
T {Vov2 above 0.25 V at ff, 0 C; L as in the MRCs;
two fingers, as the model ends at W = 10 um} 1610 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 60 0 0 {name=M15 l=2u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1590 60 0 1 {name=l63 lab=vss}
N 1590 -70 1590 0 {lab=vcm}
N 1590 0 1590 30 {lab=vcm}
N 1550 60 1530 60 {lab=vcm}
N 1530 60 1530 0 {lab=vcm}
N 1530 0 1590 0 {lab=vcm}
C {lab_pin.sym} 1590 90 0 1 {name=l64 lab=vss}
T {vcm near 0.8 V; two fingers} 1480 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=M16 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -100 0 1 {name=l65 lab=vss}
N 1660 -200 2020 -200 {lab=vc2}
N 2020 -200 2020 -130 {lab=vc2}
C {lab_pin.sym} 1980 -100 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 2020 -70 0 1 {name=l67 lab=vss}
T {rail gate} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 60 0 0 {name=M17 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 60 0 1 {name=l68 lab=vss}
N 1590 0 2020 0 {lab=vcm}
N 2020 0 2020 30 {lab=vcm}
C {lab_pin.sym} 2020 0 0 1 {name=l69 lab=vcm}
C {lab_pin.sym} 1980 60 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 2020 90 0 1 {name=l71 lab=vss}
T {rail gate} 2040 100 0 0 0.2 0.2 {}
N 50 -380 450 -380 {lab=pbias}
N 450 -380 1180 -380 {lab=pbias}
N 1180 -380 1400 -380 {lab=pbias}
N 1400 -380 1540 -380 {lab=pbias}
C {lab_pin.sym} 1540 -380 0 1 {name=l72 lab=pbias}
