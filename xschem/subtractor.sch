v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -940 -560 0 0 {name=p0 lab=INA}
C {iopin.sym} -940 -530 0 0 {name=p1 lab=INB}
C {iopin.sym} -940 -500 0 0 {name=p2 lab=OUTA}
C {iopin.sym} -940 -470 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -940 -440 0 0 {name=p4 lab=BIAS}
C {iopin.sym} -940 -410 0 0 {name=p5 lab=VDD}
C {iopin.sym} -940 -380 0 0 {name=p6 lab=VSS}
T {BIAS AND TAIL} -760 -480 0 0 0.3 0.3 {}
T {PMOS PAIR} -760 -280 0 0 0.3 0.3 {}
T {SELF-CASCODE DIODE LOADS} -760 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -400 0 1 {name=MBIAS l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -400 0 0 {name=MTAIL l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -200 0 0 {name=MPA l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 1 {name=MPB l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 0 0 0 {name=MKA l=1u w=15u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 1 {name=MKB l=1u w=15u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 200 0 0 {name=MLA l=6u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 1 {name=MLB l=6u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -450 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -450 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 -330 0 0 {name=l3 sig_type=std_logic lab=BIAS}
C {lab_wire.sym} 0 -320 1 0 {name=l4 sig_type=std_logic lab=tail}
C {lab_pin.sym} -340 -200 0 0 {name=l5 sig_type=std_logic lab=INA}
C {lab_pin.sym} 340 -200 0 1 {name=l6 sig_type=std_logic lab=INB}
C {lab_pin.sym} -380 -100 0 0 {name=l7 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 380 -100 0 1 {name=l8 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} -190 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 190 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -240 140 1 0 {name=l11 sig_type=std_logic lab=cascode_a}
C {lab_wire.sym} 240 140 1 0 {name=l12 sig_type=std_logic lab=cascode_b}
C {lab_pin.sym} -240 250 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 250 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {diode for the 50 nA from iref} -230 -425 0 1 0.2 0.2 {}
T {4 units of MBIAS, 200 nA tail} 40 -425 0 0 0.2 0.2 {}
T {W/L 400, 100 um2, weak inversion} -300 -255 0 1 0.2 0.2 {}
T {bulk on tail, for 4 Vt of headroom
at ss, 1.08 V and 0 C} 300 -265 0 0 0.2 0.2 {}
T {self-cascode top, keeps
MLA drain near 3 Vt} -340 -40 0 1 0.2 0.2 {}
T {self-cascode top} 340 -30 0 0 0.2 0.2 {}
T {4 units of 2.5u x 6u,
60 um2 for matching} -340 160 0 1 0.2 0.2 {}
T {4 units of 2.5u x 6u} 340 170 0 0 0.2 0.2 {}
N -200 -450 -200 -430 {}
N -200 -430 -200 -400 {}
N 0 -450 0 -430 {}
N 0 -430 0 -400 {}
N -160 -400 -100 -400 {}
N -100 -400 -40 -400 {}
N -100 -400 -100 -330 {}
N -200 -370 -200 -330 {}
N -200 -330 -100 -330 {}
N -260 -330 -200 -330 {}
N 0 -370 0 -280 {}
N -240 -280 0 -280 {}
N 0 -280 240 -280 {}
N -240 -280 -240 -230 {}
N -240 -230 -240 -200 {}
N 240 -280 240 -230 {}
N 240 -230 240 -200 {}
N -340 -200 -280 -200 {}
N 280 -200 340 -200 {}
N -240 -170 -240 -100 {}
N -240 -100 -240 -30 {}
N -320 -100 -240 -100 {}
N -380 -100 -320 -100 {}
N -320 -100 -320 0 {}
N -320 0 -280 0 {}
N -320 0 -320 200 {}
N -320 200 -280 200 {}
N -240 0 -190 0 {}
N -240 30 -240 170 {}
N -240 200 -240 230 {}
N -240 230 -240 250 {}
N 240 -170 240 -100 {}
N 240 -100 240 -30 {}
N 240 -100 320 -100 {}
N 320 -100 380 -100 {}
N 320 -100 320 0 {}
N 280 0 320 0 {}
N 320 0 320 200 {}
N 280 200 320 200 {}
N 190 0 240 0 {}
N 240 30 240 170 {}
N 240 200 240 230 {}
N 240 230 240 250 {}
