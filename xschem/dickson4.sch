v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=RF}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=OUT}
C {iopin.sym} -400 -220 0 0 {name=p8 lab=VSS}
T {Four-stage Dickson rectifier, NMOS diodes} -400 -420 0 0 0.4 0.4 {}
T {NMOS diodes: LV NMOS conducts about ten times the current of LV PMOS at 0.3 V,} -400 -160 0 0 0.2 0.2 {}
T {and the body effect costs only half the current at 0.6 V source-to-bulk.} -400 -140 0 0 0.2 0.2 {}
T {W 20u L 0.5u: Rin near 3.5 kohm at -10 dBm; shorter L conducts less (halo).} -400 -120 0 0 0.2 0.2 {}
T {Pump caps 0.49 pF: 130 ohm at 2.45 GHz, small beside the diode.} -400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 -300 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 80 -330 0 1 {name=l1 lab=RF}
C {lab_pin.sym} 80 -270 0 1 {name=l2 lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=M1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 180 -60 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 220 -60 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M2 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 380 -60 0 0 {name=l8 lab=x1}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=o1}
C {lab_pin.sym} 420 -60 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 160 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 500 130 0 1 {name=l11 lab=o1}
C {lab_pin.sym} 500 190 0 1 {name=l12 lab=VSS}
T {stage 1} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l13 lab=RF}
C {lab_pin.sym} 500 -270 0 1 {name=l14 lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -60 0 0 {name=M3 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -90 0 1 {name=l15 lab=o1}
C {lab_pin.sym} 600 -60 0 0 {name=l16 lab=o1}
C {lab_pin.sym} 640 -30 0 1 {name=l17 lab=x2}
C {lab_pin.sym} 640 -60 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -60 0 0 {name=M4 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -90 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 800 -60 0 0 {name=l20 lab=x2}
C {lab_pin.sym} 840 -30 0 1 {name=l21 lab=o2}
C {lab_pin.sym} 840 -60 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 920 160 0 0 {name=C4 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l23 lab=o2}
C {lab_pin.sym} 920 190 0 1 {name=l24 lab=VSS}
T {stage 2} 560 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 -300 0 0 {name=C5 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l25 lab=RF}
C {lab_pin.sym} 920 -270 0 1 {name=l26 lab=x3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -60 0 0 {name=M5 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -90 0 1 {name=l27 lab=o2}
C {lab_pin.sym} 1020 -60 0 0 {name=l28 lab=o2}
C {lab_pin.sym} 1060 -30 0 1 {name=l29 lab=x3}
C {lab_pin.sym} 1060 -60 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -60 0 0 {name=M6 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -90 0 1 {name=l31 lab=x3}
C {lab_pin.sym} 1220 -60 0 0 {name=l32 lab=x3}
C {lab_pin.sym} 1260 -30 0 1 {name=l33 lab=o3}
C {lab_pin.sym} 1260 -60 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1340 160 0 0 {name=C6 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 130 0 1 {name=l35 lab=o3}
C {lab_pin.sym} 1340 190 0 1 {name=l36 lab=VSS}
T {stage 3} 980 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 -300 0 0 {name=C7 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 -330 0 1 {name=l37 lab=RF}
C {lab_pin.sym} 1340 -270 0 1 {name=l38 lab=x4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -60 0 0 {name=M7 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -90 0 1 {name=l39 lab=o3}
C {lab_pin.sym} 1440 -60 0 0 {name=l40 lab=o3}
C {lab_pin.sym} 1480 -30 0 1 {name=l41 lab=x4}
C {lab_pin.sym} 1480 -60 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -60 0 0 {name=M8 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -90 0 1 {name=l43 lab=x4}
C {lab_pin.sym} 1640 -60 0 0 {name=l44 lab=x4}
C {lab_pin.sym} 1680 -30 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 1680 -60 0 1 {name=l46 lab=VSS}
T {stage 4} 1400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 160 0 0 {name=C8 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 130 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 1760 190 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1960 160 0 0 {name=C9 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 130 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 1960 190 0 1 {name=l50 lab=VSS}
T {output decoupling 10.1 pF} 1990 100 0 0 0.2 0.2 {}
