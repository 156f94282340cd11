# WURX: battery-free 2.45 GHz wake-up receiver for IHP SG13G2

WURX is an analog macro for a 2.45 GHz IoT radio SoC. It decides whether a multicarrier identifier arrives on branch A rather than branch B, and asserts WAKE while it does. It needs no battery: an on-chip Dickson rectifier fills a storage node from a harvester port, and that node supplies the active part. Each branch has a subthreshold NMOS square-law detector, a PMOS-input subtractor takes their difference, and a current-mode Schmitt trigger turns the difference into WAKE. A beta-multiplier reference on rhigh biases the active part, and a shunt regulator holds the settled storage node inside the supply range while the harvester has power to spare. Every device is a device of the kit, and the board parts (L-matches, banks, divider, storage capacitor) are bench models.

WAKE is low with no identifier and with equal tones on both branches. It rises when the identifier is on A and falls when it moves to B.

## Block diagram

```
            board (bench models)                       macro wurx
 harvester  50R -- L-match ------------------ RFH --> [dickson4] ---+--> VSTORE --- Cstore (board)
                                                                    +--- [vlimit] shunt, Kelvin sense
 branch A   50R -- bank -- L-match ---------- RFA --> [envdet_pair] OUTA --> [subtractor] --> [schmitt] --> WAKE
 branch B   50R -- bank -- L-match ---------- RFB -->      |        OUTB -->      |               |
 antenna    50R -- divider --> A and B ports (common bench)     +------- [iref] ------+---------------+
```

## Ports

| port | direction | function |
|---|---|---|
| RFH | in | harvester RF, after the board L-match |
| RFA, RFB | in | branch RF, after each board L-match, AC-coupled on chip |
| VSTORE | supply | storage node, rectifier output and active supply, 1.08 to 1.32 V |
| WAKE | out | decision in the VSTORE domain, drives one sg13g2_buf_1 input and 50 fF |
| VSS | ground | |

## Results

Rows 1 and 2 and every other bench that holds the detector pair or the subtractor run on the extracted core: Magic's extraction of each drawn cell (capacitance only), with the fingers of each device merged. Everything else is the schematic with estimated wire loads, or the behavioural model in model/. The source column says which. A row marked open is on the pending list, and the runs are named below the table.

