v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -400 0 0 {name=p0 lab=INA}
C {iopin.sym} -1100 -380 0 0 {name=p1 lab=INB}
C {iopin.sym} -1100 -360 0 0 {name=p2 lab=OUTA}
C {iopin.sym} -1100 -340 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -1100 -320 0 0 {name=p4 lab=BIAS}
C {iopin.sym} -1100 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -1100 -280 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=MBIAS l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -280 -430 -280 -450 {}
C {lab_pin.sym} -280 -450 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -280 -370 -280 -350 {}
C {lab_pin.sym} -280 -350 0 1 {name=l2 sig_type=std_logic lab=BIAS}
N -320 -400 -340 -400 {}
C {lab_pin.sym} -340 -400 0 0 {name=l3 sig_type=std_logic lab=BIAS}
N -280 -400 -280 -430 {}
T {diode for the 50 nA from iref} -360 -338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MTAIL l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -430 120 -450 {}
C {lab_pin.sym} 120 -450 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 120 -370 120 -350 {}
C {lab_pin.sym} 120 -350 0 1 {name=l5 sig_type=std_logic lab=tail}
N 80 -400 60 -400 {}
C {lab_pin.sym} 60 -400 0 0 {name=l6 sig_type=std_logic lab=BIAS}
N 120 -400 120 -430 {}
T {4 units of MBIAS, 200 nA tail} 40 -338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MPA l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N -280 -230 -280 -250 {}
C {lab_pin.sym} -280 -250 0 1 {name=l7 sig_type=std_logic lab=tail}
N -280 -170 -280 -150 {}
C {lab_pin.sym} -280 -150 0 1 {name=l8 sig_type=std_logic lab=OUTA}
N -320 -200 -340 -200 {}
C {lab_pin.sym} -340 -200 0 0 {name=l9 sig_type=std_logic lab=INA}
N -280 -200 -280 -230 {}
T {W/L 400, 100 um2, weak inversion} -360 -138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPB l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -230 520 -250 {}
C {lab_pin.sym} 520 -250 0 1 {name=l10 sig_type=std_logic lab=tail}
N 520 -170 520 -150 {}
C {lab_pin.sym} 520 -150 0 1 {name=l11 sig_type=std_logic lab=OUTB}
N 480 -200 460 -200 {}
C {lab_pin.sym} 460 -200 0 0 {name=l12 sig_type=std_logic lab=INB}
N 520 -200 520 -230 {}
T {bulk on tail: 4 Vt headroom at ss 1.08 V 0 C} 440 -138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MKA l=1u w=15u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 -30 -280 -50 {}
C {lab_pin.sym} -280 -50 0 1 {name=l13 sig_type=std_logic lab=OUTA}
N -280 30 -280 50 {}
C {lab_pin.sym} -280 50 0 1 {name=l14 sig_type=std_logic lab=cascode_a}
N -320 0 -340 0 {}
C {lab_pin.sym} -340 0 0 0 {name=l15 sig_type=std_logic lab=OUTA}
N -280 0 -220 0 {}
C {lab_pin.sym} -220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {self-cascode top, keeps MLA drain near 3 Vt} -360 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MKB l=1u w=15u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -30 520 -50 {}
C {lab_pin.sym} 520 -50 0 1 {name=l17 sig_type=std_logic lab=OUTB}
N 520 30 520 50 {}
C {lab_pin.sym} 520 50 0 1 {name=l18 sig_type=std_logic lab=cascode_b}
N 480 0 460 0 {}
C {lab_pin.sym} 460 0 0 0 {name=l19 sig_type=std_logic lab=OUTB}
N 520 0 580 0 {}
C {lab_pin.sym} 580 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {self-cascode top} 440 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 160 0 0 {name=MLA l=6u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 130 -280 110 {}
C {lab_pin.sym} -280 110 0 1 {name=l21 sig_type=std_logic lab=cascode_a}
N -280 190 -280 210 {}
C {lab_pin.sym} -280 210 0 1 {name=l22 sig_type=std_logic lab=VSS}
N -320 160 -340 160 {}
C {lab_pin.sym} -340 160 0 0 {name=l23 sig_type=std_logic lab=OUTA}
N -280 160 -280 190 {}
T {4 units of 2.5u x 6u, 60 um2 for matching} -360 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MLB l=6u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 130 520 110 {}
C {lab_pin.sym} 520 110 0 1 {name=l24 sig_type=std_logic lab=cascode_b}
N 520 190 520 210 {}
C {lab_pin.sym} 520 210 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 480 160 460 160 {}
C {lab_pin.sym} 460 160 0 0 {name=l26 sig_type=std_logic lab=OUTB}
N 520 160 520 190 {}
T {4 units of 2.5u x 6u} 440 222 0 0 0.2 0.2 {}
T {BIAS AND TAIL} -400 -520 0 0 0.3 0.3 {}
T {PMOS PAIR} -400 -320 0 0 0.3 0.3 {}
T {SELF-CASCODE DIODE LOADS} -400 -120 0 0 0.3 0.3 {}
