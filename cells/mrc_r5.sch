v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Czarnul cross-coupled MOS resistor, 5 R0 per side} -260 -200 0 0 0.4 0.4 {}
T {Each device is a stack of two devices on one gate, because the model ends at L = 10 um. W = 2.22 um and
L = 15.645 um in all put the input resistor at 5.143 R0 (bench mrc at typical, ratio5), which centres the
300 mVpp tone after wake-up between the ends of the input range on the 25 ns step: +0.989 dB at slow with
vcm - 50 mV from a stiff source (bench lowtone) and -0.988 dB at fast with vcm + 50 mV through 1 kohm (bench
wake), in the CI run of 658dcf8. The stack is 7.825 um on the outer pin and 7.82 um on the summing node; one
5 nm grid step on one device moved the tone by 0.003 dB at slow and fast (runs at cb557b5 on the 100 ns
step, 7.81 um on both against 7.81 and 7.805 um), the finest step of the centre. The length keeps
the channel RC negligible, W L = 35 um^2. At the operating point of bench lowcm's decks at the trimmed code
(circuit of 658dcf8, input at vcm -/+ 50 mV) every device is in triode: VDSAT - VDS is at least 0.21 V, on
the VC2 devices at slow with vcm + 50 mV (Vov 0.27 V), and VGS at most 1.60 V} -260 800 0 0 0.25 0.25 {}
N -160 0 -100 0 {lab=ap}
N -100 0 -30 0 {lab=ap}
N -100 0 -100 200 {lab=ap}
N -100 200 -30 200 {lab=ap}
N -160 600 -100 600 {lab=an}
N -100 600 -30 600 {lab=an}
N -100 400 -100 600 {lab=an}
N -100 400 -30 400 {lab=an}
N 170 0 270 0 {lab=bp}
N 270 0 330 0 {lab=bp}
N 270 0 270 400 {lab=bp}
N 170 400 270 400 {lab=bp}
N 170 600 230 600 {lab=bn}
N 230 600 330 600 {lab=bn}
N 230 200 230 600 {lab=bn}
N 170 200 230 200 {lab=bn}
N 0 -80 0 0 {lab=vss}
N 0 40 0 60 {lab=vc1}
N 30 0 110 0 {lab=m1_1}
N 140 -80 140 0 {lab=vss}
N 140 40 140 60 {lab=vc1}
N 0 -80 140 -80 {lab=vss}
N -40 60 0 60 {lab=vc1}
N 0 60 140 60 {lab=vc1}
N 0 520 0 600 {lab=vss}
N 0 640 0 660 {lab=vc1}
N 30 600 110 600 {lab=m2_1}
N 140 520 140 600 {lab=vss}
N 140 640 140 660 {lab=vc1}
N 0 520 140 520 {lab=vss}
N -40 660 0 660 {lab=vc1}
N 0 660 140 660 {lab=vc1}
N 0 120 0 200 {lab=vss}
N 0 240 0 260 {lab=vc2}
N 30 200 110 200 {lab=m3_1}
N 140 120 140 200 {lab=vss}
N 140 240 140 260 {lab=vc2}
N 0 120 140 120 {lab=vss}
N -40 260 0 260 {lab=vc2}
N 0 260 140 260 {lab=vc2}
N 0 320 0 400 {lab=vss}
N 0 440 0 460 {lab=vc2}
N 30 400 110 400 {lab=m4_1}
N 140 320 140 400 {lab=vss}
N 140 440 140 460 {lab=vc2}
N 0 320 140 320 {lab=vss}
N -40 460 0 460 {lab=vc2}
N 0 460 140 460 {lab=vc2}
C {iopin.sym} -160 0 0 1 {name=p1 lab=ap}
C {iopin.sym} -160 600 0 1 {name=p2 lab=an}
C {iopin.sym} 330 0 0 0 {name=p3 lab=bp}
C {iopin.sym} 330 600 0 0 {name=p4 lab=bn}
C {iopin.sym} -160 700 0 1 {name=p5 lab=vc1}
C {iopin.sym} -160 730 0 1 {name=p6 lab=vc2}
C {iopin.sym} -160 760 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 3 0 {name=M1A l=7.825u w=2.22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 20 3 0 {name=M1B l=7.82u w=2.22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 100 0 0 0 {name=l1 lab=m1_1}
C {lab_pin.sym} 0 -80 1 0 {name=l2 lab=vss}
C {lab_pin.sym} -40 60 0 0 {name=l3 lab=vc1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 3 0 {name=M2A l=7.825u w=2.22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 620 3 0 {name=M2B l=7.82u w=2.22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 100 600 0 0 {name=l4 lab=m2_1}
C {lab_pin.sym} 0 520 1 0 {name=l5 lab=vss}
C {lab_pin.sym} -40 660 0 0 {name=l6 lab=vc1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 3 0 {name=M3A l=7.825u w=2.22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 220 3 0 {name=M3B l=7.82u w=2.22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 100 200 0 0 {name=l7 lab=m3_1}
C {lab_pin.sym} 0 120 1 0 {name=l8 lab=vss}
C {lab_pin.sym} -40 260 0 0 {name=l9 lab=vc2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 3 0 {name=M4A l=7.825u w=2.22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 420 3 0 {name=M4B l=7.82u w=2.22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 100 400 0 0 {name=l10 lab=m4_1}
C {lab_pin.sym} 0 320 1 0 {name=l11 lab=vss}
C {lab_pin.sym} -40 460 0 0 {name=l12 lab=vc2}