| row | limit | typ | slow | fast | source | run |
|---|---|---|---|---|---|---|
| 1. WAKE set after A steps on (-30 dBm) | 4 us or less | 2.19 us | 2.91 us | 1.87 us | extracted core | R9 |
| 1. WAKE clear after the swap to B | 4 us or less | 1.67 us | 2.43 us | 1.03 us | extracted core | R9 |
| VSTORE over the scored windows | printed | 1.199 to 1.203 V | 1.079 to 1.082 V | 1.301 to 1.320 V | extracted core | R9 |
| 1. the same, comparator forced high, then low | agree within 0.1 us | 2.195 and 1.671 us, both | | | extracted core | R5 |
| 2. decision offset sigma, 50 samples | 2.5 mV or less | 1.36 mV | | | extracted core | R9 |
| 2. decision offset sigma, 300 samples | 2.5 mV or less | 1.25 mV | | | extracted core | R2 |
| 3. hysteresis | 4 to 10 mV | 6.40 mV | 5.85 mV | 5.56 mV | extracted core | R9 |
| hysteresis, 50 samples, every sample | 4.4 to 8.7 mV | 4.99 to 7.45 mV | | | extracted core | R9 |
| hysteresis, 300 samples | 4.4 to 8.7 mV | 4.63 to 7.91 mV | | | extracted core | R2 |
| falling trip, WAKE low with no identifier | 0 mV or more | 5.02 mV | 4.44 mV | 7.29 mV | extracted core | R9 |
| falling trip, 50 samples, lowest | 0 mV or more | 1.90 mV | | | extracted core | R9 |
| falling trip, 300 samples, lowest | 0 mV or more | 1.84 mV | | | extracted core | R2 |
| common antenna tone, time WAKE leaves its low band | 0 us | 0 us | 0 us | 0 us | extracted core | R9, R6 |
| 4. current with no RF at 1.2 V | 1.6 uA or less | 1.24 uA | | | extracted core | R9 |
| 5. rectifier into 240 kohm at -10 dBm | 1.2 V or more | 1.278 V | 1.266 V | 1.293 V | schematic | R9 |
| 6. reference start-up after a 10 us ramp | 50 us or less | 23.5 us | 27.1 us | 17.8 us | schematic | R9 |
| reference start-up after a 10 ms ramp, from its end | 50 us or less | settled before the end | same | same | schematic | R9 |
| reference loop gain, peak | 0.7 or less | 0.332 | 0.328 | 0.314 | schematic | R9 |
| shunt loop phase margin | 45 degrees or more | 65.8 | 72.5 | 54.9 | schematic | R9 |
| shunt turn-on voltage | 1.22 V or more | 1.270 V | 1.283 V | 1.225 V | schematic | R9 |
| shunt full-current voltage | 1.32 V or less | 1.277 V | 1.290 V | 1.276 V | schematic | R9 |
| shunt turn-on and full current, 50 samples | 1.22 to 1.32 V | 1.252 to 1.303 V | | | schematic | R9 |
| shunt trip sigma, 50 samples | 12 mV or less (project aim) | 10.1 mV (turn-on), 10.2 mV (full) | | | schematic | R9 |
| shunt's least current, 1.32 to 5 V and back | 105 uA or more | 220 uA | 203 uA | 207 uA | schematic | R9 |
| storage voltage harvesting at -10 dBm | 1.32 V or less | 1.280 V | 1.294 V | 1.274 V | extracted core | R9 |
| largest rated device voltage at -10 dBm | 1.5 V or less | 1.280 V | 1.295 V | 1.274 V | extracted core | R9 |
| terminals against the VSS bulk at -10 dBm | binds nothing | 1.762 V | 1.828 V | 1.702 V | extracted core | R9 |
| storage voltage harvesting at 0 dBm | 1.32 V or less | 1.282 V | 1.294 V | 1.282 V | extracted core | R8 |
| largest rated device voltage at 0 dBm | 1.5 V or less | 1.283 V | 1.299 V | 1.282 V | extracted core | R8 |
| terminals against the VSS bulk at 0 dBm | binds nothing | 1.943 V | 2.007 V | 1.897 V | extracted core | R8 |
| storage peak, charges and power steps | 1.32 V or less | no value, open | no value, open | 1.547 V, open | extracted core | R9 |
| storage floor after first reaching 1.2 V | 1.08 V or more | no value, open | no value, open | 1.029 V, open | extracted core | R9 |
| storage peak and floor, 50 samples at fast | as above | 1.527 to 1.572 V and 1.011 to 1.057 V, open | | | extracted core | R9 |
| storage voltage after a start from 5 V at 0 dBm | 1.08 to 1.32 V | 1.281 V | 1.285 V | 1.280 V | extracted core | R9 |
| detector output difference, -30 dBm on A | printed | 23.9 mV | 23.5 mV | 21.6 mV | extracted core | R10 |
| the same from the model | printed | 21.2 mV | 20.1 mV | 22.4 mV | model | R10 |
| 7. model against transistors | 20% or less | 11.7% | 14.6% | 3.9% | model | R10 |
| wake threshold, one branch | printed | -33.1 dBm | -33.4 dBm | -32.8 dBm | model | R10 |
| antenna bench, WAKE set (identifier at -12 dBm) | 4 us or less (project row) | 2.17 us | | | extracted core | R14 |
| antenna bench, WAKE clear (mirror image) | 4 us or less (project row) | 2.61 us | | | extracted core | R14 |
| stretch: wake at -35 dBm | 4 us or less | WAKE never rises | same | same | extracted core | R9 |
| stretch: rectifier efficiency at -10 dBm | 20% or more | 19.0% | 15.9% | 23.2% | schematic | R9 |
| input-referred noise (an estimate from .noise) | binds nothing | -54.2 dBm | | | extracted core | R7, R11 |

