v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rhigh.sym} -560 -200 0 0 {name=R1 w=0.5u l=12450u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -560 20 0 0 {name=R2 w=0.5u l=37916u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 0 0 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 330 0 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 430 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 660 220 0 1 {name=Q13 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 760 220 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 990 220 0 1 {name=Q15 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1090 220 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/rhigh.sym} -140 1030 0 0 {name=R3 w=0.5u l=2748u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -220 1120 0 0 {name=R4 w=0.5u l=6487u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 1 {name=M1 l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 1 {name=M2 l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -560 0 1 {name=M3 l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -440 0 1 {name=M4 l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -560 0 0 {name=M5 l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -440 0 0 {name=M6 l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -560 0 0 {name=M7 l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -440 0 0 {name=M8 l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -160 0 0 {name=M10 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -40 0 0 {name=M9 l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -160 0 0 {name=M12 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -40 0 0 {name=M11 l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -160 0 0 {name=M14 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -40 0 0 {name=M13 l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -160 0 0 {name=M16 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -40 0 0 {name=M15 l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 -160 0 0 {name=M17 l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 -40 0 0 {name=M18 l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3320 -360 0 0 {name=C1 model=cap_cmim w=150u l=150u m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 660 0 0 1 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 760 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 990 0 0 1 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1090 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 0 220 0 1 {name=Q9 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 100 220 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 330 220 0 1 {name=Q11 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 430 220 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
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
C {sg13g2_pr/npn13G2.sym} 0 440 0 1 {name=Q17 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 100 440 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 330 440 0 1 {name=Q19 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 430 440 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 660 440 0 1 {name=Q21 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 760 440 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 990 440 0 1 {name=Q23 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1090 440 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 0 660 0 1 {name=Q25 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 100 660 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 330 660 0 1 {name=Q27 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 430 660 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 660 660 0 1 {name=Q29 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 760 660 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 990 660 0 1 {name=Q31 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1090 660 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 0 880 0 1 {name=Q33 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 100 880 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 330 880 0 1 {name=Q35 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 430 880 0 0 {name=Q36 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 660 880 0 1 {name=Q37 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 760 880 0 0 {name=Q38 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 990 880 0 1 {name=Q39 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1090 880 0 0 {name=Q40 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -160 0 0 {name=M20 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -40 0 0 {name=M19 l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -160 0 0 {name=M22 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -40 0 0 {name=M21 l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} -740 -920 0 0 {name=p6 lab=VDD}
C {iopin.sym} -740 -890 0 0 {name=p7 lab=SENSE}
C {iopin.sym} -740 -860 0 0 {name=p8 lab=VSS}
T {DIVIDER} -720 -300 0 0 0.3 0.3 {}
C {lab_pin.sym} -560 -250 0 1 {name=l1 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -560 70 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {divider 36.8M / 112.1M for a trip of 1.27 to 1.28 V at typical, 8 nA} -720 110 0 0 0.2 0.2 {}
T {BROKAW COMPARATOR} -100 -260 0 0 0.3 0.3 {}
C {lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 490 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 220 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 220 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 220 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 490 220 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 220 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 220 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 220 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 220 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 440 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 440 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 440 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 490 440 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 440 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 440 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 440 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 440 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 660 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 660 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 660 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 490 660 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 660 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 660 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 660 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 660 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 880 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 880 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 880 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 490 880 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 880 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 880 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 880 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 880 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -400 -80 0 0 {name=l43 sig_type=std_logic lab=b}
T {8 against 320 emitters on 8 and 32 instances. The kit draws 10% area sigma per instance whatever Nx, and ln 40 in place of ln 24 lowers the trip's gain from it} 100 990 0 0 0.2 0.2 {}
T {selft=0, because self-heating is nil at nA and stalls the operating point} 100 1010 0 0 0.2 0.2 {}
T {unit side Q1 to Q8, large side Q9 to Q40} -100 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 1170 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -140 980 1 0 {name=l45 sig_type=std_logic lab=e2}
C {lab_wire.sym} -220 1020 1 0 {name=l46 sig_type=std_logic lab=e}
T {R3 8.1M sets I1 = I2 = Vt ln(40) / R3, 12 nA} -100 1060 0 0 0.2 0.2 {}
T {R4 19.2M gives a flat trip from 27 to 70 C, which keeps the fast turn-on above 1.22 V} -200 1190 0 0 0.2 0.2 {}
T {PMOS MIRRORS} 460 -760 0 0 0.3 0.3 {}
T {self-cascode PMOS mirrors, where 2u/40u sets the current (80 um2 for matching) and 8u/10u cascodes it} 460 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -610 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -440 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -610 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -440 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -610 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -440 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 -610 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -440 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 580 -500 1 0 {name=l55 sig_type=std_logic lab=s1}
C {lab_wire.sym} 920 -500 1 0 {name=l56 sig_type=std_logic lab=s3}
C {lab_wire.sym} 1300 -500 1 0 {name=l57 sig_type=std_logic lab=s2}
C {lab_wire.sym} 1640 -500 1 0 {name=l58 sig_type=std_logic lab=s4}
C {lab_wire.sym} 580 -200 1 0 {name=l59 sig_type=std_logic lab=c1}
C {lab_wire.sym} 1300 -150 1 0 {name=l60 sig_type=std_logic lab=c2}
T {N1 MIRROR} 1820 -800 0 0 0.3 0.3 {}
T {n1 diode of three pairs, and three equal pairs sink from g. The trip lies where I1 = I2, and a 1:1 copy in place of 1:3 lowers the trip's gain from mirror mismatch} 1820 -760 0 0 0.2 0.2 {}
T {2u/160u lifts n1 from 0.07 to 0.11 V at ff and 70 C, so the diode stays saturated like the copies at g. Its 320 um2 also halves their current mismatch} 1820 -740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 -160 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1920 -100 1 0 {name=l62 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1920 10 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 -160 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2120 -100 1 0 {name=l65 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2120 10 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 -160 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2320 -100 1 0 {name=l68 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2320 10 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 -160 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2520 -100 1 0 {name=l71 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2520 10 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2760 -160 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2720 -100 1 0 {name=l74 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2720 10 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 -160 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2920 -100 1 0 {name=l77 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2920 10 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2200 -240 0 0 {name=l79 sig_type=std_logic lab=n1}
T {SHUNT} 3060 -640 0 0 0.3 0.3 {}
C {lab_pin.sym} 3170 -220 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3210 -160 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3170 -100 1 0 {name=l82 sig_type=std_logic lab=m}
C {lab_pin.sym} 3170 10 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {stacked short shunt, 10 uA at g 0.5 V and 100 uA at 0.91 V. The off-current follows W, not W/L} 2980 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 -410 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {34 pF from VDD lets the shunt follow VDD above the slow path, for 55 to 72 deg of margin with the board capacitor} 3060 -600 0 0 0.2 0.2 {}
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
T {M30 drives g up when kb falls, so the gate stays up where the mirrors starve it (from 3.7 V at fast)} 3460 -520 0 0 0.2 0.2 {}
C {lab_wire.sym} 1100 -300 0 0 {name=l100 sig_type=std_logic lab=g}
N -560 -250 -560 -230 {}
N -560 -170 -560 -80 {}
N -560 -80 -560 -10 {}
N -560 50 -560 70 {}
N 20 0 50 0 {}
N 50 0 80 0 {}
N 50 -80 50 0 {}
N -80 0 -20 0 {}
N 120 0 160 0 {}
N -20 -50 -20 -30 {}
N -20 30 -20 50 {}
N 120 -50 120 -30 {}
N 120 30 120 50 {}
N 350 0 380 0 {}
N 380 0 410 0 {}
N 380 -80 380 0 {}
N 250 0 310 0 {}
N 450 0 490 0 {}
N 310 -50 310 -30 {}
N 310 30 310 50 {}
N 450 -50 450 -30 {}
N 450 30 450 50 {}
N 680 0 710 0 {}
N 710 0 740 0 {}
N 710 -80 710 0 {}
N 580 0 640 0 {}
N 780 0 820 0 {}
N 640 -50 640 -30 {}
N 640 30 640 50 {}
N 780 -50 780 -30 {}
N 780 30 780 50 {}
N 1010 0 1040 0 {}
N 1040 0 1070 0 {}
N 1040 -80 1040 0 {}
N 910 0 970 0 {}
N 1110 0 1150 0 {}
N 970 -50 970 -30 {}
N 970 30 970 50 {}
N 1110 -50 1110 -30 {}
N 1110 30 1110 50 {}
N -180 -80 50 -80 {}
N 50 -80 380 -80 {}
N 380 -80 710 -80 {}
N 710 -80 1040 -80 {}
N -20 -50 120 -50 {}
N 120 -50 310 -50 {}
N 310 -50 450 -50 {}
N 450 -50 580 -50 {}
N 580 -50 640 -50 {}
N 640 -50 780 -50 {}
N 780 -50 970 -50 {}
N 970 -50 1110 -50 {}
N -220 50 -20 50 {}
N -20 50 120 50 {}
N 120 50 310 50 {}
N 310 50 450 50 {}
N 450 50 640 50 {}
N 640 50 780 50 {}
N 780 50 970 50 {}
N 970 50 1110 50 {}
N 20 220 50 220 {}
N 50 220 80 220 {}
N 50 140 50 220 {}
N -80 220 -20 220 {}
N 120 220 160 220 {}
N -20 170 -20 190 {}
N -20 250 -20 270 {}
N 120 170 120 190 {}
N 120 250 120 270 {}
N 350 220 380 220 {}
N 380 220 410 220 {}
N 380 140 380 220 {}
N 250 220 310 220 {}
N 450 220 490 220 {}
N 310 170 310 190 {}
N 310 250 310 270 {}
N 450 170 450 190 {}
N 450 250 450 270 {}
N 680 220 710 220 {}
N 710 220 740 220 {}
N 710 140 710 220 {}
N 580 220 640 220 {}
N 780 220 820 220 {}
N 640 170 640 190 {}
N 640 250 640 270 {}
N 780 170 780 190 {}
N 780 250 780 270 {}
N 1010 220 1040 220 {}
N 1040 220 1070 220 {}
N 1040 140 1040 220 {}
N 910 220 970 220 {}
N 1110 220 1150 220 {}
N 970 170 970 190 {}
N 970 250 970 270 {}
N 1110 170 1110 190 {}
N 1110 250 1110 270 {}
N -180 140 50 140 {}
N 50 140 380 140 {}
N 380 140 710 140 {}
N 710 140 1040 140 {}
N -20 170 120 170 {}
N 120 170 310 170 {}
N 310 170 450 170 {}
N 450 170 640 170 {}
N 640 170 780 170 {}
N 780 170 970 170 {}
N 970 170 1110 170 {}
N 1110 170 1300 170 {}
N -140 270 -20 270 {}
N -20 270 120 270 {}
N 120 270 310 270 {}
N 310 270 450 270 {}
N 450 270 640 270 {}
N 640 270 780 270 {}
N 780 270 970 270 {}
N 970 270 1110 270 {}
N 20 440 50 440 {}
N 50 440 80 440 {}
N 50 360 50 440 {}
N -80 440 -20 440 {}
N 120 440 160 440 {}
N -20 390 -20 410 {}
N -20 470 -20 490 {}
N 120 390 120 410 {}
N 120 470 120 490 {}
N 350 440 380 440 {}
N 380 440 410 440 {}
N 380 360 380 440 {}
N 250 440 310 440 {}
N 450 440 490 440 {}
N 310 390 310 410 {}
N 310 470 310 490 {}
N 450 390 450 410 {}
N 450 470 450 490 {}
N 680 440 710 440 {}
N 710 440 740 440 {}
N 710 360 710 440 {}
N 580 440 640 440 {}
N 780 440 820 440 {}
N 640 390 640 410 {}
N 640 470 640 490 {}
N 780 390 780 410 {}
N 780 470 780 490 {}
N 1010 440 1040 440 {}
N 1040 440 1070 440 {}
N 1040 360 1040 440 {}
N 910 440 970 440 {}
N 1110 440 1150 440 {}
N 970 390 970 410 {}
N 970 470 970 490 {}
N 1110 390 1110 410 {}
N 1110 470 1110 490 {}
N -180 360 50 360 {}
N 50 360 380 360 {}
N 380 360 710 360 {}
N 710 360 1040 360 {}
N -20 390 120 390 {}
N 120 390 310 390 {}
N 310 390 450 390 {}
N 450 390 640 390 {}
N 640 390 780 390 {}
N 780 390 970 390 {}
N 970 390 1110 390 {}
N 1110 390 1300 390 {}
N -140 490 -20 490 {}
N -20 490 120 490 {}
N 120 490 310 490 {}
N 310 490 450 490 {}
N 450 490 640 490 {}
N 640 490 780 490 {}
N 780 490 970 490 {}
N 970 490 1110 490 {}
N 20 660 50 660 {}
N 50 660 80 660 {}
N 50 580 50 660 {}
N -80 660 -20 660 {}
N 120 660 160 660 {}
N -20 610 -20 630 {}
N -20 690 -20 710 {}
N 120 610 120 630 {}
N 120 690 120 710 {}
N 350 660 380 660 {}
N 380 660 410 660 {}
N 380 580 380 660 {}
N 250 660 310 660 {}
N 450 660 490 660 {}
N 310 610 310 630 {}
N 310 690 310 710 {}
N 450 610 450 630 {}
N 450 690 450 710 {}
N 680 660 710 660 {}
N 710 660 740 660 {}
N 710 580 710 660 {}
N 580 660 640 660 {}
N 780 660 820 660 {}
N 640 610 640 630 {}
N 640 690 640 710 {}
N 780 610 780 630 {}
N 780 690 780 710 {}
N 1010 660 1040 660 {}
N 1040 660 1070 660 {}
N 1040 580 1040 660 {}
N 910 660 970 660 {}
N 1110 660 1150 660 {}
N 970 610 970 630 {}
N 970 690 970 710 {}
N 1110 610 1110 630 {}
N 1110 690 1110 710 {}
N -180 580 50 580 {}
N 50 580 380 580 {}
N 380 580 710 580 {}
N 710 580 1040 580 {}
N -20 610 120 610 {}
N 120 610 310 610 {}
N 310 610 450 610 {}
N 450 610 640 610 {}
N 640 610 780 610 {}
N 780 610 970 610 {}
N 970 610 1110 610 {}
N 1110 610 1300 610 {}
N -140 710 -20 710 {}
N -20 710 120 710 {}
N 120 710 310 710 {}
N 310 710 450 710 {}
N 450 710 640 710 {}
N 640 710 780 710 {}
N 780 710 970 710 {}
N 970 710 1110 710 {}
N 20 880 50 880 {}
N 50 880 80 880 {}
N 50 800 50 880 {}
N -80 880 -20 880 {}
N 120 880 160 880 {}
N -20 830 -20 850 {}
N -20 910 -20 930 {}
N 120 830 120 850 {}
N 120 910 120 930 {}
N 350 880 380 880 {}
N 380 880 410 880 {}
N 380 800 380 880 {}
N 250 880 310 880 {}
N 450 880 490 880 {}
N 310 830 310 850 {}
N 310 910 310 930 {}
N 450 830 450 850 {}
N 450 910 450 930 {}
N 680 880 710 880 {}
N 710 880 740 880 {}
N 710 800 710 880 {}
N 580 880 640 880 {}
N 780 880 820 880 {}
N 640 830 640 850 {}
N 640 910 640 930 {}
N 780 830 780 850 {}
N 780 910 780 930 {}
N 1010 880 1040 880 {}
N 1040 880 1070 880 {}
N 1040 800 1040 880 {}
N 910 880 970 880 {}
N 1110 880 1150 880 {}
N 970 830 970 850 {}
N 970 910 970 930 {}
N 1110 830 1110 850 {}
N 1110 910 1110 930 {}
N -180 800 50 800 {}
N 50 800 380 800 {}
N 380 800 710 800 {}
N 710 800 1040 800 {}
N -20 830 120 830 {}
N 120 830 310 830 {}
N 310 830 450 830 {}
N 450 830 640 830 {}
N 640 830 780 830 {}
N 780 830 970 830 {}
N 970 830 1110 830 {}
N 1110 830 1300 830 {}
N -140 930 -20 930 {}
N -20 930 120 930 {}
N 120 930 310 930 {}
N 310 930 450 930 {}
N 450 930 640 930 {}
N 640 930 780 930 {}
N 780 930 970 930 {}
N 970 930 1110 930 {}
N -180 -80 -180 140 {}
N -180 140 -180 360 {}
N -180 360 -180 580 {}
N -180 580 -180 800 {}
N -560 -80 -180 -80 {}
N -140 270 -140 490 {}
N -140 490 -140 710 {}
N -140 710 -140 930 {}
N -140 930 -140 1000 {}
N -140 1060 -140 1090 {}
N -220 1090 -140 1090 {}
N -220 50 -220 1090 {}
N -220 1150 -220 1170 {}
N 580 -590 580 -560 {}
N 580 -610 580 -590 {}
N 580 -530 580 -470 {}
N 540 -440 580 -440 {}
N 920 -590 920 -560 {}
N 920 -610 920 -590 {}
N 920 -530 920 -470 {}
N 920 -440 960 -440 {}
N 1300 -590 1300 -560 {}
N 1300 -610 1300 -590 {}
N 1300 -530 1300 -470 {}
N 1260 -440 1300 -440 {}
N 1640 -590 1640 -560 {}
N 1640 -610 1640 -590 {}
N 1640 -530 1640 -470 {}
N 1640 -440 1680 -440 {}
N 620 -560 750 -560 {}
N 750 -560 880 -560 {}
N 620 -440 750 -440 {}
N 750 -440 880 -440 {}
N 750 -560 750 -440 {}
N 750 -440 750 -380 {}
N 580 -380 750 -380 {}
N 1340 -560 1470 -560 {}
N 1470 -560 1600 -560 {}
N 1340 -440 1470 -440 {}
N 1470 -440 1600 -440 {}
N 1470 -560 1470 -440 {}
N 1470 -440 1470 -380 {}
N 1300 -380 1470 -380 {}
N 580 -410 580 -380 {}
N 580 -380 580 -50 {}
N 1300 -410 1300 -380 {}
N 1300 -380 1300 170 {}
N 1300 170 1300 390 {}
N 1300 390 1300 610 {}
N 1300 610 1300 830 {}
N 920 -410 920 -300 {}
N 1920 -160 1960 -160 {}
N 1920 -130 1920 -70 {}
N 1920 -40 1920 -10 {}
N 1920 -10 1920 10 {}
N 1860 -160 1880 -160 {}
N 1860 -40 1880 -40 {}
N 1920 -240 1920 -190 {}
N 1860 -240 1860 -160 {}
N 1860 -160 1860 -40 {}
N 1860 -40 1860 60 {}
N 2120 -160 2160 -160 {}
N 2120 -130 2120 -70 {}
N 2120 -40 2120 -10 {}
N 2120 -10 2120 10 {}
N 2060 -160 2080 -160 {}
N 2060 -40 2080 -40 {}
N 2120 -240 2120 -190 {}
N 2060 -240 2060 -160 {}
N 2060 -160 2060 -40 {}
N 2060 -40 2060 60 {}
N 2320 -160 2360 -160 {}
N 2320 -130 2320 -70 {}
N 2320 -40 2320 -10 {}
N 2320 -10 2320 10 {}
N 2260 -160 2280 -160 {}
N 2260 -40 2280 -40 {}
N 2320 -240 2320 -190 {}
N 2260 -240 2260 -160 {}
N 2260 -160 2260 -40 {}
N 2260 -40 2260 60 {}
N 2520 -160 2560 -160 {}
N 2520 -130 2520 -70 {}
N 2520 -40 2520 -10 {}
N 2520 -10 2520 10 {}
N 2460 -160 2480 -160 {}
N 2460 -40 2480 -40 {}
N 2520 -300 2520 -190 {}
N 2460 -160 2460 -40 {}
N 2460 -40 2460 60 {}
N 2720 -160 2760 -160 {}
N 2720 -130 2720 -70 {}
N 2720 -40 2720 -10 {}
N 2720 -10 2720 10 {}
N 2660 -160 2680 -160 {}
N 2660 -40 2680 -40 {}
N 2720 -300 2720 -190 {}
N 2660 -160 2660 -40 {}
N 2660 -40 2660 60 {}
N 2920 -160 2960 -160 {}
N 2920 -130 2920 -70 {}
N 2920 -40 2920 -10 {}
N 2920 -10 2920 10 {}
N 2860 -160 2880 -160 {}
N 2860 -40 2880 -40 {}
N 2920 -300 2920 -190 {}
N 2860 -160 2860 -40 {}
N 2860 -40 2860 60 {}
N 1860 -240 1920 -240 {}
N 1920 -240 2060 -240 {}
N 2060 -240 2120 -240 {}
N 2120 -240 2260 -240 {}
N 2260 -240 2320 -240 {}
N 1860 60 2060 60 {}
N 2060 60 2260 60 {}
N 2260 60 2460 60 {}
N 2460 60 2660 60 {}
N 2660 60 2860 60 {}
N 1640 -410 1640 -340 {}
N 1640 -340 1860 -340 {}
N 1860 -340 1860 -240 {}
N 3170 -220 3170 -190 {}
N 3170 -160 3210 -160 {}
N 3170 -130 3170 -70 {}
N 3170 -40 3170 -10 {}
N 3170 -10 3170 10 {}
N 3110 -300 3110 -160 {}
N 3110 -160 3110 -40 {}
N 3110 -160 3130 -160 {}
N 3110 -40 3130 -40 {}
N 3320 -410 3320 -390 {}
N 3320 -330 3320 -300 {}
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
N 920 -300 2520 -300 {}
N 2520 -300 2720 -300 {}
N 2720 -300 2920 -300 {}
N 2920 -300 3110 -300 {}
N 3110 -300 3320 -300 {}
N 3320 -300 3540 -300 {}
