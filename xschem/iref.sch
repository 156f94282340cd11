v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 1 {name=p0 lab=VDD}
C {iopin.sym} -400 -370 0 1 {name=p1 lab=VSS}
C {iopin.sym} -400 -340 0 1 {name=p2 lab=IDET}
C {iopin.sym} -400 -310 0 1 {name=p3 lab=ISUB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 1 {name=l2 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M3C l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l5 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -20 -160 0 1 {name=l6 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 -130 0 0 {name=l7 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 -160 0 0 {name=l8 sig_type=std_logic lab=vgp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2C l=5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 0 0 1 {name=l10 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M2 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l13 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 140 0 1 {name=l14 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 20 170 0 0 {name=l15 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 140 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 20 290 0 0 {name=R1 w=1u l=81u model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 20 260 0 0 {name=l17 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 320 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -300 0 1 {name=l20 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 620 -270 0 0 {name=l21 sig_type=std_logic lab=d4}
C {lab_pin.sym} 620 -300 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=M4C l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l23 sig_type=std_logic lab=d4}
C {lab_pin.sym} 580 -160 0 1 {name=l24 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 -130 0 0 {name=l25 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 620 -160 0 0 {name=l26 sig_type=std_logic lab=d4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1C l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l27 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 580 0 0 1 {name=l28 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 620 30 0 0 {name=l29 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 110 0 0 {name=l31 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 580 140 0 1 {name=l32 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 170 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 140 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -300 0 1 {name=l36 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1220 -270 0 0 {name=l37 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1220 -300 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=M5C l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 0 {name=l39 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1180 -160 0 1 {name=l40 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 -130 0 0 {name=l41 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 1220 -160 0 0 {name=l42 sig_type=std_logic lab=d5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M6C l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l43 sig_type=std_logic lab=ISUB}
C {lab_pin.sym} 1780 0 0 1 {name=l44 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1820 30 0 0 {name=l45 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1820 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 140 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 110 0 0 {name=l47 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1780 140 0 1 {name=l48 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1820 170 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 140 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MS2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -300 0 1 {name=l52 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2420 -270 0 0 {name=l53 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2420 -300 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MS1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 -300 0 1 {name=l56 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2720 -270 0 0 {name=l57 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2720 -300 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 2420 0 0 0 {name=R2 w=0.5u l=36800u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l59 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2420 30 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2720 0 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l63 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2720 30 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {PMOS mirror W/L 4, weak inversion at 50 nA keeps
the stack inside 1.08 V at ss and 0 C} 60 -330 0 0 0.2 0.2 {}
T {cascodes with bulk on source (own n-well),
no body effect, so vcp keeps headroom} 60 -190 0 0 0.2 0.2 {}
T {W/L 4 against M1C W/L 0.1 lifts d2,
so M2 stays saturated above src} 60 -30 0 0 0.2 0.2 {}
T {K = 8 (eight fingers of M1), bulk on VSS:
I = Vt ln 8 / R1} 60 110 0 0 0.2 0.2 {}
T {rhigh 1.21 Mohm for 50 nA at typical} 60 270 0 0 0.2 0.2 {}
T {matches M3C, so M4 sees the Vsd of M3} 660 -190 0 0 0.2 0.2 {}
T {narrow diode sets vcn about 0.2 V above vgn} 660 -30 0 0 0.2 0.2 {}
T {W/L 1, 16 um2, weak inversion at 50 nA} 660 110 0 0 0.2 0.2 {}
T {IDET copies the M2 branch, cascoded
against the supply range} 1260 -330 0 0 0.2 0.2 {}
T {ISUB copies the M1 branch, and M6C
gives M6 the Vds of M1} 1860 -30 0 0 0.2 0.2 {}
T {MS2 copies the core 1:1, so R2 pulls sense low
until the core reaches a quarter of its current} 2460 -380 0 0 0.2 0.2 {}
T {100 Mohm, 12 nA at 1.2 V: a leak would let a
slow ramp start the core without MS1} 2460 60 0 0 0.2 0.2 {}
T {long and narrow to limit the start-up kick} 2760 -330 0 0 0.2 0.2 {}
T {C1 holds sense low while VDD ramps,
so MS1 injects into the NMOS diodes} 2760 60 0 0 0.2 0.2 {}
