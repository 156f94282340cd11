v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -400 0 0 {name=p0 lab=INA}
C {iopin.sym} -1100 -380 0 0 {name=p1 lab=INB}
C {iopin.sym} -1100 -360 0 0 {name=p2 lab=WAKE}
C {iopin.sym} -1100 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -1100 -320 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -400 0 0 {name=MDA l=2u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
N -680 -430 -680 -450 {}
C {lab_pin.sym} -680 -450 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -680 -370 -680 -350 {}
C {lab_pin.sym} -680 -350 0 1 {name=l2 sig_type=std_logic lab=latch_a}
N -720 -400 -740 -400 {}
C {lab_pin.sym} -740 -400 0 0 {name=l3 sig_type=std_logic lab=latch_a}
N -680 -400 -680 -430 {}
T {diode, 17 units of 2u x 2u} -760 -338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=MCA l=2u w=38u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
N -280 -430 -280 -450 {}
C {lab_pin.sym} -280 -450 0 1 {name=l4 sig_type=std_logic lab=VDD}
N -280 -370 -280 -350 {}
C {lab_pin.sym} -280 -350 0 1 {name=l5 sig_type=std_logic lab=latch_a}
N -320 -400 -340 -400 {}
C {lab_pin.sym} -340 -400 0 0 {name=l6 sig_type=std_logic lab=latch_b}
N -280 -400 -280 -430 {}
T {cross, 19 units: a = 19/17} -360 -338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MCB l=2u w=38u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -430 120 -450 {}
C {lab_pin.sym} 120 -450 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 120 -370 120 -350 {}
C {lab_pin.sym} 120 -350 0 1 {name=l8 sig_type=std_logic lab=latch_b}
N 80 -400 60 -400 {}
C {lab_pin.sym} 60 -400 0 0 {name=l9 sig_type=std_logic lab=latch_a}
N 120 -400 120 -430 {}
T {a = 19/17 centres the hysteresis near 6.5 mV at 27 C} 40 -338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MDB l=2u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -430 520 -450 {}
C {lab_pin.sym} 520 -450 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 520 -370 520 -350 {}
C {lab_pin.sym} 520 -350 0 1 {name=l11 sig_type=std_logic lab=latch_b}
N 480 -400 460 -400 {}
C {lab_pin.sym} 460 -400 0 0 {name=l12 sig_type=std_logic lab=latch_b}
N 520 -400 520 -430 {}
T {diode, 60 um2 for hysteresis spread} 440 -338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=MKA l=1u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N -480 -30 -480 -50 {}
C {lab_pin.sym} -480 -50 0 1 {name=l13 sig_type=std_logic lab=latch_a}
N -480 30 -480 50 {}
C {lab_pin.sym} -480 50 0 1 {name=l14 sig_type=std_logic lab=cascode_a}
N -520 0 -540 0 {}
C {lab_pin.sym} -540 0 0 0 {name=l15 sig_type=std_logic lab=INA}
N -480 0 -420 0 {}
C {lab_pin.sym} -420 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {self-cascode top, flat gain over latch swing} -560 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 160 0 0 {name=MIA l=6u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N -480 130 -480 110 {}
C {lab_pin.sym} -480 110 0 1 {name=l17 sig_type=std_logic lab=cascode_a}
N -480 190 -480 210 {}
C {lab_pin.sym} -480 210 0 1 {name=l18 sig_type=std_logic lab=VSS}
N -520 160 -540 160 {}
C {lab_pin.sym} -540 160 0 0 {name=l19 sig_type=std_logic lab=INA}
N -480 160 -480 190 {}
T {7 units against 5 in the load} -560 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MKB l=1u w=27u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -30 320 -50 {}
C {lab_pin.sym} 320 -50 0 1 {name=l20 sig_type=std_logic lab=latch_b}
N 320 30 320 50 {}
C {lab_pin.sym} 320 50 0 1 {name=l21 sig_type=std_logic lab=cascode_b}
N 280 0 260 0 {}
C {lab_pin.sym} 260 0 0 0 {name=l22 sig_type=std_logic lab=INB}
N 320 0 380 0 {}
C {lab_pin.sym} 380 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {self-cascode top} 240 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MIB l=6u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 130 320 110 {}
C {lab_pin.sym} 320 110 0 1 {name=l24 sig_type=std_logic lab=cascode_b}
N 320 190 320 210 {}
C {lab_pin.sym} 320 210 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 280 160 260 160 {}
C {lab_pin.sym} 260 160 0 0 {name=l26 sig_type=std_logic lab=INB}
N 320 160 320 190 {}
T {9 units: 9/7 puts the centre at +8 mV} 240 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MOB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -430 920 -450 {}
C {lab_pin.sym} 920 -450 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 920 -370 920 -350 {}
C {lab_pin.sym} 920 -350 0 1 {name=l28 sig_type=std_logic lab=mirror}
N 880 -400 860 -400 {}
C {lab_pin.sym} 860 -400 0 0 {name=l29 sig_type=std_logic lab=latch_b}
N 920 -400 920 -430 {}
T {weak, little current while B wins} 840 -338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MOA l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -430 1320 -450 {}
C {lab_pin.sym} 1320 -450 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 1320 -370 1320 -350 {}
C {lab_pin.sym} 1320 -350 0 1 {name=l31 sig_type=std_logic lab=decision}
N 1280 -400 1260 -400 {}
C {lab_pin.sym} 1260 -400 0 0 {name=l32 sig_type=std_logic lab=latch_a}
N 1320 -400 1320 -430 {}
T {strong, flips early as latch_a falls} 1240 -338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 130 920 110 {}
C {lab_pin.sym} 920 110 0 1 {name=l33 sig_type=std_logic lab=mirror}
N 920 190 920 210 {}
C {lab_pin.sym} 920 210 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 880 160 860 160 {}
C {lab_pin.sym} 860 160 0 0 {name=l35 sig_type=std_logic lab=mirror}
N 920 160 920 190 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=MNA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 130 1320 110 {}
C {lab_pin.sym} 1320 110 0 1 {name=l36 sig_type=std_logic lab=decision}
N 1320 190 1320 210 {}
C {lab_pin.sym} 1320 210 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 1280 160 1260 160 {}
C {lab_pin.sym} 1260 160 0 0 {name=l38 sig_type=std_logic lab=mirror}
N 1320 160 1320 190 {}
T {sinks decision while B wins} 1240 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 -430 1720 -450 {}
C {lab_pin.sym} 1720 -450 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 1720 -370 1720 -350 {}
C {lab_pin.sym} 1720 -350 0 1 {name=l40 sig_type=std_logic lab=wake_n}
N 1680 -400 1660 -400 {}
C {lab_pin.sym} 1660 -400 0 0 {name=l41 sig_type=std_logic lab=decision}
N 1720 -400 1720 -430 {}
T {small gate on the slow decision node} 1640 -338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 160 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 130 1720 110 {}
C {lab_pin.sym} 1720 110 0 1 {name=l42 sig_type=std_logic lab=wake_n}
N 1720 190 1720 210 {}
C {lab_pin.sym} 1720 210 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1680 160 1660 160 {}
C {lab_pin.sym} 1660 160 0 0 {name=l44 sig_type=std_logic lab=decision}
N 1720 160 1720 190 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=MI2P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 -430 2120 -450 {}
C {lab_pin.sym} 2120 -450 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 2120 -370 2120 -350 {}
C {lab_pin.sym} 2120 -350 0 1 {name=l46 sig_type=std_logic lab=WAKE}
N 2080 -400 2060 -400 {}
C {lab_pin.sym} 2060 -400 0 0 {name=l47 sig_type=std_logic lab=wake_n}
N 2120 -400 2120 -430 {}
T {drives buf_1 input and 50 fF} 2040 -338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=MI2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 130 2120 110 {}
C {lab_pin.sym} 2120 110 0 1 {name=l48 sig_type=std_logic lab=WAKE}
N 2120 190 2120 210 {}
C {lab_pin.sym} 2120 210 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 2080 160 2060 160 {}
C {lab_pin.sym} 2060 160 0 0 {name=l50 sig_type=std_logic lab=wake_n}
N 2120 160 2120 190 {}
T {RATIO LATCH} -800 -520 0 0 0.3 0.3 {}
T {INPUT MIRRORS} -600 -120 0 0 0.3 0.3 {}
T {OUTPUT STAGE} 800 -520 0 0 0.3 0.3 {}
T {INVERTERS} 1600 -520 0 0 0.3 0.3 {}
