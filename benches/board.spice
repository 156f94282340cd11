* BRANCH BANK
* One bank section as a shunt tank resonant at 2.45 GHz, on a short board trace
.subckt bank IN OUT VSS
rtrace IN OUT 0.1
lres OUT n1 2n
rres n1 VSS 1.54
cres OUT VSS 2.11p
.ends bank

* ANTENNA BENCH BANKS
* One tank each, a 2 nH inductor of Q 20 coupled in and out by capacitors. In place, into
* match_branch and the macro, A peaks at 2481 MHz on the identifier's carriers and B at 2406 MHz
* on their mirror images, 37 MHz either side of the band centre (2441.75 MHz). Between 50 ohm
* ports each bank loses about 10 dB at its own carriers.
* The light input coupling keeps the loaded Q near the inductor's own, which sets the imbalance.
* The output coupling is light too, because the macro's input capacitance pulls the tanks: both
* peaks sit about 5 MHz higher at slow and 12 MHz lower at fast, and a strong drive pulls them
* down as well.
.subckt bank_a IN OUT VSS
cin IN tank 0.15p
lres tank n1 2n
rres n1 VSS 1.557 $ Q of 20 at 2478.75 MHz
cres tank VSS 1.693p
cout tank OUT 0.25p
rreturn OUT VSS 10k $ DC path for the match and RFA
.ends bank_a

.subckt bank_b IN OUT VSS
cin IN tank 0.15p
lres tank n1 2n
rres n1 VSS 1.511 $ Q of 20 at 2404.75 MHz
cres tank VSS 1.836p
cout tank OUT 0.25p
rreturn OUT VSS 10k $ DC path for the match and RFB
.ends bank_b

* BRANCH L-MATCH
* Shunt C and series L into the detector input of the extracted core, behind the macro's 20 fF of
* wire on RFA or RFB. The model bench (run R33) gives 3.8, 3.9 and 3.8 times the source's
* open-circuit voltage at the detector gates in a small-signal run at slow, typical and fast,
* 4.0, 4.0 and 3.7 times at -30 dBm, and 3.7, 3.6 and 3.3 times at -20 dBm, because the gate
* capacitance grows over the cycle and retunes the match.
.subckt match_branch IN OUT VSS
cpar IN VSS 0.065p
lser IN n1 21n
rser n1 OUT 16.2 $ Q of 20 at 2.45 GHz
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
* Series 22 nH against the rectifier input at -10 dBm, 3.5 kohm in parallel with 180 fF
* (160 fF of dickson4 and 20 fF of RFH wiring). That capacitance is the shunt leg of the
* L-match, so no board capacitor is fitted.
.subckt match_rfh IN OUT VSS
lser IN mid 22n
rser mid OUT 16.9 $ Q of 20 at 2.45 GHz
.ends match_rfh

* STORAGE CAPACITOR
* 100 nF ceramic, with its series resistance and inductance
.subckt cstore P N c=100n
cbody P mid {c}
resr mid esl 0.05
lesl esl N 1n
.ends cstore
