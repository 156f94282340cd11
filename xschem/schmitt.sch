v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -960 -560 0 0 {name=p0 lab=INA}
C {iopin.sym} -960 -530 0 0 {name=p1 lab=INB}
C {iopin.sym} -960 -500 0 0 {name=p2 lab=WAKE}
C {iopin.sym} -960 -470 0 0 {name=p3 lab=VDD}
C {iopin.sym} -960 -440 0 0 {name=p4 lab=VSS}
T {RATIO LATCH} -620 -620 0 0 0.3 0.3 {}
T {INPUT MIRRORS} -620 -120 0 0 0.3 0.3 {}
T {OUTPUT STAGE} 940 -620 0 0 0.3 0.3 {}
T {INVERTERS} 1520 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -400 0 0 {name=MDA l=2u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 1 {name=MCA l=2u w=38u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MCB l=2u w=38u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 1 {name=MDB l=2u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 0 0 0 {name=MKA l=1u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 200 0 0 {name=MIA l=6u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 1 {name=MKB l=1u w=27u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 1 {name=MIB l=6u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=MOB l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -400 0 0 {name=MOA l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 1 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MNA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -280 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -120 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -280 0 0 {name=MI2P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -120 0 0 {name=MI2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -450 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -450 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -450 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -450 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -450 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -450 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -220 -120 1 0 {name=l7 sig_type=std_logic lab=latch_a}
C {lab_wire.sym} 220 -120 1 0 {name=l8 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} -360 0 0 0 {name=l9 sig_type=std_logic lab=INA}
C {lab_pin.sym} 360 0 0 1 {name=l10 sig_type=std_logic lab=INB}
C {lab_pin.sym} -170 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -220 140 1 0 {name=l13 sig_type=std_logic lab=cascode_a}
C {lab_wire.sym} 220 140 1 0 {name=l14 sig_type=std_logic lab=cascode_b}
C {lab_pin.sym} -220 250 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 250 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 980 -130 1 0 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 980 50 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 50 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1440 -200 0 0 {name=l20 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1580 -330 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -70 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1740 -200 0 0 {name=l23 sig_type=std_logic lab=wake_n}
C {lab_pin.sym} 1880 -330 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -70 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 -200 0 1 {name=l26 sig_type=std_logic lab=WAKE}
T {diode, 17 units of 2u x 2u} -620 -425 0 1 0.2 0.2 {}
T {cross, 19 units, a = 19/17} -240 -425 0 1 0.2 0.2 {}
T {a = 19/17 centres the hysteresis
near 6.5 mV at 27 C} 240 -435 0 0 0.2 0.2 {}
T {diode, 60 um2 for hysteresis spread} 620 -440 0 0 0.2 0.2 {}
T {self-cascode top, flat gain
over the latch swing} -320 -60 0 1 0.2 0.2 {}
T {7 units against 5 in the load} -320 160 0 1 0.2 0.2 {}
T {self-cascode top} 320 -50 0 0 0.2 0.2 {}
T {9 units, the 9/7 ratio puts the centre at +8 mV} 320 160 0 0 0.2 0.2 {}
T {weak, little current while B wins} 1000 -345 0 0 0.2 0.2 {}
T {strong, flips early as latch_a falls} 1280 -345 0 0 0.2 0.2 {}
T {sinks decision while B wins} 1280 75 0 0 0.2 0.2 {}
T {small gate on the
slow decision node} 1620 -300 0 0 0.2 0.2 {}
T {drives the buf_1 input
and 50 fF} 1920 -300 0 0 0.2 0.2 {}
N -540 -450 -540 -430 {}
N -540 -430 -540 -400 {}
N -220 -450 -220 -430 {}
N -220 -430 -220 -400 {}
N 220 -450 220 -430 {}
N 220 -430 220 -400 {}
N 540 -450 540 -430 {}
N 540 -430 540 -400 {}
N 980 -450 980 -430 {}
N 980 -430 980 -400 {}
N 1260 -450 1260 -430 {}
N 1260 -430 1260 -400 {}
N -580 -400 -600 -400 {}
N -600 -400 -600 -320 {}
N -600 -320 -540 -320 {}
N -540 -370 -540 -320 {}
N -540 -320 -220 -320 {}
N -220 -370 -220 -320 {}
N -220 -320 -220 -260 {}
N -220 -260 -220 -30 {}
N 580 -400 600 -400 {}
N 600 -400 600 -320 {}
N 540 -320 600 -320 {}
N 540 -370 540 -320 {}
N 220 -320 540 -320 {}
N 220 -370 220 -320 {}
N 220 -320 220 -260 {}
N 220 -260 220 -30 {}
N -180 -400 -120 -400 {}
N -120 -400 120 -260 {}
N 120 -260 220 -260 {}
N 180 -400 120 -400 {}
N 120 -400 -120 -260 {}
N -120 -260 -220 -260 {}
N -600 -400 -600 -500 {}
N -600 -500 1180 -500 {}
N 1180 -500 1180 -400 {}
N 1180 -400 1220 -400 {}
N 600 -400 940 -400 {}
N -260 0 -300 0 {}
N -300 0 -360 0 {}
N -300 0 -300 200 {}
N -300 200 -260 200 {}
N -220 0 -170 0 {}
N -220 30 -220 170 {}
N -220 200 -220 230 {}
N -220 230 -220 250 {}
N 260 0 300 0 {}
N 300 0 360 0 {}
N 300 0 300 200 {}
N 300 200 260 200 {}
N 220 0 170 0 {}
N 220 30 220 170 {}
N 220 200 220 230 {}
N 220 230 220 250 {}
N 980 -370 980 -80 {}
N 980 -80 980 -30 {}
N 1020 0 1100 0 {}
N 1100 0 1220 0 {}
N 1100 0 1100 -80 {}
N 1100 -80 980 -80 {}
N 980 0 980 30 {}
N 980 30 980 50 {}
N 1260 -370 1260 -200 {}
N 1260 -200 1260 -30 {}
N 1260 0 1260 30 {}
N 1260 30 1260 50 {}
N 1260 -200 1520 -200 {}
N 1580 -330 1580 -310 {}
N 1580 -310 1580 -280 {}
N 1520 -280 1540 -280 {}
N 1520 -280 1520 -200 {}
N 1520 -200 1520 -120 {}
N 1520 -120 1540 -120 {}
N 1580 -250 1580 -200 {}
N 1580 -200 1580 -150 {}
N 1580 -120 1580 -90 {}
N 1580 -90 1580 -70 {}
N 1580 -200 1820 -200 {}
N 1880 -330 1880 -310 {}
N 1880 -310 1880 -280 {}
N 1820 -280 1840 -280 {}
N 1820 -280 1820 -200 {}
N 1820 -200 1820 -120 {}
N 1820 -120 1840 -120 {}
N 1880 -250 1880 -200 {}
N 1880 -200 1880 -150 {}
N 1880 -120 1880 -90 {}
N 1880 -90 1880 -70 {}
N 1880 -200 1960 -200 {}