- R2: `make offset-300` on the sources of commit f8f0cf9, 2026-12-23. The offset's mean is 8.29 mV, the intended centre of the trips. The trip bench holds no part that has changed since.
- R3: `make bias` on the sources of commit 99a651a.
- R4: `make crossings` on the sources of commit 2864b24.
- R5: `make wake-starts` on commit f8f0cf9, before the shunt's reference was retuned.
- R6: `make common-corners` on the sources of commit f8f0cf9, before the shunt's reference was retuned.
- R7: `make noise` on the sources of commit 2864b24. The detector output difference was 2.95 mV at -40 dBm on one branch, and the output noise from 10 Hz to 100 MHz 112 uV rms. The estimate is the branch power whose square-law output equals that noise.
- R8: `make harvest-0dbm` on the sources of commit 2864b24. The bulk voltages bind nothing, because a junction to the VSS bulk is not what the 1.5 V rating covers.
- R9: `bash .ci/run` in a clean clone of commit dd92835 with an empty HOME and ../shared beside it, 2026-12-23. It ended SIGNOFF OPEN with exit 0, with every failing item on the pending list, and both drawn cells ended SIGNOFF PASS.
- R10: `make sensitivity` on commit e27eaac, the model bench at every corner and the sweep against branch imbalance, which the datasheet gives.
- R11: `make threshold-split` on commit e27eaac, 50 samples of the detector offset and trip benches, the model and the noise bench at typical, and the split of the wake threshold's error, which the datasheet gives. The noise figures equal R7's.
- R12: the steps of `make plots` on commit e27eaac, the runs behind doc/plots/. Its storage step exits non-zero on the open storage rows, so the detector, rectifier and plot steps were run after it with the target's own commands, and the target now goes on past that step. The transistors give 0.93, 2.96, 8.76, 23.9 and 57.3 mV of detector output difference at -45, -40, -35, -30 and -25 dBm on one branch, so their one-branch threshold lies near -33.7 dBm, against the model's -33.1 dBm.
- R15: `bash .ci/run` in a clean clone of commit 94e0891 with an empty HOME and ../shared beside it, 2026-12-23, while the plots and absolute maximum runs loaded the same machine. Every row met R9's, R10's and R14's figures (model agreement 11.7, 14.6 and 3.9%, antenna set and clear 2.17 and 2.61 us), and both drawn cells ended SIGNOFF PASS. It ended SIGNOFF FAIL, because the startup_open patch still named the label that the wired iref schematic had replaced, so the fault could not be applied. The patch now cuts MS1's drain wire short instead.
- R16: `signoff run signoff/wurx.toml --only faults` in the work tree after that fix (the faults group alone). startup_open and latch_sizes_swapped made their rows fail (154 us at slow, and 0.02 to 0.11 mV), and rect_cut_short stayed the listed miss. Its clean baseline runs (the wake bench among them) had not finished when the session ended, so R16 has no verdict, and no whole clean-clone run followed the fix within the session.
- R17: a study of the RF solver on the circuits of commit 796815a, 2026-12-23, three to eight runs at a time on eight cores, with edited copies of the decks that are not committed: the typical wake bench with Gear at largest steps of 20, 30 and 40 ps, 1.6 us slices of it at 20 and 17 ps (a third at 14 ps was stopped unfinished) and at 20 ps with the shunt's HBTs merged into one instance a side, and the typical detector_diff bench with Gear at 5, 10, 20 and 40 ps, the trapezoidal rule at 10, 20, 30 and 40 ps, and reltol 1e-3 and 3e-4. The design failures give its figures.
- R18: `bash .ci/run` under `taskset -c 0,1` (two cores, which signoff then also uses) in a clean clone of commit 3dc2dcb with an empty HOME and ../shared beside it, 2026-12-23, with light runs of R17 beside it on the other cores. It ended SIGNOFF OPEN with exit 0, with every failing item on the pending list, both drawn cells ended SIGNOFF PASS, and every row's figure in its report equalled the table above (among them model agreement 11.7, 14.6 and 3.9%, and antenna set and clear 2.17 and 2.61 us). startup_open and latch_sizes_swapped were caught, and rect_cut_short stayed the listed miss.
- R19: `bash .ci/run` in a clean clone of commit a551ede with an empty HOME and ../shared beside it, on eight cores with nothing else running, 2026-12-23. It ended SIGNOFF OPEN with exit 0, with every failing item on the pending list, both drawn cells ended SIGNOFF PASS, every row's figure in its report equalled R18's, the stretch rows at -35 dBm were not measured as before, startup_open and latch_sizes_swapped were caught, and rect_cut_short stayed the listed miss.
- R13: `make absmax` on the circuits of commit 5999c49 with the stress benches as committed, whose fast branch run at -5 dBm was first run on its own. The datasheet gives the ratings.
- R14: `signoff sim signoff/wurx.toml antenna --corner typ` and the antenna_banks bench at every corner, on the circuits of commit 5999c49 with the antenna bench as committed in 94e0891.
- The shunt's trip sigma is the sample standard deviation of the 50 on_v and full_v figures that R9 printed for shunt_on_mismatch and shunt_full_mismatch, read from its run logs.

