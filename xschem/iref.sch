v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -560 0 0 {name=p0 lab=VDD}
C {iopin.sym} -560 -530 0 0 {name=p1 lab=VSS}
C {iopin.sym} -560 -500 0 0 {name=p2 lab=IDET}
C {iopin.sym} -560 -470 0 0 {name=p3 lab=ISUB}
T {BETA MULTIPLIER} -500 -640 0 0 0.3 0.3 {}
T {IDET COPY} 760 -640 0 0 0.3 0.3 {}
T {ISUB COPY} 1760 -640 0 0 0.3 0.3 {}
T {START-UP} 1160 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 1 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 1 {name=M3C l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 1 {name=M2C l=5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 1 {name=M2 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -20 360 0 0 {name=R1 w=1u l=81u model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} -20 -390 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 220 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 410 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -20 -290 1 0 {name=l5 sig_type=std_logic lab=vgp}
C {lab_wire.sym} -20 -70 1 0 {name=l6 sig_type=std_logic lab=vcp}
C {lab_wire.sym} -20 160 1 0 {name=l7 sig_type=std_logic lab=d2}
C {lab_wire.sym} -20 300 1 0 {name=l8 sig_type=std_logic lab=src}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -340 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M4C l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M1C l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 60 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 420 -290 1 0 {name=l12 sig_type=std_logic lab=d4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -340 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M5C l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -390 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -140 0 1 {name=l14 sig_type=std_logic lab=IDET}
C {lab_wire.sym} 820 -290 1 0 {name=l15 sig_type=std_logic lab=d5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=M6C l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 270 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -30 0 1 {name=l18 sig_type=std_logic lab=ISUB}
C {lab_wire.sym} 1820 160 1 0 {name=l19 sig_type=std_logic lab=d6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -340 0 0 {name=MS2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -340 0 0 {name=MS1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1300 -190 0 0 {name=R2 w=0.5u l=36800u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1400 -190 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -390 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -390 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -140 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -140 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1250 -250 0 0 {name=l24 sig_type=std_logic lab=sense}
C {lab_wire.sym} 1000 -10 0 0 {name=l25 sig_type=std_logic lab=vcn}
C {lab_wire.sym} 1000 140 0 0 {name=l26 sig_type=std_logic lab=vgn}
T {PMOS mirror W/L 4, weak inversion at 50 nA keeps
the stack inside 1.08 V at ss and 0 C} -130 -375 0 1 0.2 0.2 {}
T {cascodes with bulk on source (own n-well)
have no body effect and leave vcp its headroom} -130 -235 0 1 0.2 0.2 {}
T {W/L 4 against M1C W/L 0.1 lifts d2,
so M2 stays saturated above src} -130 25 0 1 0.2 0.2 {}
T {K = 8 (eight fingers of M1) and bulk on VSS
give I = Vt ln 8 / R1} -130 185 0 1 0.2 0.2 {}
T {rhigh 1.21 Mohm for 50 nA at typical} -130 345 0 1 0.2 0.2 {}
T {matches M3C to give M4 the Vsd of M3} 520 -215 0 0 0.2 0.2 {}
T {narrow diode sets vcn about 0.2 V above vgn} 520 45 0 0 0.2 0.2 {}
T {W/L 1, 16 um2, weak inversion at 50 nA} 520 205 0 0 0.2 0.2 {}
T {IDET copies the M2 branch, cascoded
against the supply range} 880 -390 0 0 0.2 0.2 {}
T {ISUB copies the M1 branch, and M6C
gives M6 the Vds of M1} 1900 100 0 0 0.2 0.2 {}
T {MS2 copies the core 1:1, so R2 pulls sense low
until the core reaches a quarter of its current} 1160 -490 0 0 0.2 0.2 {}
T {100 Mohm, 12 nA at 1.2 V. A leak would let a
slow ramp start the core without MS1} 1230 -110 0 0 0.2 0.2 {}
T {long and narrow to limit the start-up kick} 1560 -440 0 0 0.2 0.2 {}
T {C1 holds sense low while VDD ramps,
so MS1 injects into the NMOS diodes} 1230 -70 0 0 0.2 0.2 {}
N -20 -370 -20 -340 {}
N -20 -390 -20 -370 {}
N -20 -310 -20 -270 {}
N -20 -270 -20 -200 {}
N -20 -170 -20 -130 {}
N -20 -130 -20 30 {}
N -60 60 -20 60 {}
N -20 90 -20 190 {}
N -60 220 -20 220 {}
N -20 250 -20 330 {}
N -20 390 -20 410 {}
N 420 -370 420 -340 {}
N 420 -390 420 -370 {}
N 420 -310 420 -200 {}
N 420 -170 420 -10 {}
N 420 -10 420 30 {}
N 420 60 470 60 {}
N 420 90 420 140 {}
N 420 140 420 190 {}
N 420 220 420 250 {}
N 420 250 420 270 {}
N 820 -370 820 -340 {}
N 820 -390 820 -370 {}
N 820 -310 820 -200 {}
N 820 -170 820 -140 {}
N 1820 60 1870 60 {}
N 1820 90 1820 190 {}
N 1820 220 1820 250 {}
N 1820 250 1820 270 {}
N 1820 -30 1820 30 {}
N 1220 -370 1220 -340 {}
N 1220 -390 1220 -370 {}
N 1520 -370 1520 -340 {}
N 1520 -390 1520 -370 {}
N 1220 -310 1220 -250 {}
N 1220 -250 1300 -250 {}
N 1300 -250 1400 -250 {}
N 1400 -250 1480 -250 {}
N 1480 -340 1480 -250 {}
N 1300 -250 1300 -220 {}
N 1400 -250 1400 -220 {}
N 1300 -160 1300 -140 {}
N 1400 -160 1400 -140 {}
N 1520 -310 1520 -10 {}
N -20 -270 20 -270 {}
N 20 -270 380 -270 {}
N 380 -270 780 -270 {}
N 780 -270 1180 -270 {}
N 20 -340 20 -270 {}
N 380 -340 380 -270 {}
N 780 -340 780 -270 {}
N 1180 -340 1180 -270 {}
N -20 -130 20 -130 {}
N 20 -130 380 -130 {}
N 380 -130 780 -130 {}
N 20 -200 20 -130 {}
N 380 -200 380 -130 {}
N 780 -200 780 -130 {}
N 20 -10 20 60 {}
N 20 -10 380 -10 {}
N 380 -10 420 -10 {}
N 420 -10 1520 -10 {}
N 1520 -10 1780 -10 {}
N 380 -10 380 60 {}
N 1780 -10 1780 60 {}
N 20 140 20 220 {}
N 20 140 380 140 {}
N 380 140 420 140 {}
N 420 140 1780 140 {}
N 380 140 380 220 {}
N 1780 140 1780 220 {}
