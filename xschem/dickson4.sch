v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -180 -480 0 0 {name=p6 lab=RF}
C {iopin.sym} -180 -450 0 0 {name=p7 lab=OUT}
C {iopin.sym} -180 -420 0 0 {name=p8 lab=VSS}
T {pump caps 0.49 pF, 130 ohm at 2.45 GHz, small beside the diode} 80 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 -190 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 90 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 60 80 0 0 {name=l3 sig_type=std_logic lab=x1}
T {STAGE 1} -60 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 330 160 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 330 210 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 80 0 0 {name=l5 sig_type=std_logic lab=o1}
C {sg13g2_pr/cap_cmim.sym} 680 -190 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 610 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 580 80 0 0 {name=l8 sig_type=std_logic lab=x2}
T {STAGE 2} 460 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 160 0 0 {name=C4 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 850 210 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 820 80 0 0 {name=l10 sig_type=std_logic lab=o2}
C {sg13g2_pr/cap_cmim.sym} 1200 -190 0 0 {name=C5 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1390 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1100 80 0 0 {name=l13 sig_type=std_logic lab=x3}
T {STAGE 3} 980 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1370 160 0 0 {name=C6 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1370 210 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1340 80 0 0 {name=l15 sig_type=std_logic lab=o3}
C {sg13g2_pr/cap_cmim.sym} 1720 -190 0 0 {name=C7 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M7 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1650 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M8 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1910 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1620 80 0 0 {name=l18 sig_type=std_logic lab=x4}
T {STAGE 4} 1500 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -60 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1890 160 0 0 {name=C8 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2270 160 0 0 {name=C9 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 1890 210 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2270 210 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 80 0 1 {name=l22 sig_type=std_logic lab=OUT}
T {output decoupling 10.1 pF} 2290 220 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -320 0 0 {name=l23 sig_type=std_logic lab=RF}
T {NMOS diodes, because LV NMOS conducts about ten times the current of LV PMOS at 0.3 V} -100 300 0 0 0.2 0.2 {}
T {and the body effect costs only half the current at 0.6 V source to bulk} -100 320 0 0 0.2 0.2 {}
T {W 20u L 0.5u sets Rin near 3.5 kohm at -10 dBm, and a shorter L conducts less because of the halo implants} -100 340 0 0 0.2 0.2 {}
N 160 -320 160 -220 {}
N 160 -160 160 -60 {}
N -40 0 -20 0 {}
N -40 -60 -40 0 {}
N -40 -60 20 -60 {}
N 20 -60 20 -30 {}
N 20 0 90 0 {}
N 20 30 20 80 {}
N 220 0 240 0 {}
N 220 -60 220 0 {}
N 220 -60 280 -60 {}
N 280 -60 280 -30 {}
N 280 0 350 0 {}
N 280 30 280 80 {}
N 20 80 160 80 {}
N 160 -60 160 80 {}
N 160 -60 220 -60 {}
N 280 80 330 80 {}
N 330 80 420 80 {}
N 420 -60 420 80 {}
N 420 -60 480 -60 {}
N 330 80 330 130 {}
N 330 190 330 210 {}
N 680 -320 680 -220 {}
N 680 -160 680 -60 {}
N 480 0 500 0 {}
N 480 -60 480 0 {}
N 480 -60 540 -60 {}
N 540 -60 540 -30 {}
N 540 0 610 0 {}
N 540 30 540 80 {}
N 740 0 760 0 {}
N 740 -60 740 0 {}
N 740 -60 800 -60 {}
N 800 -60 800 -30 {}
N 800 0 870 0 {}
N 800 30 800 80 {}
N 540 80 680 80 {}
N 680 -60 680 80 {}
N 680 -60 740 -60 {}
N 800 80 850 80 {}
N 850 80 940 80 {}
N 940 -60 940 80 {}
N 940 -60 1000 -60 {}
N 850 80 850 130 {}
N 850 190 850 210 {}
N 1200 -320 1200 -220 {}
N 1200 -160 1200 -60 {}
N 1000 0 1020 0 {}
N 1000 -60 1000 0 {}
N 1000 -60 1060 -60 {}
N 1060 -60 1060 -30 {}
N 1060 0 1130 0 {}
N 1060 30 1060 80 {}
N 1260 0 1280 0 {}
N 1260 -60 1260 0 {}
N 1260 -60 1320 -60 {}
N 1320 -60 1320 -30 {}
N 1320 0 1390 0 {}
N 1320 30 1320 80 {}
N 1060 80 1200 80 {}
N 1200 -60 1200 80 {}
N 1200 -60 1260 -60 {}
N 1320 80 1370 80 {}
N 1370 80 1460 80 {}
N 1460 -60 1460 80 {}
N 1460 -60 1520 -60 {}
N 1370 80 1370 130 {}
N 1370 190 1370 210 {}
N 1720 -320 1720 -220 {}
N 1720 -160 1720 -60 {}
N 1520 0 1540 0 {}
N 1520 -60 1520 0 {}
N 1520 -60 1580 -60 {}
N 1580 -60 1580 -30 {}
N 1580 0 1650 0 {}
N 1580 30 1580 80 {}
N 1780 0 1800 0 {}
N 1780 -60 1780 0 {}
N 1780 -60 1840 -60 {}
N 1840 -60 1840 -30 {}
N 1840 0 1910 0 {}
N 1840 30 1840 80 {}
N 1580 80 1720 80 {}
N 1720 -60 1720 80 {}
N 1720 -60 1780 -60 {}
N -100 -60 -40 -60 {}
N 1840 80 1890 80 {}
N 1890 80 2270 80 {}
N 2270 80 2400 80 {}
N 1890 80 1890 130 {}
N 2270 80 2270 130 {}
N 1890 190 1890 210 {}
N 2270 190 2270 210 {}
N -100 -320 160 -320 {}
N 160 -320 680 -320 {}
N 680 -320 1200 -320 {}
N 1200 -320 1720 -320 {}
