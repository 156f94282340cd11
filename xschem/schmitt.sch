v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -400 0 0 {name=p0 lab=INA}
C {iopin.sym} -1000 -380 0 0 {name=p1 lab=INB}
C {iopin.sym} -1000 -360 0 0 {name=p2 lab=WAKE}
C {iopin.sym} -1000 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -1000 -320 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -400 0 0 {name=MDA l=2u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -720 -400 0 0 {name=l2 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} -680 -370 0 1 {name=l3 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} -680 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {diode, 15 units of 2u x 2u} -630 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=MCA l=2u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -400 0 0 {name=l6 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} -280 -370 0 1 {name=l7 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} -280 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {cross, 17 units: a = 17/15} -230 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MCB l=2u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -400 0 0 {name=l10 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 120 -370 0 1 {name=l11 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 120 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {2 n Vt ln a = 6.6 mV at 27 C} 170 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MDB l=2u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -400 0 0 {name=l14 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 520 -370 0 1 {name=l15 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 520 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {diode, 60 um2 for hysteresis spread} 570 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=MKA l=1u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 1 {name=l17 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} -520 0 0 0 {name=l18 sig_type=std_logic lab=INA}
C {lab_pin.sym} -480 30 0 1 {name=l19 sig_type=std_logic lab=cascode_a}
C {lab_pin.sym} -480 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {self-cascode top, flat gain over latch swing} -430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 160 0 0 {name=MIA l=6u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 130 0 1 {name=l21 sig_type=std_logic lab=cascode_a}
C {lab_pin.sym} -520 160 0 0 {name=l22 sig_type=std_logic lab=INA}
C {lab_pin.sym} -480 190 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {7 units against 5 in the load} -430 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MKB l=1u w=27u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l25 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 280 0 0 0 {name=l26 sig_type=std_logic lab=INB}
C {lab_pin.sym} 320 30 0 1 {name=l27 sig_type=std_logic lab=cascode_b}
C {lab_pin.sym} 320 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {self-cascode top} 370 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MIB l=6u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l29 sig_type=std_logic lab=cascode_b}
C {lab_pin.sym} 280 160 0 0 {name=l30 sig_type=std_logic lab=INB}
C {lab_pin.sym} 320 190 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 160 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {9 units: 9/7 puts the centre at +8 mV} 370 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MOB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l34 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 920 -370 0 1 {name=l35 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 -400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {weak, little current while B wins} 970 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MOA l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -400 0 0 {name=l38 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 1320 -370 0 1 {name=l39 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1320 -400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {strong, flips early as latch_a falls} 1370 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l41 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 880 160 0 0 {name=l42 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 190 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=MNA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l45 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1280 160 0 0 {name=l46 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1320 190 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 160 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {sinks decision while B wins} 1370 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -400 0 0 {name=l50 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1720 -370 0 1 {name=l51 sig_type=std_logic lab=wake_n}
C {lab_pin.sym} 1720 -400 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {small gate on the slow decision node} 1770 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 160 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 130 0 1 {name=l53 sig_type=std_logic lab=wake_n}
C {lab_pin.sym} 1680 160 0 0 {name=l54 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1720 190 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 160 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=MI2P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -400 0 0 {name=l58 sig_type=std_logic lab=wake_n}
C {lab_pin.sym} 2120 -370 0 1 {name=l59 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 2120 -400 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {drives buf_1 input and 50 fF} 2170 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=MI2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l61 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 2080 160 0 0 {name=l62 sig_type=std_logic lab=wake_n}
C {lab_pin.sym} 2120 190 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 160 0 1 {name=l64 sig_type=std_logic lab=VSS}