At typical the detectors carry 150 nA each (103 nA at slow, 265 nA at fast), and gm/Id is 28.5 for the detector, 27.8 for its load, 30.9 for the subtractor pair, 28.4 for the subtractor load, 28.8 for the comparator input and 31.3 per volt for the comparator ratio device (`make bias`, on the schematic, R3).

### Crossings

Each block's shortest bench was run once outside CI at the crossings of the operating range (`make crossings`, R4). ss at 1.08 V and 0 C with wcs passives is the slow corner of every run.

| bench | ff, 1.08 V, 70 C, bcs | ss, 1.08 V, 0 C, bcs | ff, 1.32 V, 70 C, wcs |
|---|---|---|---|
| trip: hysteresis | 5.41 mV | 5.40 mV | 5.14 mV |
| trip: falling trip | 7.34 mV | 4.66 mV | 7.91 mV |
| startup: settling after 10 us | 16.1 us | 19.1 us | 25.4 us |
| startup: settling after 10 ms | settled before the ramp ends | settled before the ramp ends | settled before the ramp ends |
| iref_loop: peak gain | 0.315 | 0.332 | 0.287 |
| shunt_dc: turn-on / full current | 1.225 / 1.276 V | 1.279 / 1.285 V | 1.258 / 1.303 V |
| shunt_dc: least current, 1.32 to 5 V | 207 uA | 202 uA | 174 uA |
| shunt_loop: phase margin | 54.9 degrees | 60.2 degrees | 68.0 degrees |
| rect: output into 240 kohm | 1.294 V | 1.256 V | 1.319 V |

Every block works at the three crossings and meets its rows there. At ff with wcs passives the first shunt had its trip at 1.338 V, because its n1 diode fell out of saturation, and the rect and shunt_loop benches lost their operating point. The retuned shunt and the rect bench's swept probe mended both, as the design failures record.

### Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project.

| fault | slip | what must fail | result in R9 |
|---|---|---|---|
| startup_open | the start-up injector's drain wire stopped short of vcn in iref | row 6 | caught in R9; in R15 the patch no longer applied to the redrawn schematic, so the fault errored, and after the patch was redrawn R16 caught it: the slow corner settles in 154 us |
| pair_gate_side | one gate of each A unit of the subtractor pair taken from the INB track | LVS of the drawn subtractor | caught: LVS fails |
| latch_sizes_swapped | the comparator latch's diode and cross-coupled devices drawn with each other's sizes, so the ratio is 17/19 | row 3, the hysteresis, a figure of the model | caught in R15 and R16: 0.02 to 0.11 mV at the three corners |
| rect_cut_short | the rect run ended at 0.6 us, before its averaging windows end | row 5 | a miss, on the pending list: signoff counts the cut-short run as an error, not as a failing value |

