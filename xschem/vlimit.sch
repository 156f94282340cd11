v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=SENSE}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=VSS}
T {Storage-node shunt regulator: Brokaw comparator, mirrors, stacked NMOS shunt} -600 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} -400 -400 0 0 {name=R1 w=0.5u l=12819u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -430 0 1 {name=l1 lab=SENSE}
C {lab_pin.sym} -400 -370 0 1 {name=l2 lab=b}
C {sg13g2_pr/rhigh.sym} -400 -200 0 0 {name=R2 w=0.5u l=37916u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -230 0 1 {name=l3 lab=b}
C {lab_pin.sym} -400 -170 0 1 {name=l4 lab=VSS}
T {divider 37.9M / 112.1M: trip 1.265 V, 8 nA} -380 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -80 -130 0 1 {name=l5 lab=c1}
C {lab_pin.sym} -120 -100 0 0 {name=l6 lab=b}
C {lab_pin.sym} -80 -70 0 1 {name=l7 lab=e}
C {lab_pin.sym} -80 -100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 20 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 40 -130 0 1 {name=l9 lab=c1}
C {lab_pin.sym} 0 -100 0 0 {name=l10 lab=b}
C {lab_pin.sym} 40 -70 0 1 {name=l11 lab=e}
C {lab_pin.sym} 40 -100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 160 -130 0 1 {name=l13 lab=c1}
C {lab_pin.sym} 120 -100 0 0 {name=l14 lab=b}
C {lab_pin.sym} 160 -70 0 1 {name=l15 lab=e}
C {lab_pin.sym} 160 -100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 280 -130 0 1 {name=l17 lab=c1}
C {lab_pin.sym} 240 -100 0 0 {name=l18 lab=b}
C {lab_pin.sym} 280 -70 0 1 {name=l19 lab=e}
C {lab_pin.sym} 280 -100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 -100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 -130 0 1 {name=l21 lab=c2}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=b}
C {lab_pin.sym} 520 -70 0 1 {name=l23 lab=e2}
C {lab_pin.sym} 520 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 -100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 -130 0 1 {name=l25 lab=c2}
C {lab_pin.sym} 600 -100 0 0 {name=l26 lab=b}
C {lab_pin.sym} 640 -70 0 1 {name=l27 lab=e2}
C {lab_pin.sym} 640 -100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 -100 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 760 -130 0 1 {name=l29 lab=c2}
C {lab_pin.sym} 720 -100 0 0 {name=l30 lab=b}
C {lab_pin.sym} 760 -70 0 1 {name=l31 lab=e2}
C {lab_pin.sym} 760 -100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 -100 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 880 -130 0 1 {name=l33 lab=c2}
C {lab_pin.sym} 840 -100 0 0 {name=l34 lab=b}
C {lab_pin.sym} 880 -70 0 1 {name=l35 lab=e2}
C {lab_pin.sym} 880 -100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 -100 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1000 -130 0 1 {name=l37 lab=c2}
C {lab_pin.sym} 960 -100 0 0 {name=l38 lab=b}
C {lab_pin.sym} 1000 -70 0 1 {name=l39 lab=e2}
C {lab_pin.sym} 1000 -100 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 -100 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1120 -130 0 1 {name=l41 lab=c2}
C {lab_pin.sym} 1080 -100 0 0 {name=l42 lab=b}
C {lab_pin.sym} 1120 -70 0 1 {name=l43 lab=e2}
C {lab_pin.sym} 1120 -100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1220 -100 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1240 -130 0 1 {name=l45 lab=c2}
C {lab_pin.sym} 1200 -100 0 0 {name=l46 lab=b}
C {lab_pin.sym} 1240 -70 0 1 {name=l47 lab=e2}
C {lab_pin.sym} 1240 -100 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1340 -100 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1360 -130 0 1 {name=l49 lab=c2}
C {lab_pin.sym} 1320 -100 0 0 {name=l50 lab=b}
C {lab_pin.sym} 1360 -70 0 1 {name=l51 lab=e2}
C {lab_pin.sym} 1360 -100 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 40 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 10 0 1 {name=l53 lab=c2}
C {lab_pin.sym} 480 40 0 0 {name=l54 lab=b}
C {lab_pin.sym} 520 70 0 1 {name=l55 lab=e2}
C {lab_pin.sym} 520 40 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 40 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 10 0 1 {name=l57 lab=c2}
C {lab_pin.sym} 600 40 0 0 {name=l58 lab=b}
C {lab_pin.sym} 640 70 0 1 {name=l59 lab=e2}
C {lab_pin.sym} 640 40 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 40 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 760 10 0 1 {name=l61 lab=c2}
C {lab_pin.sym} 720 40 0 0 {name=l62 lab=b}
C {lab_pin.sym} 760 70 0 1 {name=l63 lab=e2}
C {lab_pin.sym} 760 40 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 40 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 880 10 0 1 {name=l65 lab=c2}
C {lab_pin.sym} 840 40 0 0 {name=l66 lab=b}
C {lab_pin.sym} 880 70 0 1 {name=l67 lab=e2}
C {lab_pin.sym} 880 40 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 40 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1000 10 0 1 {name=l69 lab=c2}
C {lab_pin.sym} 960 40 0 0 {name=l70 lab=b}
C {lab_pin.sym} 1000 70 0 1 {name=l71 lab=e2}
C {lab_pin.sym} 1000 40 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 40 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1120 10 0 1 {name=l73 lab=c2}
C {lab_pin.sym} 1080 40 0 0 {name=l74 lab=b}
C {lab_pin.sym} 1120 70 0 1 {name=l75 lab=e2}
C {lab_pin.sym} 1120 40 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1220 40 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1240 10 0 1 {name=l77 lab=c2}
C {lab_pin.sym} 1200 40 0 0 {name=l78 lab=b}
C {lab_pin.sym} 1240 70 0 1 {name=l79 lab=e2}
C {lab_pin.sym} 1240 40 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1340 40 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1360 10 0 1 {name=l81 lab=c2}
C {lab_pin.sym} 1320 40 0 0 {name=l82 lab=b}
C {lab_pin.sym} 1360 70 0 1 {name=l83 lab=e2}
C {lab_pin.sym} 1360 40 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 180 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 150 0 1 {name=l85 lab=c2}
C {lab_pin.sym} 480 180 0 0 {name=l86 lab=b}
C {lab_pin.sym} 520 210 0 1 {name=l87 lab=e2}
C {lab_pin.sym} 520 180 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 180 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 150 0 1 {name=l89 lab=c2}
C {lab_pin.sym} 600 180 0 0 {name=l90 lab=b}
C {lab_pin.sym} 640 210 0 1 {name=l91 lab=e2}
C {lab_pin.sym} 640 180 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 180 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 760 150 0 1 {name=l93 lab=c2}
C {lab_pin.sym} 720 180 0 0 {name=l94 lab=b}
C {lab_pin.sym} 760 210 0 1 {name=l95 lab=e2}
C {lab_pin.sym} 760 180 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 180 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 880 150 0 1 {name=l97 lab=c2}
C {lab_pin.sym} 840 180 0 0 {name=l98 lab=b}
C {lab_pin.sym} 880 210 0 1 {name=l99 lab=e2}
C {lab_pin.sym} 880 180 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 180 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1000 150 0 1 {name=l101 lab=c2}
C {lab_pin.sym} 960 180 0 0 {name=l102 lab=b}
C {lab_pin.sym} 1000 210 0 1 {name=l103 lab=e2}
C {lab_pin.sym} 1000 180 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 180 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1120 150 0 1 {name=l105 lab=c2}
C {lab_pin.sym} 1080 180 0 0 {name=l106 lab=b}
C {lab_pin.sym} 1120 210 0 1 {name=l107 lab=e2}
C {lab_pin.sym} 1120 180 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1220 180 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1240 150 0 1 {name=l109 lab=c2}
C {lab_pin.sym} 1200 180 0 0 {name=l110 lab=b}
C {lab_pin.sym} 1240 210 0 1 {name=l111 lab=e2}
C {lab_pin.sym} 1240 180 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1340 180 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1360 150 0 1 {name=l113 lab=c2}
C {lab_pin.sym} 1320 180 0 0 {name=l114 lab=b}
C {lab_pin.sym} 1360 210 0 1 {name=l115 lab=e2}
C {lab_pin.sym} 1360 180 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 320 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 290 0 1 {name=l117 lab=c2}
C {lab_pin.sym} 480 320 0 0 {name=l118 lab=b}
C {lab_pin.sym} 520 350 0 1 {name=l119 lab=e2}
C {lab_pin.sym} 520 320 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 320 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 290 0 1 {name=l121 lab=c2}
C {lab_pin.sym} 600 320 0 0 {name=l122 lab=b}
C {lab_pin.sym} 640 350 0 1 {name=l123 lab=e2}
C {lab_pin.sym} 640 320 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 320 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 760 290 0 1 {name=l125 lab=c2}
C {lab_pin.sym} 720 320 0 0 {name=l126 lab=b}
C {lab_pin.sym} 760 350 0 1 {name=l127 lab=e2}
C {lab_pin.sym} 760 320 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 320 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 880 290 0 1 {name=l129 lab=c2}
C {lab_pin.sym} 840 320 0 0 {name=l130 lab=b}
C {lab_pin.sym} 880 350 0 1 {name=l131 lab=e2}
C {lab_pin.sym} 880 320 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 320 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1000 290 0 1 {name=l133 lab=c2}
C {lab_pin.sym} 960 320 0 0 {name=l134 lab=b}
C {lab_pin.sym} 1000 350 0 1 {name=l135 lab=e2}
C {lab_pin.sym} 1000 320 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 320 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1120 290 0 1 {name=l137 lab=c2}
C {lab_pin.sym} 1080 320 0 0 {name=l138 lab=b}
C {lab_pin.sym} 1120 350 0 1 {name=l139 lab=e2}
C {lab_pin.sym} 1120 320 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1220 320 0 0 {name=Q35 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1240 290 0 1 {name=l141 lab=c2}
C {lab_pin.sym} 1200 320 0 0 {name=l142 lab=b}
C {lab_pin.sym} 1240 350 0 1 {name=l143 lab=e2}
C {lab_pin.sym} 1240 320 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1340 320 0 0 {name=Q36 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1360 290 0 1 {name=l145 lab=c2}
C {lab_pin.sym} 1320 320 0 0 {name=l146 lab=b}
C {lab_pin.sym} 1360 350 0 1 {name=l147 lab=e2}
C {lab_pin.sym} 1360 320 0 1 {name=l148 lab=VSS}
T {4 : 32 unit HBTs, one instance each: 10% area sigma per device averages to 5%} -100 -180 0 0 0.2 0.2 {}
T {selft=0: self-heating is nil at nA and stalls the operating point} -100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 -60 0 0 {name=R3 w=0.5u l=4735u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -90 0 1 {name=l149 lab=e2}
C {lab_pin.sym} 1600 -30 0 1 {name=l150 lab=e}
C {sg13g2_pr/rhigh.sym} 1600 140 0 0 {name=R4 w=0.5u l=5750u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 110 0 1 {name=l151 lab=e}
C {lab_pin.sym} 1600 170 0 1 {name=l152 lab=VSS}
T {R3 14M sets I2 = Vt ln(24) / R3} 1630 -120 0 0 0.2 0.2 {}
T {R4 17M: zero TC of the trip} 1630 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -560 0 0 {name=M1 l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -590 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} -120 -560 0 0 {name=l154 lab=c1}
C {lab_pin.sym} -80 -530 0 1 {name=l155 lab=s1}
C {lab_pin.sym} -80 -560 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -440 0 0 {name=M2 l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -470 0 1 {name=l157 lab=s1}
C {lab_pin.sym} -120 -440 0 0 {name=l158 lab=c1}
C {lab_pin.sym} -80 -410 0 1 {name=l159 lab=c1}
C {lab_pin.sym} -80 -440 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=M3 l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 180 -560 0 0 {name=l162 lab=c2}
C {lab_pin.sym} 220 -530 0 1 {name=l163 lab=s2}
C {lab_pin.sym} 220 -560 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=M4 l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l165 lab=s2}
C {lab_pin.sym} 180 -440 0 0 {name=l166 lab=c2}
C {lab_pin.sym} 220 -410 0 1 {name=l167 lab=c2}
C {lab_pin.sym} 220 -440 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -560 0 0 {name=M5 l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 480 -560 0 0 {name=l170 lab=c1}
C {lab_pin.sym} 520 -530 0 1 {name=l171 lab=s3}
C {lab_pin.sym} 520 -560 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -440 0 0 {name=M6 l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l173 lab=s3}
C {lab_pin.sym} 480 -440 0 0 {name=l174 lab=c1}
C {lab_pin.sym} 520 -410 0 1 {name=l175 lab=g}
C {lab_pin.sym} 520 -440 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=M7 l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 780 -560 0 0 {name=l178 lab=c2}
C {lab_pin.sym} 820 -530 0 1 {name=l179 lab=s4}
C {lab_pin.sym} 820 -560 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -440 0 0 {name=M8 l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=l181 lab=s4}
C {lab_pin.sym} 780 -440 0 0 {name=l182 lab=c2}
C {lab_pin.sym} 820 -410 0 1 {name=l183 lab=n1}
C {lab_pin.sym} 820 -440 0 1 {name=l184 lab=VDD}
T {self-cascode mirrors: 2u/40u sets the current (80 um2 for matching), 8u/10u cascodes it} -100 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -560 0 0 {name=M10 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -590 0 1 {name=l185 lab=n1}
C {lab_pin.sym} 1280 -560 0 0 {name=l186 lab=n1}
C {lab_pin.sym} 1320 -530 0 1 {name=l187 lab=t1}
C {lab_pin.sym} 1320 -560 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -440 0 0 {name=M9 l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l189 lab=t1}
C {lab_pin.sym} 1280 -440 0 0 {name=l190 lab=n1}
C {lab_pin.sym} 1320 -410 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1320 -440 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -560 0 0 {name=M12 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -590 0 1 {name=l193 lab=g}
C {lab_pin.sym} 1580 -560 0 0 {name=l194 lab=n1}
C {lab_pin.sym} 1620 -530 0 1 {name=l195 lab=t2}
C {lab_pin.sym} 1620 -560 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -440 0 0 {name=M11 l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -470 0 1 {name=l197 lab=t2}
C {lab_pin.sym} 1580 -440 0 0 {name=l198 lab=n1}
C {lab_pin.sym} 1620 -410 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1620 -440 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -560 0 0 {name=M14 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -590 0 1 {name=l201 lab=g}
C {lab_pin.sym} 1880 -560 0 0 {name=l202 lab=n1}
C {lab_pin.sym} 1920 -530 0 1 {name=l203 lab=t3}
C {lab_pin.sym} 1920 -560 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -440 0 0 {name=M13 l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -470 0 1 {name=l205 lab=t3}
C {lab_pin.sym} 1880 -440 0 0 {name=l206 lab=n1}
C {lab_pin.sym} 1920 -410 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1920 -440 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -560 0 0 {name=M16 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -590 0 1 {name=l209 lab=g}
C {lab_pin.sym} 2180 -560 0 0 {name=l210 lab=n1}
C {lab_pin.sym} 2220 -530 0 1 {name=l211 lab=t4}
C {lab_pin.sym} 2220 -560 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -440 0 0 {name=M15 l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -470 0 1 {name=l213 lab=t4}
C {lab_pin.sym} 2180 -440 0 0 {name=l214 lab=n1}
C {lab_pin.sym} 2220 -410 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2220 -440 0 1 {name=l216 lab=VSS}
T {three equal copies of I2 sink from g: trip where I1 = 3 I2} 1300 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -300 0 0 {name=M17 l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 2580 -300 0 0 {name=l218 lab=g}
C {lab_pin.sym} 2620 -270 0 1 {name=l219 lab=m}
C {lab_pin.sym} 2620 -300 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -180 0 0 {name=M18 l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -210 0 1 {name=l221 lab=m}
C {lab_pin.sym} 2580 -180 0 0 {name=l222 lab=g}
C {lab_pin.sym} 2620 -150 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 2620 -180 0 1 {name=l224 lab=VSS}
T {stacked short shunt: 100 uA at g 0.6 V, leakage scales with W} 2640 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -300 0 0 {name=C1 model=cap_cmim w=150u l=150u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -330 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 2400 -270 0 1 {name=l226 lab=g}
T {34 pF: 63 deg margin with 100 nF, 85 deg with 10 pF} 2250 -380 0 0 0.2 0.2 {}
