v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -400 0 0 {name=p0 lab=INA}
C {iopin.sym} -1000 -380 0 0 {name=p1 lab=INB}
C {iopin.sym} -1000 -360 0 0 {name=p2 lab=OUTA}
C {iopin.sym} -1000 -340 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -1000 -320 0 0 {name=p4 lab=BIAS}
C {iopin.sym} -1000 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -1000 -280 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=MBIAS l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -400 0 0 {name=l2 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} -280 -370 0 1 {name=l3 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} -280 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {diode for the 50 nA from iref} -230 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MTAIL l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -400 0 0 {name=l6 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 120 -370 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {4 units of MBIAS, 200 nA tail} 170 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MPA l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 -200 0 0 {name=l10 sig_type=std_logic lab=INA}
C {lab_pin.sym} -280 -170 0 1 {name=l11 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -280 -200 0 1 {name=l12 sig_type=std_logic lab=tail}
T {W/L 400, 100 um2, weak inversion} -230 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPB l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 -200 0 0 {name=l14 sig_type=std_logic lab=INB}
C {lab_pin.sym} 520 -170 0 1 {name=l15 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 520 -200 0 1 {name=l16 sig_type=std_logic lab=tail}
T {bulk on tail: 4 Vt headroom at ss 1.08 V 0 C} 570 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MKA l=1u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l17 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -320 0 0 0 {name=l18 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -280 30 0 1 {name=l19 sig_type=std_logic lab=cascode_a}
C {lab_pin.sym} -280 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {self-cascode top, keeps MLA drain near 3 Vt} -230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MKB l=1u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 520 30 0 1 {name=l23 sig_type=std_logic lab=cascode_b}
C {lab_pin.sym} 520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {self-cascode top} 570 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 160 0 0 {name=MLA l=6u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 130 0 1 {name=l25 sig_type=std_logic lab=cascode_a}
C {lab_pin.sym} -320 160 0 0 {name=l26 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -280 190 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 160 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {5 units of 2u x 6u, 60 um2 for matching} -230 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MLB l=6u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l29 sig_type=std_logic lab=cascode_b}
C {lab_pin.sym} 480 160 0 0 {name=l30 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 520 190 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 160 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {5 units of 2u x 6u} 570 140 0 0 0.2 0.2 {}