### CI cost

R19, the last clean-clone run, took 43.7 minutes on eight cores and 215.8 CPU minutes (the real and user times of `time bash .ci/run`), against an aim of 30 minutes and 200 CPU minutes, so the cost stands on the pending list. R18, the run before the wake35 deck stopped after its set window, took 120.1 minutes and 233.5 CPU minutes on two cores, 3 s past the two-hour bound of a two-core machine. With the wake35 runs cut to 5.2 of 9.4 us, as R19's bench times show (37.3 against 71.0 minutes for the whole wake runs), R18's 64.9 wake35 minutes fall to about 36, so a two-core run should now take about 205 CPU minutes and 104 minutes; that is an estimate, and no two-core run followed the change. On eight cores the antenna run starts 11 minutes in, behind the locked rows' runs, and takes 29.4 minutes, so it ends every run.

The table is R19's. Each bench's time is the sum over its ngspice runs, from the deck's writing to the log's last write, with up to eight runs at a time on eight cores, and the start and end are minutes into the sign-off run. R18's times on two cores are beside them.

| bench | runs | minutes | start | end | minutes in R18 |
|---|---|---|---|---|---|
| wake | 3 | 71.0 | 0.0 | 24.2 | 62.0 |
| wake35 (stretch rows only) | 3 | 37.3 | 5.5 | 18.1 | 64.9, before the stop |
| antenna | 1 | 29.4 | 11.0 | 40.4 | 32.3 |
| storage | 103 | 13.9 | 19.4 | 24.4 | 15.6 |
| harvest | 3 | 13.2 | 17.0 | 22.5 | 14.5 |
| trip | 53 | 10.4 | 0.0 | 2.2 | 7.3 |
| rect | 3 | 10.2 | 2.1 | 5.8 | 7.4 |
| model (its own command, timed in R18 only) | 3 | | | | about 9.6 |
| rect_eff | 3 | 8.6 | 2.2 | 7.6 | 7.9 |
| common | 1 | 4.8 | 12.2 | 17.0 | 4.4 |
| rect, cut-short fault | 3 | 4.3 | 40.4 | 43.2 | 7.2 |
| shunt_dc, startup, the startup and latch faults, shunt_loop, idle | 117 | 2.9 | | | 4.0 |
| DRC, LVS and extraction of both drawn cells, and the two cells' configurations | | under 1 | | | under 1 |

The whole-macro runs at 2.45 GHz (wake, wake35, antenna, common and harvest) take 156 of R19's CPU minutes. Each wake run steps about 630 thousand times through 9.4 us of RF at 3.6 Newton iterations a step, and 88% of its time is device evaluation. Five attempts are recorded with the design failures:
- the rect and harvest runs average over 0.4 to 1.2 us of a run started from a swept probe, in place of 1 to 2 us;
- the probe leaves the rect and harvest decks before their transients;
- every deck is solved with KLU, which took a fifth off a slice but nothing measurable off the whole wake runs;
- a study of the RF solver (R17) found no cheaper setting: larger steps are rejected more often and take longer, and a looser reltol moves the detector output difference by 3 to 10%;
- the wake35 deck stops after its set window when WAKE never passed half its rail there, since such a run can give no figure.

The shunt's 40 HBT instances take a third of every whole-macro step (R17). They are what keeps the shunt's trip sigma near 10 mV, because the kit draws HBT area mismatch once an instance, so the cost stays open until the shunt's reference is redesigned with fewer devices.

## Where the design stands

