v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REPLICA BIAS} -1100 -420 0 0 0.4 0.4 {}
T {DETECTOR A} -220 -420 0 0 0.4 0.4 {}
T {DETECTOR B} 580 -420 0 0 0.4 0.4 {}
C {iopin.sym} -1300 -420 0 0 {name=p1 lab=RFA}
C {iopin.sym} -1300 -390 0 0 {name=p2 lab=RFB}
C {iopin.sym} -1300 -360 0 0 {name=p3 lab=OUTA}
C {iopin.sym} -1300 -330 0 0 {name=p4 lab=OUTB}
C {iopin.sym} -1300 -300 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -1300 -270 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1300 -240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 100 0 0 {name=M1 l=7u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -940 -100 0 1 {name=MR l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -100 0 0 {name=MQ l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 100 0 1 {name=MN l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 100 0 0 {name=MP l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -960 -150 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -720 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -960 150 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 150 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 150 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -960 0 1 0 {name=l6 sig_type=std_logic lab=REP}
C {lab_wire.sym} -720 0 1 0 {name=l7 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -400 -220 0 1 {name=l8 sig_type=std_logic lab=IBIAS}
T {a third of a load, so REP sits at the detector outputs} -1110 -300 0 0 0.2 0.2 {}
T {copies the replica current} -760 -270 0 0 0.2 0.2 {}
T {one detector finger, 50 nA} -1100 180 0 0 0.2 0.2 {}
T {returns it against the reference at IBIAS,
so the loop sets the detector gates} -560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -60 30 0 0 {name=R1 w=0.5u l=60u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -20 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/rhigh.sym} 740 30 0 0 {name=R2 w=0.5u l=60u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -20 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/cap_cmim.sym} -200 100 1 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} -270 100 0 0 {name=l11 sig_type=std_logic lab=RFA}
C {sg13g2_pr/cap_cmim.sym} 600 100 1 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 530 100 0 0 {name=l12 sig_type=std_logic lab=RFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M2 l=7u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 20 100 0 0 {name=l14 sig_type=std_logic lab=GA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M3 l=7u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 820 100 0 0 {name=l16 sig_type=std_logic lab=GB}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M4 l=3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 0 0 1 {name=l18 sig_type=std_logic lab=OUTA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M5 l=3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 0 0 1 {name=l20 sig_type=std_logic lab=OUTB}
C {sg13g2_pr/cap_cmim.sym} 320 140 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1120 140 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {180 k, far above the gate's RF impedance} -370 40 0 0 0.2 0.2 {}
T {1 pF, five times the gate} -270 170 0 0 0.2 0.2 {}
T {63 um2 for matching, weak inversion at 150 nA} -60 200 0 0 0.2 0.2 {}
T {W/L 4 keeps the load weak, 36 um2} 140 -170 0 0 0.2 0.2 {}
T {1 pF filter, pole near 0.3 us, bottom plate on VDD} 340 200 0 0 0.2 0.2 {}
N -960 -130 -960 -100 {}
N -960 -150 -960 -130 {}
N -720 -130 -720 -100 {}
N -720 -150 -720 -130 {}
N -960 100 -960 130 {}
N -960 130 -960 150 {}
N -720 100 -720 130 {}
N -720 130 -720 150 {}
N -480 100 -480 130 {}
N -480 130 -480 150 {}
N -960 -70 -960 -40 {}
N -960 -40 -960 70 {}
N -920 -100 -900 -100 {}
N -900 -100 -760 -100 {}
N -900 -100 -900 -40 {}
N -960 -40 -900 -40 {}
N -720 -70 -720 40 {}
N -720 40 -720 70 {}
N -680 100 -660 100 {}
N -660 100 -520 100 {}
N -660 40 -660 100 {}
N -720 40 -660 40 {}
N -480 -220 -480 70 {}
N -1100 -220 -480 -220 {}
N -1100 -220 -1100 100 {}
N -1100 100 -1000 100 {}
N -480 -220 -400 -220 {}
N -60 -20 -60 0 {}
N 740 -20 740 0 {}
N -270 100 -230 100 {}
N 530 100 570 100 {}
N 120 100 120 130 {}
N 120 130 120 150 {}
N -170 100 -60 100 {}
N -60 100 80 100 {}
N -60 60 -60 100 {}
N 920 100 920 130 {}
N 920 130 920 150 {}
N 630 100 740 100 {}
N 740 100 880 100 {}
N 740 60 740 100 {}
N 120 -130 120 -100 {}
N 120 -150 120 -130 {}
N 120 -70 120 -40 {}
N 120 -40 120 0 {}
N 120 0 120 70 {}
N 60 -100 80 -100 {}
N 60 -100 60 -40 {}
N 60 -40 120 -40 {}
N 120 0 320 0 {}
N 320 0 400 0 {}
N 920 -130 920 -100 {}
N 920 -150 920 -130 {}
N 920 -70 920 -40 {}
N 920 -40 920 0 {}
N 920 0 920 70 {}
N 860 -100 880 -100 {}
N 860 -100 860 -40 {}
N 860 -40 920 -40 {}
N 920 0 1120 0 {}
N 1120 0 1200 0 {}
N 320 0 320 110 {}
N 320 170 320 190 {}
N 1120 0 1120 110 {}
N 1120 170 1120 190 {}
