v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REPLICA BIAS} -420 -300 0 0 0.4 0.4 {}
T {DETECTOR A} 0 -300 0 0 0.4 0.4 {}
T {DETECTOR B} 500 -300 0 0 0.4 0.4 {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=RFA}
C {iopin.sym} -700 -280 0 0 {name=p2 lab=RFB}
C {iopin.sym} -700 -260 0 0 {name=p3 lab=OUTA}
C {iopin.sym} -700 -240 0 0 {name=p4 lab=OUTB}
C {iopin.sym} -700 -220 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -700 -180 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=M1 l=7u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one detector finger, 50 nA} -370 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 70 0 0 {name=p10 lab=REP}
C {lab_pin.sym} -420 100 0 0 {name=p11 lab=IBIAS}
C {lab_pin.sym} -380 130 0 0 {name=p12 lab=VSS}
C {lab_pin.sym} -380 100 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=MR l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a third of a load, so REP sits at the detector outputs} -370 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -130 0 0 {name=p42 lab=VDD}
C {lab_pin.sym} -420 -100 0 0 {name=p43 lab=REP}
C {lab_pin.sym} -380 -70 0 0 {name=p44 lab=REP}
C {lab_pin.sym} -380 -100 0 1 {name=p45 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 -100 0 0 {name=MQ l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copies the replica current} -620 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -630 -130 0 0 {name=p46 lab=VDD}
C {lab_pin.sym} -670 -100 0 0 {name=p47 lab=REP}
C {lab_pin.sym} -630 -70 0 0 {name=p48 lab=SENSE}
C {lab_pin.sym} -630 -100 0 1 {name=p49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 100 0 0 {name=MN l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -630 70 0 0 {name=p50 lab=SENSE}
C {lab_pin.sym} -670 100 0 0 {name=p51 lab=SENSE}
C {lab_pin.sym} -630 130 0 0 {name=p52 lab=VSS}
C {lab_pin.sym} -630 100 0 1 {name=p53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 100 0 0 {name=MP l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {returns it against the reference at IBIAS,
so the loop sets the detector gates} -870 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 70 0 0 {name=p54 lab=IBIAS}
C {lab_pin.sym} -920 100 0 0 {name=p55 lab=SENSE}
C {lab_pin.sym} -880 130 0 0 {name=p56 lab=VSS}
C {lab_pin.sym} -880 100 0 1 {name=p57 lab=VSS}
C {sg13g2_pr/rhigh.sym} -200 -100 0 0 {name=R1 w=0.5u l=60u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {180 k, far above the gate's RF impedance} -180 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -130 0 0 {name=p14 lab=IBIAS}
C {lab_pin.sym} -200 -70 0 0 {name=p15 lab=GA}
C {sg13g2_pr/rhigh.sym} 300 -100 0 0 {name=R2 w=0.5u l=60u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 0 {name=p16 lab=IBIAS}
C {lab_pin.sym} 300 -70 0 0 {name=p17 lab=GB}
C {sg13g2_pr/cap_cmim.sym} -100 100 1 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF, five times the gate} -140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -130 100 0 0 {name=p18 lab=RFA}
C {lab_pin.sym} -70 100 0 1 {name=p19 lab=GA}
C {sg13g2_pr/cap_cmim.sym} 400 100 1 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 370 100 0 0 {name=p20 lab=RFB}
C {lab_pin.sym} 430 100 0 1 {name=p21 lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M2 l=7u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {63 um2 for matching, weak inversion at 150 nA} 130 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 0 {name=p22 lab=OUTA}
C {lab_pin.sym} 80 200 0 0 {name=p23 lab=GA}
C {lab_pin.sym} 120 230 0 0 {name=p24 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=p25 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M3 l=7u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=p26 lab=OUTB}
C {lab_pin.sym} 580 200 0 0 {name=p27 lab=GB}
C {lab_pin.sym} 620 230 0 0 {name=p28 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=p29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M4 l=3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 4 keeps the load weak, 36 um2} 130 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 0 {name=p30 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=p31 lab=OUTA}
C {lab_pin.sym} 120 30 0 0 {name=p32 lab=OUTA}
C {lab_pin.sym} 120 0 0 1 {name=p33 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5 l=3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p34 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=p35 lab=OUTB}
C {lab_pin.sym} 620 30 0 0 {name=p36 lab=OUTB}
C {lab_pin.sym} 620 0 0 1 {name=p37 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF filter, pole near 0.3 us, bottom plate on VDD} 270 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 -30 0 0 {name=p38 lab=OUTA}
C {lab_pin.sym} 250 30 0 0 {name=p39 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 750 -30 0 0 {name=p40 lab=OUTB}
C {lab_pin.sym} 750 30 0 0 {name=p41 lab=VDD}