- Every block is transistors of the kit. envdet_pair and subtractor are drawn in Magic as common-centroid arrays with dummies, pass DRC and LVS in their own configurations, and the whole-macro benches take their extraction.
- The behavioural model in model/ takes the detector's static curve, its gate swing from a small-signal run, the trips from the trip bench and the current from the operating point at each corner, and meets row 7 at every corner. It puts the one-branch wake threshold at -32.8 to -33.4 dBm. doc/datasheet.md holds the datasheet.
- WAKE meets row 1 at every corner on the extracted core, with at least 1.1 us in hand at slow. A branch match tuned to the small-signal peak of the extracted core's input (24 nH) lost output difference at fast, because the gate capacitance grows over a large swing, so the match stays at 21 nH.
- The replica now runs at the detectors' drain voltage, so the detectors carry the 150 nA that their ratio sets. The comparator's ratio is 19/17, which centres the hysteresis at 6.4 mV, and every one of 300 samples lies inside 4.4 to 8.7 mV.
- The shunt has no operating point with itself off any more. A clamp holds its gate up where the mirrors starve it (from 3.7 V at fast), and it sinks at least 174 uA from 1.32 to 5 V at every corner and crossing. Its reference copies I2 1:1 against an 8:320 emitter ratio, so the trip sigma over 50 samples is 10.1 mV, and the trip holds 1.22 to 1.32 V at every corner, at every crossing and in every one of 50 samples.
- The shunt still has no large-signal path, so the storage rows are open. The step from -10 to 0 dBm after a charge peaks at 1.547 V at fast and 1.590 V at typical (R12), a step from 0 back to -10 dBm pulls VSTORE to 1.029 V, and at typical and slow the charges at -6 and 0 dBm never reach the 1.2 V that the rows count from. Three attempts at a source and sink path are recorded with the design failures, and the rows stay open until the rest of the specification is built.
- The estimated wire loads of spice/wurx_active.spice stand for the routes between the blocks, which no drawn cell covers yet, so they stay.

## Use

`make` netlists the leaf cells, draws the two core cells and runs the typical wake bench through `signoff sim`, then prints its table. `make test` is the check that CI runs: it netlists, draws and extracts, runs the tests of the project's own scripts, runs `signoff run` on every configuration in signoff/, and prints signoff/pending.

The project needs these tools on the machine: xschem, ngspice, Magic, Netgen, KLayout, tclsh, make, python3 (the model, standard library only), Debian's python3-matplotlib and librsvg2-bin for the plots, and the sign-off command `signoff`, which judges every row against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on the pending list in signoff/pending, which CI prints.

Longer runs are make targets outside CI, and their results are in the tables above:

| target | what it runs |
|---|---|
| offset-300 | the trip bench over 300 samples at typical |
| wake-starts | the wake bench with the comparator forced high and forced low |
| common-corners | the common bench at slow and fast |
| harvest-0dbm | the harvest bench at 0 dBm at every corner |
| crossings | each block's shortest bench at the crossings of the operating range (signoff/extra/crossings.toml) |
| bias | detector current and gm/Id of each pair, on the schematic |
| noise | the input-referred noise estimate |
| sensitivity | the model bench at every corner, and the wake threshold against branch imbalance |
| threshold-split | the split of the wake threshold's error among detector mismatch, decision offset, hysteresis and noise |
| antenna-banks | the small-signal split and loss of the antenna bench's banks at every corner |
| plots | the datasheet's curves in doc/plots/ (generated, committed) |
| schematic-plots | doc/plots/*_schematic.png from the leaf schematics, with xschem and rsvg-convert (generated, committed) |
| layout-plots | doc/plots/*_layout.png from the drawn cells, with KLayout (generated, committed) |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one cell a file, and the xschemrc |
| spice/ | wurx.spice and wurx_active.spice, the levels above the leaves, with estimated wire loads |
| layout/ | Magic scripts of the drawn cells, the finger merge of their extraction, and the picture script |
| benches/ | ngspice decks, one bench a file, board.spice with the board models, and the measurement scripts |
| signoff/ | the configurations, the copy of the locked limits, and the pending list; extra/ holds the crossings, which CI does not run |
| model/ | the behavioural model, its bench, the imbalance and threshold studies, and the plot script |
| tests/ | tests of the project's scripts, their inputs in cases/, planted faults in faults/ |
| doc/ | datasheet, design review record, design failures and plots/ |
