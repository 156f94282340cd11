v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -640 0 0 {name=M36 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -520 0 0 {name=M37 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -400 0 0 {name=M38 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -280 0 0 {name=M39 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -160 0 0 {name=M40 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -40 0 0 {name=M41 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 4220 90 0 0 {name=R5 w=0.5u l=2720u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -260 0 1 {name=M42 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -140 0 1 {name=M44 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -380 0 1 {name=M29 l=100u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -380 0 1 {name=M30 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {iopin.sym} -740 -920 0 0 {name=p6 lab=VDD}
C {iopin.sym} -740 -890 0 0 {name=p7 lab=SENSE}
C {iopin.sym} -740 -860 0 0 {name=p8 lab=VSS}
T {OVERVOLTAGE CLAMP} 3460 -900 0 0 0.3 0.3 {}
T {six long PMOS diodes, bulk on source. The node kb falls at 2.6 V (fast) to 3.5 V (slow), and the stack draws under 3 nA at 1.32 V} 4260 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 -690 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 4190 -590 0 0 {name=l86 sig_type=std_logic lab=z1}
C {lab_wire.sym} 4190 -470 0 0 {name=l87 sig_type=std_logic lab=z2}
C {lab_wire.sym} 4190 -350 0 0 {name=l88 sig_type=std_logic lab=z3}
C {lab_wire.sym} 4190 -230 0 0 {name=l89 sig_type=std_logic lab=z4}
C {lab_wire.sym} 4190 -110 0 0 {name=l90 sig_type=std_logic lab=z5}
C {lab_pin.sym} 4220 140 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {R5 8M holds k2 near VSS up to 1.32 V at 70 C} 4300 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 -260 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3880 -200 1 0 {name=l93 sig_type=std_logic lab=ks}
C {lab_pin.sym} 3880 -90 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4000 40 0 0 {name=l95 sig_type=std_logic lab=k2}
C {lab_pin.sym} 3880 -430 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3950 -380 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3760 -320 0 0 {name=l98 sig_type=std_logic lab=kb}
C {lab_pin.sym} 3540 -430 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {M29 pulls kb to VDD with no bias present, and the stacked M42 and M44 keep its leakage low at 70 C} 3660 -560 0 0 0.2 0.2 {}
T {M30 pulls g up when kb falls, so the shunt stays on at high voltage whatever the reference and the gain stage do} 3460 -520 0 0 0.2 0.2 {}
N 4220 -670 4220 -640 {}
N 4220 -690 4220 -670 {}
N 4160 -640 4180 -640 {}
N 4160 -640 4160 -590 {}
N 4160 -590 4220 -590 {}
N 4220 -610 4220 -590 {}
N 4220 -590 4220 -520 {}
N 4160 -520 4180 -520 {}
N 4160 -520 4160 -470 {}
N 4160 -470 4220 -470 {}
N 4220 -490 4220 -470 {}
N 4220 -470 4220 -400 {}
N 4160 -400 4180 -400 {}
N 4160 -400 4160 -350 {}
N 4160 -350 4220 -350 {}
N 4220 -370 4220 -350 {}
N 4220 -350 4220 -280 {}
N 4160 -280 4180 -280 {}
N 4160 -280 4160 -230 {}
N 4160 -230 4220 -230 {}
N 4220 -250 4220 -230 {}
N 4220 -230 4220 -160 {}
N 4160 -160 4180 -160 {}
N 4160 -160 4160 -110 {}
N 4160 -110 4220 -110 {}
N 4220 -130 4220 -110 {}
N 4220 -110 4220 -40 {}
N 4160 -40 4180 -40 {}
N 4160 -40 4160 10 {}
N 4160 10 4220 10 {}
N 4220 -10 4220 10 {}
N 4220 10 4220 40 {}
N 4220 40 4220 60 {}
N 4220 120 4220 140 {}
N 3840 -260 3880 -260 {}
N 3880 -230 3880 -170 {}
N 3880 -140 3880 -110 {}
N 3880 -110 3880 -90 {}
N 3920 -260 3940 -260 {}
N 3940 -260 3940 -140 {}
N 3940 -140 3940 40 {}
N 3940 40 4220 40 {}
N 3920 -140 3940 -140 {}
N 3880 -410 3880 -380 {}
N 3880 -430 3880 -410 {}
N 3920 -380 3950 -380 {}
N 3880 -350 3880 -320 {}
N 3880 -320 3880 -290 {}
N 3680 -320 3880 -320 {}
N 3680 -380 3680 -320 {}
N 3580 -380 3680 -380 {}
N 3540 -410 3540 -380 {}
N 3540 -430 3540 -410 {}
N 3540 -350 3540 -300 {}
N 3320 -300 3540 -300 {}
C {sg13g2_pr/rhigh.sym} -600 -700 0 0 {name=R1 w=0.5u l=16790u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -750 0 0 {name=p1 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -600 -650 0 0 {name=p2 sig_type=std_logic lab=b}
C {sg13g2_pr/rhigh.sym} -600 -380 0 0 {name=R2 w=0.5u l=29880u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -430 0 0 {name=p3 sig_type=std_logic lab=b}
C {lab_pin.sym} -600 -330 0 0 {name=p4 sig_type=std_logic lab=x0}
C {sg13g2_pr/rhigh.sym} -600 -60 0 0 {name=R3 w=0.5u l=68530u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -110 0 0 {name=p5 sig_type=std_logic lab=b}
C {lab_pin.sym} -600 -10 0 0 {name=p6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -700 0 0 {name=MP0 l=40u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -650 0 0 {name=p7 sig_type=std_logic lab=pb}
C {lab_pin.sym} -340 -700 0 0 {name=p8 sig_type=std_logic lab=pb}
C {lab_pin.sym} -260 -750 0 0 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -700 0 1 {name=p10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} -280 -380 0 0 {name=RB w=0.5u l=44000u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 -430 0 0 {name=p11 sig_type=std_logic lab=pb}
C {lab_pin.sym} -280 -330 0 0 {name=p12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -700 0 0 {name=MP1 l=40u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -650 0 0 {name=p13 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 -700 0 0 {name=p14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 60 -750 0 0 {name=p15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -700 0 1 {name=p16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -60 0 0 {name=MN0 l=200u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -110 0 0 {name=p17 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 -60 0 0 {name=p18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 60 -10 0 0 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -60 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -700 0 0 {name=MQ l=40u w=1u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -650 0 0 {name=p21 sig_type=std_logic lab=x0}
C {lab_pin.sym} 300 -700 0 0 {name=p22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 -750 0 0 {name=p23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -700 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/npn13G2.sym} -600 260 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -580 210 0 0 {name=p25 sig_type=std_logic lab=x0}
C {lab_pin.sym} -660 260 0 0 {name=p26 sig_type=std_logic lab=x0}
C {lab_pin.sym} -580 310 0 0 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -540 260 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -280 260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -260 210 0 0 {name=p29 sig_type=std_logic lab=x0}
C {lab_pin.sym} -340 260 0 0 {name=p30 sig_type=std_logic lab=x0}
C {lab_pin.sym} -260 310 0 0 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 260 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 60 210 0 0 {name=p33 sig_type=std_logic lab=x0}
C {lab_pin.sym} -20 260 0 0 {name=p34 sig_type=std_logic lab=x0}
C {lab_pin.sym} 60 310 0 0 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 260 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 380 210 0 0 {name=p37 sig_type=std_logic lab=x0}
C {lab_pin.sym} 300 260 0 0 {name=p38 sig_type=std_logic lab=x0}
C {lab_pin.sym} 380 310 0 0 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -700 0 0 {name=MS1 l=40u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -650 0 0 {name=p41 sig_type=std_logic lab=y1}
C {lab_pin.sym} 620 -700 0 0 {name=p42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 -750 0 0 {name=p43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -700 0 1 {name=p44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -380 0 0 {name=MF1 l=20u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -330 0 0 {name=p45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -380 0 0 {name=p46 sig_type=std_logic lab=x0}
C {lab_pin.sym} 700 -430 0 0 {name=p47 sig_type=std_logic lab=y1}
C {lab_pin.sym} 740 -380 0 1 {name=p48 sig_type=std_logic lab=y1}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -60 0 0 {name=MD1 l=20u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -10 0 0 {name=p49 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 -60 0 0 {name=p50 sig_type=std_logic lab=x1}
C {lab_pin.sym} 700 -110 0 0 {name=p51 sig_type=std_logic lab=y1}
C {lab_pin.sym} 740 -60 0 1 {name=p52 sig_type=std_logic lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=MK1 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 210 0 0 {name=p53 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 260 0 0 {name=p54 sig_type=std_logic lab=nb}
C {lab_pin.sym} 700 310 0 0 {name=p55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 260 0 1 {name=p56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MS2 l=40u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -650 0 0 {name=p57 sig_type=std_logic lab=y2}
C {lab_pin.sym} 940 -700 0 0 {name=p58 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 -750 0 0 {name=p59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -700 0 1 {name=p60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -380 0 0 {name=MF2 l=20u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=p61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -380 0 0 {name=p62 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1020 -430 0 0 {name=p63 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1060 -380 0 1 {name=p64 sig_type=std_logic lab=y2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MD2 l=20u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 0 {name=p65 sig_type=std_logic lab=x2}
C {lab_pin.sym} 940 -60 0 0 {name=p66 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1020 -110 0 0 {name=p67 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1060 -60 0 1 {name=p68 sig_type=std_logic lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=MK2 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 0 {name=p69 sig_type=std_logic lab=x2}
C {lab_pin.sym} 940 260 0 0 {name=p70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 310 0 0 {name=p71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 260 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -700 0 0 {name=MS3 l=40u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -650 0 0 {name=p73 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1260 -700 0 0 {name=p74 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1340 -750 0 0 {name=p75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -700 0 1 {name=p76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -380 0 0 {name=MF3 l=20u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -330 0 0 {name=p77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -380 0 0 {name=p78 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1340 -430 0 0 {name=p79 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1380 -380 0 1 {name=p80 sig_type=std_logic lab=y3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -60 0 0 {name=MD3 l=20u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -10 0 0 {name=p81 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1260 -60 0 0 {name=p82 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1340 -110 0 0 {name=p83 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1380 -60 0 1 {name=p84 sig_type=std_logic lab=y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 260 0 0 {name=MK3 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 210 0 0 {name=p85 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1260 260 0 0 {name=p86 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1340 310 0 0 {name=p87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 260 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -700 0 0 {name=MS5 l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -650 0 0 {name=p105 sig_type=std_logic lab=y5}
C {lab_pin.sym} 1900 -700 0 0 {name=p106 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1980 -750 0 0 {name=p107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -700 0 1 {name=p108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -380 0 0 {name=MF5 l=5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -330 0 0 {name=p109 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1900 -380 0 0 {name=p110 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1980 -430 0 0 {name=p111 sig_type=std_logic lab=y5}
C {lab_pin.sym} 2020 -380 0 1 {name=p112 sig_type=std_logic lab=y5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -60 0 0 {name=MD5 l=5u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -10 0 0 {name=p113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 -60 0 0 {name=p114 sig_type=std_logic lab=b}
C {lab_pin.sym} 1980 -110 0 0 {name=p115 sig_type=std_logic lab=y5}
C {lab_pin.sym} 2020 -60 0 1 {name=p116 sig_type=std_logic lab=y5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 260 0 0 {name=MN1 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 210 0 0 {name=p117 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1900 260 0 0 {name=p118 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1980 310 0 0 {name=p119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 260 0 1 {name=p120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 260 0 0 {name=MN2 l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 210 0 0 {name=p121 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2220 260 0 0 {name=p122 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2300 310 0 0 {name=p123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 260 0 1 {name=p124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -700 0 0 {name=MP3 l=40u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -650 0 0 {name=p125 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2220 -700 0 0 {name=p126 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2300 -750 0 0 {name=p127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2340 -700 0 1 {name=p128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -700 0 0 {name=MP4 l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -650 0 0 {name=p129 sig_type=std_logic lab=e}
C {lab_pin.sym} 2540 -700 0 0 {name=p130 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2620 -750 0 0 {name=p131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 -700 0 1 {name=p132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 260 0 0 {name=MKG l=200u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 210 0 0 {name=p133 sig_type=std_logic lab=e}
C {lab_pin.sym} 2540 260 0 0 {name=p134 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2620 310 0 0 {name=p135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 260 0 1 {name=p136 sig_type=std_logic lab=VSS}
T {REFERENCE} -720 -960 0 0 0.3 0.3 {}
T {the trip lies where b equals x4 plus the top pair's offset, which puts 1.25 x0 plus 1.84 times the PTAT stack on SENSE} -720 -900 0 0 0.2 0.2 {}
T {DIVIDER} -720 600 0 0 0.3 0.3 {}
T {R1 46M, R2 81M and R3 187M. R3 scales the Vbe term by 1 + R1/R3 and R2 scales the PTAT term, for a full-current point near 1.245 V at typical, 1.265 V at fast that moves under 0.1 mV/K at tt} -720 660 0 0 0.2 0.2 {}
T {R2 also feeds the HBTs, about 4 nA beside MQ's 6 nA} -720 700 0 0 0.2 0.2 {}
T {BIAS} -720 740 0 0 0.3 0.3 {}
T {RB 120M into MP0 (8u/40u) sets 8 nA, and every PMOS unit is 1u/40u, 1 nA. The PTAT pairs need no accurate current} -720 780 0 0 0.2 0.2 {}
T {MP1 and MN0 (0.5u/200u) are four units each and make the NMOS line. 200 um keeps MN0's Vgs near 0.1 to 0.2 V, because the long LV NMOS runs at a few mV of Vgs at 1 nA} -720 820 0 0 0.2 0.2 {}
T {the NMOS line's error moves every sink at once, so it sets most of the trip sigma. Four units and three pairs at a ratio of three to one cut it about fourfold} -720 840 0 0 0.2 0.2 {}
T {MQ (six units) holds x0 up. After a failed DC step the solver can leave the HBT diodes near 0.36 V, and with three units such a state lasted tens of mV} -720 860 0 0 0.2 0.2 {}
T {Q1 to Q4, Nx=1 each: four draws of the 10% area mismatch give 1.3 mV on Vbe, selft=0 because self-heating is nil at nA} -720 900 0 0 0.2 0.2 {}
T {PTAT STACK} -720 940 0 0 0.3 0.3 {}
T {MS1 to MS3 (three units) source into y1 to y3 and MS5 (2u/40u) into y5. MK1 to MK3 (0.5u/200u) sink one unit from each x node, so each follower carries two} -720 980 0 0 0.2 0.2 {}
T {MF1 to MF3 are two 1u/20u copies and MD1 to MD3 are 24 fingers of 1u/20u, so each pair lifts x by n Vt ln 24, about 97 mV} -720 1020 0 0 0.2 0.2 {}
T {multiple units are m copies of one device, because a wide device does not carry its width in units (a single 4u MP1 moved the stack by 38 mV)} -720 1040 0 0 0.2 0.2 {}
T {the K side is made of fingers of the follower's width, because a wide LV PMOS shows a higher |Vth| than a narrow one at 1 nA} -720 1060 0 0 0.2 0.2 {}
T {MF5 (8u/5u) and MD5 (twelve 8u fingers) compare x4 with b. Their low Vsg keeps y5 0.1 V under VDD at ss and 0 C} -720 1100 0 0 0.2 0.2 {}
T {OUTPUT} -720 1140 0 0 0.3 0.3 {}
T {MN1 and MN2 (0.5u/200u) and MP3 (1u/40u) copy MF5's current, and MP4 (2u/40u) sources twice that on e against one unit in MKG} -720 1180 0 0 0.2 0.2 {}
T {MP4 is doubled so that e holds up from 2.9 to 3.4 V at ss, where MKG gains on the mirror before the clamp takes over} -720 1220 0 0 0.2 0.2 {}
T {below about 0.8 V at ss the stack has no headroom, x4 sits under b and the pair charges e, which MW3 then bounds} -720 1260 0 0 0.2 0.2 {}
N -600 -730 -600 -750 {}
N -600 -670 -600 -650 {}
N -600 -410 -600 -430 {}
N -600 -350 -600 -330 {}
N -600 -90 -600 -110 {}
N -600 -30 -600 -10 {}
N -260 -670 -260 -650 {}
N -300 -700 -340 -700 {}
N -260 -730 -260 -750 {}
N -260 -700 -220 -700 {}
N -280 -410 -280 -430 {}
N -280 -350 -280 -330 {}
N 60 -670 60 -650 {}
N 20 -700 -20 -700 {}
N 60 -730 60 -750 {}
N 60 -700 100 -700 {}
N 60 -90 60 -110 {}
N 20 -60 -20 -60 {}
N 60 -30 60 -10 {}
N 60 -60 100 -60 {}
N 380 -670 380 -650 {}
N 340 -700 300 -700 {}
N 380 -730 380 -750 {}
N 380 -700 420 -700 {}
N -580 230 -580 210 {}
N -620 260 -660 260 {}
N -580 290 -580 310 {}
N -580 260 -540 260 {}
N -260 230 -260 210 {}
N -300 260 -340 260 {}
N -260 290 -260 310 {}
N -260 260 -220 260 {}
N 60 230 60 210 {}
N 20 260 -20 260 {}
N 60 290 60 310 {}
N 60 260 100 260 {}
N 380 230 380 210 {}
N 340 260 300 260 {}
N 380 290 380 310 {}
N 380 260 420 260 {}
N 700 -670 700 -650 {}
N 660 -700 620 -700 {}
N 700 -730 700 -750 {}
N 700 -700 740 -700 {}
N 700 -350 700 -330 {}
N 660 -380 620 -380 {}
N 700 -410 700 -430 {}
N 700 -380 740 -380 {}
N 700 -30 700 -10 {}
N 660 -60 620 -60 {}
N 700 -90 700 -110 {}
N 700 -60 740 -60 {}
N 700 230 700 210 {}
N 660 260 620 260 {}
N 700 290 700 310 {}
N 700 260 740 260 {}
N 1020 -670 1020 -650 {}
N 980 -700 940 -700 {}
N 1020 -730 1020 -750 {}
N 1020 -700 1060 -700 {}
N 1020 -350 1020 -330 {}
N 980 -380 940 -380 {}
N 1020 -410 1020 -430 {}
N 1020 -380 1060 -380 {}
N 1020 -30 1020 -10 {}
N 980 -60 940 -60 {}
N 1020 -90 1020 -110 {}
N 1020 -60 1060 -60 {}
N 1020 230 1020 210 {}
N 980 260 940 260 {}
N 1020 290 1020 310 {}
N 1020 260 1060 260 {}
N 1340 -670 1340 -650 {}
N 1300 -700 1260 -700 {}
N 1340 -730 1340 -750 {}
N 1340 -700 1380 -700 {}
N 1340 -350 1340 -330 {}
N 1300 -380 1260 -380 {}
N 1340 -410 1340 -430 {}
N 1340 -380 1380 -380 {}
N 1340 -30 1340 -10 {}
N 1300 -60 1260 -60 {}
N 1340 -90 1340 -110 {}
N 1340 -60 1380 -60 {}
N 1340 230 1340 210 {}
N 1300 260 1260 260 {}
N 1340 290 1340 310 {}
N 1340 260 1380 260 {}
N 1980 -670 1980 -650 {}
N 1940 -700 1900 -700 {}
N 1980 -730 1980 -750 {}
N 1980 -700 2020 -700 {}
N 1980 -350 1980 -330 {}
N 1940 -380 1900 -380 {}
N 1980 -410 1980 -430 {}
N 1980 -380 2020 -380 {}
N 1980 -30 1980 -10 {}
N 1940 -60 1900 -60 {}
N 1980 -90 1980 -110 {}
N 1980 -60 2020 -60 {}
N 1980 230 1980 210 {}
N 1940 260 1900 260 {}
N 1980 290 1980 310 {}
N 1980 260 2020 260 {}
N 2300 230 2300 210 {}
N 2260 260 2220 260 {}
N 2300 290 2300 310 {}
N 2300 260 2340 260 {}
N 2300 -670 2300 -650 {}
N 2260 -700 2220 -700 {}
N 2300 -730 2300 -750 {}
N 2300 -700 2340 -700 {}
N 2620 -670 2620 -650 {}
N 2580 -700 2540 -700 {}
N 2620 -730 2620 -750 {}
N 2620 -700 2660 -700 {}
N 2620 230 2620 210 {}
N 2580 260 2540 260 {}
N 2620 290 2620 310 {}
N 2620 260 2660 260 {}
T {SHUNT} 3000 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -760 0 0 {name=M17 l=0.45u w=120u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -790 0 0 {name=q1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -760 0 0 {name=q2 sig_type=std_logic lab=g}
C {lab_pin.sym} 3020 -730 0 0 {name=q3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -760 0 1 {name=q4 sig_type=std_logic lab=VSS}
T {thick oxide near weak inversion, 15 to 105 uA in about 0.1 V of g and pA of leakage} 3080 -780 0 0 0.2 0.2 {}
T {GATE AMPLIFIER} 3000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -420 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -390 0 0 {name=q5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2980 -420 0 0 {name=q6 sig_type=std_logic lab=a1}
C {lab_pin.sym} 3020 -450 0 0 {name=q7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -420 0 1 {name=q8 sig_type=std_logic lab=VDD}
T {short mirror, its pole stays far above the loop} 3080 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -420 0 0 {name=MB2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -390 0 0 {name=q9 sig_type=std_logic lab=g}
C {lab_pin.sym} 3680 -420 0 0 {name=q10 sig_type=std_logic lab=a1}
C {lab_pin.sym} 3720 -450 0 0 {name=q11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720 -420 0 1 {name=q12 sig_type=std_logic lab=VDD}
T {pull-up, 2 times the follower current} 3780 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -160 0 0 {name=MF l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -190 0 0 {name=q13 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2980 -160 0 0 {name=q14 sig_type=std_logic lab=e}
C {lab_pin.sym} 3020 -130 0 0 {name=q15 sig_type=std_logic lab=f}
C {lab_pin.sym} 3020 -160 0 1 {name=q16 sig_type=std_logic lab=VSS}
T {thick oxide, so e sits near 0.5 V and the shunt stays off while e follows VDD up} 3080 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 440 0 0 {name=R7 w=0.5u l=100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 410 0 0 {name=q17 sig_type=std_logic lab=f}
C {lab_pin.sym} 3000 470 0 0 {name=q18 sig_type=std_logic lab=VSS}
T {270 kohm, about 0.1 uA per 30 mV of f} 3080 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3700 -160 0 0 {name=R8 w=0.5u l=800u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 -190 0 0 {name=q19 sig_type=std_logic lab=g}
C {lab_pin.sym} 3700 -130 0 0 {name=q20 sig_type=std_logic lab=VSS}
T {R8 over R7 times the mirror ratio sets a gain of up to 16 from e to g} 3780 -180 0 0 0.2 0.2 {}
T {FEEDS} 4400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4400 -760 0 0 {name=C2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 4400 -790 0 0 {name=q21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4400 -730 0 0 {name=q22 sig_type=std_logic lab=e}
T {proportional feed, e follows VDD by C2/(C2+C5)} 4480 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 -460 0 0 {name=C5 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 4400 -490 0 0 {name=q23 sig_type=std_logic lab=e}
C {lab_pin.sym} 4400 -430 0 0 {name=q24 sig_type=std_logic lab=VSS}
T {with C2 sets the integral corner of the front end} 4480 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 -160 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 4400 -190 0 0 {name=q25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4400 -130 0 0 {name=q26 sig_type=std_logic lab=g}
T {fast feed onto g above the amplifier poles, for the on-chip loop} 4480 -180 0 0 0.2 0.2 {}
T {REPLICA CLAMP} 5100 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -760 0 0 {name=M53 l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -730 0 0 {name=q27 sig_type=std_logic lab=clampgate}
C {lab_pin.sym} 5080 -760 0 0 {name=q28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5120 -790 0 0 {name=q29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120 -760 0 1 {name=q30 sig_type=std_logic lab=VDD}
T {2 units into the replica} 5180 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -460 0 0 {name=M56 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -490 0 0 {name=q31 sig_type=std_logic lab=clampgate}
C {lab_pin.sym} 5080 -460 0 0 {name=q32 sig_type=std_logic lab=clampgate}
C {lab_pin.sym} 5120 -430 0 0 {name=q33 sig_type=std_logic lab=r1}
C {lab_pin.sym} 5120 -460 0 1 {name=q34 sig_type=std_logic lab=VSS}
T {level matched by M57} 5180 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -160 0 0 {name=M54 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -190 0 0 {name=q35 sig_type=std_logic lab=r1}
C {lab_pin.sym} 5080 -160 0 0 {name=q36 sig_type=std_logic lab=r1}
C {lab_pin.sym} 5120 -130 0 0 {name=q37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120 -160 0 1 {name=q38 sig_type=std_logic lab=VSS}
T {MF at 1/25 width, so 2 nA here matches 50 nA in MF} 5180 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -160 0 0 {name=M60 l=100u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -130 0 0 {name=q39 sig_type=std_logic lab=e}
C {lab_pin.sym} 5780 -160 0 0 {name=q40 sig_type=std_logic lab=kb}
C {lab_pin.sym} 5820 -190 0 0 {name=q41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 -160 0 1 {name=q42 sig_type=std_logic lab=VDD}
T {feeds e from the clamp while VSTORE falls from 5 V, weak enough for MW3 to hold e} 5880 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 440 0 0 {name=M57 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 410 0 0 {name=q51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5080 440 0 0 {name=q52 sig_type=std_logic lab=clampgate}
C {lab_pin.sym} 5120 470 0 0 {name=q53 sig_type=std_logic lab=e}
C {lab_pin.sym} 5120 440 0 1 {name=q54 sig_type=std_logic lab=VSS}
T {floor follower into e, a quarter of M56, holds e near the point where MF starts} 5180 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 -300 0 1 {name=q0 sig_type=std_logic lab=g}
T {WIND-UP CLAMP} 6800 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -760 0 0 {name=MB3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 -730 0 0 {name=w17 sig_type=std_logic lab=excess}
C {lab_pin.sym} 6780 -760 0 0 {name=w18 sig_type=std_logic lab=a1}
C {lab_pin.sym} 6820 -790 0 0 {name=w19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6820 -760 0 1 {name=w20 sig_type=std_logic lab=VDD}
T {W/L at 1/64 of MB1, so it senses the follower current} 6880 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 -460 0 0 {name=MW1 l=200u w=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 -490 0 0 {name=w21 sig_type=std_logic lab=excess}
C {lab_pin.sym} 6780 -460 0 0 {name=w22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 6820 -430 0 0 {name=w23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 -460 0 1 {name=w24 sig_type=std_logic lab=VSS}
T {five NMOS units set the limit where g reaches 0.9 to 1.0 V at 1.32 V, 1.3 mA or more in the shunt at every corner} 6880 -480 0 0 0.2 0.2 {}
T {the limit follows the bias line, so below about 1 V the shunt carries nA however far the pair drives e} 6880 -450 0 0 0.2 0.2 {}
T {a larger array on nb moves the stack, because its gate leakage is not small against nA (60 units lifted x4 by 48 mV at ff, 70 C)} 6880 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 -160 0 0 {name=MW2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 -190 0 0 {name=w25 sig_type=std_logic lab=excess}
C {lab_pin.sym} 6780 -160 0 0 {name=w26 sig_type=std_logic lab=excess}
C {lab_pin.sym} 6820 -130 0 0 {name=w27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 -160 0 1 {name=w28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 140 0 0 {name=MW3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 110 0 0 {name=w29 sig_type=std_logic lab=e}
C {lab_pin.sym} 6780 140 0 0 {name=w30 sig_type=std_logic lab=excess}
C {lab_pin.sym} 6820 170 0 0 {name=w31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 140 0 1 {name=w32 sig_type=std_logic lab=VSS}
T {MW3 sinks only the excess over the limit, so e stops 24 to 32 mV past the full-current point at 1.32 V and a held VSTORE leaves little wind-up} 6880 120 0 0 0.2 0.2 {}
T {thick oxide, because a thin-oxide pair leaked nA into e at ff, 70 C} 6880 150 0 0 0.2 0.2 {}
