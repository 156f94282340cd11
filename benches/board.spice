* Board bench models at 2.45 GHz: inductors with Q of 20, 50 ohm ports

* BRANCH BANK
* Series resonator of one bank section, tuned to 2.45 GHz
.subckt bank IN OUT VSS
lres IN n1 10n
rres n1 n2 7.7
cres n2 OUT 0.422p
.ends bank

* BRANCH L-MATCH
* Series C and shunt L, sized for the largest detector gate swing from a 50 ohm bank: the
* detector input is about 0.148 pF in series with 1 ohm, and the match gives 4.4 times the
* source's open-circuit voltage at RFA (88 mV at -30 dBm).
.subckt match_branch IN OUT VSS
cser IN OUT 0.0995p
lsh OUT n1 15.85n
rsh n1 VSS 12.2
.ends match_branch

* WILKINSON DIVIDER
* Each 70.7 ohm quarter-wave arm as a lumped pi section, 100 ohm across the outputs
.subckt divider IN OUTA OUTB VSS
cin IN VSS 1.838p
la IN na 4.59n
rla na OUTA 3.53
cla OUTA VSS 0.919p
lb IN nb 4.59n
rlb nb OUTB 3.53
clb OUTB VSS 0.919p
riso OUTA OUTB 100
.ends divider

* HARVESTER L-MATCH
* placeholder until the rectifier input is sized
.subckt match_rfh IN OUT VSS
rthru IN OUT 1
.ends match_rfh

* STORAGE CAPACITOR
* 100 nF ceramic, with its series resistance and inductance
.subckt cstore P N
cbody P mid 100n
resr mid esl 0.05
lesl esl N 1n
.ends cstore
