v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=SENSE}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=VSS}
T {Storage-node shunt regulator: Brokaw comparator, mirrors, stacked NMOS shunt, overvoltage clamp} -600 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} -400 -400 0 0 {name=R1 w=0.5u l=12450u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -430 0 1 {name=l1 lab=SENSE}
C {lab_pin.sym} -400 -370 0 1 {name=l2 lab=b}
C {sg13g2_pr/rhigh.sym} -400 -200 0 0 {name=R2 w=0.5u l=37916u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -230 0 1 {name=l3 lab=b}
C {lab_pin.sym} -400 -170 0 1 {name=l4 lab=VSS}
T {divider 36.8M / 112.1M: trip 1.27 to 1.28 V at typical, 8 nA} -380 -300 0 0 0.2 0.2 {}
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
C {sg13g2_pr/npn13G2.sym} 500 -100 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 -130 0 1 {name=l21 lab=c2}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=b}
C {lab_pin.sym} 520 -70 0 1 {name=l23 lab=e2}
C {lab_pin.sym} 520 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 -100 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 -130 0 1 {name=l25 lab=c2}
C {lab_pin.sym} 600 -100 0 0 {name=l26 lab=b}
C {lab_pin.sym} 640 -70 0 1 {name=l27 lab=e2}
C {lab_pin.sym} 640 -100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 -100 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 760 -130 0 1 {name=l29 lab=c2}
C {lab_pin.sym} 720 -100 0 0 {name=l30 lab=b}
C {lab_pin.sym} 760 -70 0 1 {name=l31 lab=e2}
C {lab_pin.sym} 760 -100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 -100 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 880 -130 0 1 {name=l33 lab=c2}
C {lab_pin.sym} 840 -100 0 0 {name=l34 lab=b}
C {lab_pin.sym} 880 -70 0 1 {name=l35 lab=e2}
C {lab_pin.sym} 880 -100 0 1 {name=l36 lab=VSS}
T {8 : 320 emitters on 8 and 32 instances: the kit draws 10% area sigma per instance whatever Nx, and ln 40 in place of ln 24 lowers the trip's gain from it} -100 -180 0 0 0.2 0.2 {}
T {selft=0: self-heating is nil at nA and stalls the operating point} -100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 -60 0 0 {name=R3 w=0.5u l=2748u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -90 0 1 {name=l149 lab=e2}
C {lab_pin.sym} 1600 -30 0 1 {name=l150 lab=e}
C {sg13g2_pr/rhigh.sym} 1600 140 0 0 {name=R4 w=0.5u l=6487u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 110 0 1 {name=l151 lab=e}
C {lab_pin.sym} 1600 170 0 1 {name=l152 lab=VSS}
T {R3 8.1M sets I1 = I2 = Vt ln(40) / R3, 12 nA} 1630 -120 0 0 0.2 0.2 {}
T {R4 19.2M: flat trip from 27 to 70 C, which keeps the fast turn-on above 1.22 V} 1630 100 0 0 0.2 0.2 {}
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
T {self-cascode PMOS mirrors: 2u/40u sets the current (80 um2 for matching), 8u/10u cascodes it} -100 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -560 0 0 {name=M10 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -590 0 1 {name=l185 lab=n1}
C {lab_pin.sym} 1280 -560 0 0 {name=l186 lab=n1}
C {lab_pin.sym} 1320 -530 0 1 {name=l187 lab=t1}
C {lab_pin.sym} 1320 -560 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -440 0 0 {name=M9 l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l189 lab=t1}
C {lab_pin.sym} 1280 -440 0 0 {name=l190 lab=n1}
C {lab_pin.sym} 1320 -410 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1320 -440 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -560 0 0 {name=M12 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -590 0 1 {name=l193 lab=g}
C {lab_pin.sym} 1580 -560 0 0 {name=l194 lab=n1}
C {lab_pin.sym} 1620 -530 0 1 {name=l195 lab=t2}
C {lab_pin.sym} 1620 -560 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -440 0 0 {name=M11 l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -470 0 1 {name=l197 lab=t2}
C {lab_pin.sym} 1580 -440 0 0 {name=l198 lab=n1}
C {lab_pin.sym} 1620 -410 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1620 -440 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -560 0 0 {name=M14 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -590 0 1 {name=l201 lab=g}
C {lab_pin.sym} 1880 -560 0 0 {name=l202 lab=n1}
C {lab_pin.sym} 1920 -530 0 1 {name=l203 lab=t3}
C {lab_pin.sym} 1920 -560 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -440 0 0 {name=M13 l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -470 0 1 {name=l205 lab=t3}
C {lab_pin.sym} 1880 -440 0 0 {name=l206 lab=n1}
C {lab_pin.sym} 1920 -410 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1920 -440 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -560 0 0 {name=M16 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -590 0 1 {name=l209 lab=g}
C {lab_pin.sym} 2180 -560 0 0 {name=l210 lab=n1}
C {lab_pin.sym} 2220 -530 0 1 {name=l211 lab=t4}
C {lab_pin.sym} 2220 -560 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -440 0 0 {name=M15 l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -470 0 1 {name=l213 lab=t4}
C {lab_pin.sym} 2180 -440 0 0 {name=l214 lab=n1}
C {lab_pin.sym} 2220 -410 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2220 -440 0 1 {name=l216 lab=VSS}
T {n1 diode of three pairs, three equal pairs sink from g: trip where I1 = I2, and a 1:1 copy in place of 1:3 lowers the trip's gain from mirror mismatch} 1300 -660 0 0 0.2 0.2 {}
T {2u/160u lifts n1 from 0.07 to 0.11 V at ff and 70 C, so the diode stays saturated like the copies at g; its 320 um2 also halves their current mismatch} 1300 -630 0 0 0.2 0.2 {}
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
T {stacked short shunt: 10 uA at g 0.5 V, 100 uA at 0.91 V; off-current follows W, not W/L} 2640 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -300 0 0 {name=C1 model=cap_cmim w=150u l=150u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -330 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 2400 -270 0 1 {name=l226 lab=g}
T {34 pF from VDD: the shunt follows VDD above the slow path, 55 to 72 deg margin with the board capacitor} 2250 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 60 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -80 30 0 1 {name=l1001 lab=c1}
C {lab_pin.sym} -120 60 0 0 {name=l1002 lab=b}
C {lab_pin.sym} -80 90 0 1 {name=l1003 lab=e}
C {lab_pin.sym} -80 60 0 1 {name=l1004 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 20 60 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 40 30 0 1 {name=l1005 lab=c1}
C {lab_pin.sym} 0 60 0 0 {name=l1006 lab=b}
C {lab_pin.sym} 40 90 0 1 {name=l1007 lab=e}
C {lab_pin.sym} 40 60 0 1 {name=l1008 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 60 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 160 30 0 1 {name=l1009 lab=c1}
C {lab_pin.sym} 120 60 0 0 {name=l1010 lab=b}
C {lab_pin.sym} 160 90 0 1 {name=l1011 lab=e}
C {lab_pin.sym} 160 60 0 1 {name=l1012 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 60 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 280 30 0 1 {name=l1013 lab=c1}
C {lab_pin.sym} 240 60 0 0 {name=l1014 lab=b}
C {lab_pin.sym} 280 90 0 1 {name=l1015 lab=e}
C {lab_pin.sym} 280 60 0 1 {name=l1016 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 60 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 30 0 1 {name=l1017 lab=c2}
C {lab_pin.sym} 480 60 0 0 {name=l1018 lab=b}
C {lab_pin.sym} 520 90 0 1 {name=l1019 lab=e2}
C {lab_pin.sym} 520 60 0 1 {name=l1020 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 60 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 30 0 1 {name=l1021 lab=c2}
C {lab_pin.sym} 600 60 0 0 {name=l1022 lab=b}
C {lab_pin.sym} 640 90 0 1 {name=l1023 lab=e2}
C {lab_pin.sym} 640 60 0 1 {name=l1024 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 60 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 760 30 0 1 {name=l1025 lab=c2}
C {lab_pin.sym} 720 60 0 0 {name=l1026 lab=b}
C {lab_pin.sym} 760 90 0 1 {name=l1027 lab=e2}
C {lab_pin.sym} 760 60 0 1 {name=l1028 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 60 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 880 30 0 1 {name=l1029 lab=c2}
C {lab_pin.sym} 840 60 0 0 {name=l1030 lab=b}
C {lab_pin.sym} 880 90 0 1 {name=l1031 lab=e2}
C {lab_pin.sym} 880 60 0 1 {name=l1032 lab=VSS}
T {unit side Q1 to Q8, large side Q9 to Q40} -100 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -680 0 0 {name=M36 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -710 0 1 {name=l1033 lab=VDD}
C {lab_pin.sym} 2980 -680 0 0 {name=l1034 lab=z1}
C {lab_pin.sym} 3020 -650 0 1 {name=l1035 lab=z1}
C {lab_pin.sym} 3020 -680 0 1 {name=l1036 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -560 0 0 {name=M37 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -590 0 1 {name=l1037 lab=z1}
C {lab_pin.sym} 2980 -560 0 0 {name=l1038 lab=z2}
C {lab_pin.sym} 3020 -530 0 1 {name=l1039 lab=z2}
C {lab_pin.sym} 3020 -560 0 1 {name=l1040 lab=z1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -440 0 0 {name=M38 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -470 0 1 {name=l1041 lab=z2}
C {lab_pin.sym} 2980 -440 0 0 {name=l1042 lab=z3}
C {lab_pin.sym} 3020 -410 0 1 {name=l1043 lab=z3}
C {lab_pin.sym} 3020 -440 0 1 {name=l1044 lab=z2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -320 0 0 {name=M39 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -350 0 1 {name=l1045 lab=z3}
C {lab_pin.sym} 2980 -320 0 0 {name=l1046 lab=z4}
C {lab_pin.sym} 3020 -290 0 1 {name=l1047 lab=z4}
C {lab_pin.sym} 3020 -320 0 1 {name=l1048 lab=z3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=M40 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l1049 lab=z4}
C {lab_pin.sym} 2980 -200 0 0 {name=l1050 lab=z5}
C {lab_pin.sym} 3020 -170 0 1 {name=l1051 lab=z5}
C {lab_pin.sym} 3020 -200 0 1 {name=l1052 lab=z4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -80 0 0 {name=M41 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -110 0 1 {name=l1053 lab=z5}
C {lab_pin.sym} 2980 -80 0 0 {name=l1054 lab=k2}
C {lab_pin.sym} 3020 -50 0 1 {name=l1055 lab=k2}
C {lab_pin.sym} 3020 -80 0 1 {name=l1056 lab=z5}
T {six long PMOS diodes, bulk on source: kb falls at 2.6 V (fast) to 3.5 V (slow), and the stack draws under 3 nA at 1.32 V} 3040 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3300 100 0 0 {name=R5 w=0.5u l=2720u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 70 0 1 {name=l1057 lab=k2}
C {lab_pin.sym} 3300 130 0 1 {name=l1058 lab=VSS}
T {R5 8M: k2 stays near VSS up to 1.32 V at 70 C} 3340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -320 0 0 {name=M42 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -350 0 1 {name=l1059 lab=kb}
C {lab_pin.sym} 3280 -320 0 0 {name=l1060 lab=k2}
C {lab_pin.sym} 3320 -290 0 1 {name=l1061 lab=ks}
C {lab_pin.sym} 3320 -320 0 1 {name=l1062 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -200 0 0 {name=M44 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l1063 lab=ks}
C {lab_pin.sym} 3280 -200 0 0 {name=l1064 lab=k2}
C {lab_pin.sym} 3320 -170 0 1 {name=l1065 lab=VSS}
C {lab_pin.sym} 3320 -200 0 1 {name=l1066 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -560 0 0 {name=M29 l=100u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -590 0 1 {name=l1067 lab=VDD}
C {lab_pin.sym} 3280 -560 0 0 {name=l1068 lab=VSS}
C {lab_pin.sym} 3320 -530 0 1 {name=l1069 lab=kb}
C {lab_pin.sym} 3320 -560 0 1 {name=l1070 lab=VDD}
T {M29 pulls kb to VDD with no bias present; the stacked M42 and M44 keep its leakage low at 70 C} 3340 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -560 0 0 {name=M30 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -590 0 1 {name=l1071 lab=VDD}
C {lab_pin.sym} 3580 -560 0 0 {name=l1072 lab=kb}
C {lab_pin.sym} 3620 -530 0 1 {name=l1073 lab=g}
C {lab_pin.sym} 3620 -560 0 1 {name=l1074 lab=VDD}
T {M30 drives g up when kb falls, so the gate stays up where the mirrors starve it (from 3.7 V at fast)} 3640 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 220 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 190 0 1 {name=l3000 lab=c2}
C {lab_pin.sym} 480 220 0 0 {name=l3001 lab=b}
C {lab_pin.sym} 520 250 0 1 {name=l3002 lab=e2}
C {lab_pin.sym} 520 220 0 1 {name=l3003 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 220 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 190 0 1 {name=l3004 lab=c2}
C {lab_pin.sym} 600 220 0 0 {name=l3005 lab=b}
C {lab_pin.sym} 640 250 0 1 {name=l3006 lab=e2}
C {lab_pin.sym} 640 220 0 1 {name=l3007 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 220 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 760 190 0 1 {name=l3008 lab=c2}
C {lab_pin.sym} 720 220 0 0 {name=l3009 lab=b}
C {lab_pin.sym} 760 250 0 1 {name=l3010 lab=e2}
C {lab_pin.sym} 760 220 0 1 {name=l3011 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 220 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 880 190 0 1 {name=l3012 lab=c2}
C {lab_pin.sym} 840 220 0 0 {name=l3013 lab=b}
C {lab_pin.sym} 880 250 0 1 {name=l3014 lab=e2}
C {lab_pin.sym} 880 220 0 1 {name=l3015 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 380 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 350 0 1 {name=l3016 lab=c2}
C {lab_pin.sym} 480 380 0 0 {name=l3017 lab=b}
C {lab_pin.sym} 520 410 0 1 {name=l3018 lab=e2}
C {lab_pin.sym} 520 380 0 1 {name=l3019 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 380 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 350 0 1 {name=l3020 lab=c2}
C {lab_pin.sym} 600 380 0 0 {name=l3021 lab=b}
C {lab_pin.sym} 640 410 0 1 {name=l3022 lab=e2}
C {lab_pin.sym} 640 380 0 1 {name=l3023 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 380 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 760 350 0 1 {name=l3024 lab=c2}
C {lab_pin.sym} 720 380 0 0 {name=l3025 lab=b}
C {lab_pin.sym} 760 410 0 1 {name=l3026 lab=e2}
C {lab_pin.sym} 760 380 0 1 {name=l3027 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 380 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 880 350 0 1 {name=l3028 lab=c2}
C {lab_pin.sym} 840 380 0 0 {name=l3029 lab=b}
C {lab_pin.sym} 880 410 0 1 {name=l3030 lab=e2}
C {lab_pin.sym} 880 380 0 1 {name=l3031 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 540 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 510 0 1 {name=l3032 lab=c2}
C {lab_pin.sym} 480 540 0 0 {name=l3033 lab=b}
C {lab_pin.sym} 520 570 0 1 {name=l3034 lab=e2}
C {lab_pin.sym} 520 540 0 1 {name=l3035 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 540 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 510 0 1 {name=l3036 lab=c2}
C {lab_pin.sym} 600 540 0 0 {name=l3037 lab=b}
C {lab_pin.sym} 640 570 0 1 {name=l3038 lab=e2}
C {lab_pin.sym} 640 540 0 1 {name=l3039 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 540 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 760 510 0 1 {name=l3040 lab=c2}
C {lab_pin.sym} 720 540 0 0 {name=l3041 lab=b}
C {lab_pin.sym} 760 570 0 1 {name=l3042 lab=e2}
C {lab_pin.sym} 760 540 0 1 {name=l3043 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 540 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 880 510 0 1 {name=l3044 lab=c2}
C {lab_pin.sym} 840 540 0 0 {name=l3045 lab=b}
C {lab_pin.sym} 880 570 0 1 {name=l3046 lab=e2}
C {lab_pin.sym} 880 540 0 1 {name=l3047 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 700 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 670 0 1 {name=l3048 lab=c2}
C {lab_pin.sym} 480 700 0 0 {name=l3049 lab=b}
C {lab_pin.sym} 520 730 0 1 {name=l3050 lab=e2}
C {lab_pin.sym} 520 700 0 1 {name=l3051 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 700 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 670 0 1 {name=l3052 lab=c2}
C {lab_pin.sym} 600 700 0 0 {name=l3053 lab=b}
C {lab_pin.sym} 640 730 0 1 {name=l3054 lab=e2}
C {lab_pin.sym} 640 700 0 1 {name=l3055 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 700 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 760 670 0 1 {name=l3056 lab=c2}
C {lab_pin.sym} 720 700 0 0 {name=l3057 lab=b}
C {lab_pin.sym} 760 730 0 1 {name=l3058 lab=e2}
C {lab_pin.sym} 760 700 0 1 {name=l3059 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 700 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 880 670 0 1 {name=l3060 lab=c2}
C {lab_pin.sym} 840 700 0 0 {name=l3061 lab=b}
C {lab_pin.sym} 880 730 0 1 {name=l3062 lab=e2}
C {lab_pin.sym} 880 700 0 1 {name=l3063 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 860 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 830 0 1 {name=l3064 lab=c2}
C {lab_pin.sym} 480 860 0 0 {name=l3065 lab=b}
C {lab_pin.sym} 520 890 0 1 {name=l3066 lab=e2}
C {lab_pin.sym} 520 860 0 1 {name=l3067 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 860 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 830 0 1 {name=l3068 lab=c2}
C {lab_pin.sym} 600 860 0 0 {name=l3069 lab=b}
C {lab_pin.sym} 640 890 0 1 {name=l3070 lab=e2}
C {lab_pin.sym} 640 860 0 1 {name=l3071 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 860 0 0 {name=Q35 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 760 830 0 1 {name=l3072 lab=c2}
C {lab_pin.sym} 720 860 0 0 {name=l3073 lab=b}
C {lab_pin.sym} 760 890 0 1 {name=l3074 lab=e2}
C {lab_pin.sym} 760 860 0 1 {name=l3075 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 860 0 0 {name=Q36 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 880 830 0 1 {name=l3076 lab=c2}
C {lab_pin.sym} 840 860 0 0 {name=l3077 lab=b}
C {lab_pin.sym} 880 890 0 1 {name=l3078 lab=e2}
C {lab_pin.sym} 880 860 0 1 {name=l3079 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 1020 0 0 {name=Q37 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 990 0 1 {name=l3080 lab=c2}
C {lab_pin.sym} 480 1020 0 0 {name=l3081 lab=b}
C {lab_pin.sym} 520 1050 0 1 {name=l3082 lab=e2}
C {lab_pin.sym} 520 1020 0 1 {name=l3083 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 620 1020 0 0 {name=Q38 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 990 0 1 {name=l3084 lab=c2}
C {lab_pin.sym} 600 1020 0 0 {name=l3085 lab=b}
C {lab_pin.sym} 640 1050 0 1 {name=l3086 lab=e2}
C {lab_pin.sym} 640 1020 0 1 {name=l3087 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 1020 0 0 {name=Q39 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 760 990 0 1 {name=l3088 lab=c2}
C {lab_pin.sym} 720 1020 0 0 {name=l3089 lab=b}
C {lab_pin.sym} 760 1050 0 1 {name=l3090 lab=e2}
C {lab_pin.sym} 760 1020 0 1 {name=l3091 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 1020 0 0 {name=Q40 model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 880 990 0 1 {name=l3092 lab=c2}
C {lab_pin.sym} 840 1020 0 0 {name=l3093 lab=b}
C {lab_pin.sym} 880 1050 0 1 {name=l3094 lab=e2}
C {lab_pin.sym} 880 1020 0 1 {name=l3095 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=M20 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l3096 lab=n1}
C {lab_pin.sym} 1280 -300 0 0 {name=l3097 lab=n1}
C {lab_pin.sym} 1320 -270 0 1 {name=l3098 lab=t5}
C {lab_pin.sym} 1320 -300 0 1 {name=l3099 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=M19 l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 1 {name=l3100 lab=t5}
C {lab_pin.sym} 1280 -180 0 0 {name=l3101 lab=n1}
C {lab_pin.sym} 1320 -150 0 1 {name=l3102 lab=VSS}
C {lab_pin.sym} 1320 -180 0 1 {name=l3103 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=M22 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l3104 lab=n1}
C {lab_pin.sym} 1880 -300 0 0 {name=l3105 lab=n1}
C {lab_pin.sym} 1920 -270 0 1 {name=l3106 lab=t6}
C {lab_pin.sym} 1920 -300 0 1 {name=l3107 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -180 0 0 {name=M21 l=160u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -210 0 1 {name=l3108 lab=t6}
C {lab_pin.sym} 1880 -180 0 0 {name=l3109 lab=n1}
C {lab_pin.sym} 1920 -150 0 1 {name=l3110 lab=VSS}
C {lab_pin.sym} 1920 -180 0 1 {name=l3111 lab=VSS}
