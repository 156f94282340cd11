# WURX: battery-free 2.45 GHz wake-up receiver for IHP SG13G2

WURX is an analog macro for a 2.45 GHz IoT radio SoC. It decides whether a multicarrier identifier arrives on branch A rather than branch B, and asserts WAKE while it does. It needs no battery: an on-chip Dickson rectifier fills a storage node from a harvester port, and that node supplies the active part. Each branch has a subthreshold NMOS square-law detector, a PMOS-input subtractor takes their difference, and a current-mode Schmitt trigger turns the difference into WAKE. A beta-multiplier reference on rhigh biases the active part, and a shunt regulator holds the storage node inside the supply range while the harvester has power to spare. Every device is a device of the kit, and the board parts (L-matches, banks, divider, storage capacitor) are bench models.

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
| 1. WAKE set after A steps on (-30 dBm) | 4 us or less | 2.19 us | 2.91 us | 1.85 us | extracted core | R29 |
| 1. WAKE clear after the swap to B | 4 us or less | 1.67 us | 2.43 us | 1.04 us | extracted core | R29 |
| VSTORE over the scored windows | printed | 1.199 to 1.202 V | 1.080 to 1.082 V | 1.244 to 1.302 V | extracted core | R29 |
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
| 4. current with no RF at 1.2 V, whole macro | 1.6 uA, and 1.45 uA as a project row | 1.33 uA | | | extracted core | R29 |
| 5. rectifier into 240 kohm at -10 dBm | 1.2 V or more | 1.253 V, not settled, open | 1.435 V, not settled, open | 1.239 V, not settled, open | schematic | R29 |
| 6. reference start-up after a 10 us ramp | 50 us or less | 23.5 us | 27.1 us | 17.8 us | schematic | R9 |
| reference start-up after a 10 ms ramp, from its end | 50 us or less | settled before the end | same | same | schematic | R9 |
| reference loop gain, peak | 0.7 or less | 0.332 | 0.328 | 0.314 | schematic | R9 |
| shunt loop phase margin, board capacitor | 45 degrees or more | not measured, open | 75, break check fails, open | 88, open | schematic | R29 |
| shunt loop phase margin, on-chip capacitance only | 45 degrees or more (project row) | not measured, open | 130, break check fails, open | 124, open | schematic | R29 |
| shunt current 50 nA over its 1.0 V value | 1.22 V or more | 1.181 V, open | 1.203 V, open | 1.062 V, open | schematic | R29 |
| shunt full-current voltage | 1.32 V or less | 1.245 V | 1.254 V | 1.254 V | schematic | R29 |
| shunt full current, 50 samples | 1.32 V or less | 1.238 to 1.272 V | 1.233 to 1.299 V | 1.236 to 1.267 V | schematic | R29 |
| shunt full-current sigma, 50 samples | 6 mV or less (project row, typ) | 5.3 mV | 17.3 mV | 8.7 mV | schematic | R29 |
| shunt's least current, 1.32 to 5 V and back | 105 uA or more | 1.59 mA | 0.33 mA | 2.05 mA | schematic | R29 |
| the same, lowest of 50 samples | 105 uA or more (no row) | 0.18 mA | 0.05 mA, under it | 0.99 mA | schematic | R29 |
| storage voltage harvesting at -10 dBm | 1.32 V or less | no operating point, open | no operating point, open | 1.239 V, open | extracted core | R29 |
| largest rated device voltage at -10 dBm | 1.5 V or less | no operating point, open | no operating point, open | 1.239 V, open | extracted core | R29 |
| terminals against the VSS bulk at -10 dBm | binds nothing | no operating point | no operating point | 1.665 V | extracted core | R29 |
| storage voltage harvesting at 0 dBm | 1.32 V or less | 1.282 V | 1.294 V | 1.282 V | extracted core | R8 |
| largest rated device voltage at 0 dBm | 1.5 V or less | 1.283 V | 1.299 V | 1.282 V | extracted core | R8 |
| terminals against the VSS bulk at 0 dBm | binds nothing | 1.943 V | 2.007 V | 1.897 V | extracted core | R8 |
| storage peak, charges and power steps, 100 nF | 1.32 V or less | 1.272 V | 1.262 V | 1.275 V | extracted core | R29 |
| the same, highest of 50 samples | 1.32 V or less | 1.280 V | 1.304 V | 1.294 V | extracted core | R29 |
| storage floor after first reaching 1.2 V | 1.08 V or more | 1.200 V | 1.200 V | 1.200 V | extracted core | R29 |
| the same, 50 samples | 1.08 V or more | 1.200 V, every sample | 1.200 V, every sample | 1.196 V in 49, open (one never reaches 1.2 V) | extracted core | R29 |
| storage ripple, last millisecond of each level | 10 mV or less (project row) | 3.0 mV | 3.0 mV | 1.2 mV | extracted core | R29 |
| the same, largest of 50 samples | 10 mV or less | 3.5 mV | 7.4 mV | 2.0 mV in 49, open | extracted core | R29 |
| largest voltage between two nodes of the shunt | 1.5 V or less (project row) | 1.272 V | 1.352 V | 1.275 V | extracted core | R29 |
| charge at -10 dBm with only the on-chip capacitance, 2 to 3 ms | 1.08 to 1.32 V (project row) | 1.246 V | 1.248 V | 1.119 V, still rising 97 mV | extracted core | R29 |
| the same, 50 samples | 1.08 to 1.32 V (no row) | 1.239 to 1.254 V | 1.239 to 1.273 V | 1.043 to 1.255 V, three under 1.08 V | extracted core | R29 |
| storage voltage after a start from 5 V at 0 dBm | 1.08 to 1.32 V | 1.245 V | 1.251 V | 1.253 V | extracted core | R29 |
| charge from 0 V at -10 dBm onto 1 uF, last 5 ms | 1.08 to 1.32 V (project row) | 1.245 V | 1.237 V | 1.239 V | extracted core | R29 |
| lowest storage voltage after a 10 ms hold at 1.32 V is released onto 100 nF | 1.08 V or more (project row) | 1.188 V | 1.219 V | 1.167 V | extracted core | R29 |
| the same, lowest of 20 samples | 1.08 V or more (no row) | 1.134 V | | 1.142 V | extracted core | R29 |
| storage voltage 25 to 30 ms after that release | 1.08 to 1.32 V (project row) | 1.244 V | 1.237 V | 1.239 V | extracted core | R29 |
| detector output difference, -30 dBm on A | printed | 29.0 mV | 31.8 mV | 21.7 mV | extracted core | R33 |
| the same from the model | printed | 30.1 mV | 33.1 mV | 22.4 mV | model | R33 |
| 7. model against transistors | 20% or less | 3.8% | 4.3% | 3.5% | model | R33 |
| wake threshold, one branch | printed | -35.0 dBm | -35.9 dBm | -32.9 dBm | model | R33 |
| antenna bench, WAKE set (identifier at -12 dBm) | 4 us or less (project row) | 2.17 us | | | extracted core | R25 |
| antenna bench, WAKE clear (mirror image, after the identifier) | 4 us or less (project row) | 2.60 us | | | extracted core | R25 |
| antenna bench, clear from the clear run's start with no lead-in | 3.5 us or less (project row) | 2.56 us | | | extracted core | R25 |
| stretch: wake at -35 dBm | 4 us or less | WAKE never rises | same | same | extracted core | R9 |
| stretch: rectifier efficiency at -10 dBm | 20% or more | 19.0% | 15.9% | 23.2% | schematic | R9 |
| input-referred noise (an estimate from .noise) | binds nothing | -54.2 dBm | | | extracted core | R7, R11, R34 |

The hysteresis and falling-trip figures are read on the trip bench's ramps, the first of 12 ms. The comparator regenerates slowly near its trips, so the ramp reads above the static trips, most at slow.

- R2: `make offset-300` on the sources of commit f8f0cf9, 2026-12-23. The offset's mean is 8.29 mV, the intended centre of the trips. The trip bench holds no part that has changed since.
- R3: `make bias` on the sources of commit 99a651a.
- R4: `make crossings` on the sources of commit 2864b24.
- R5: `make wake-starts` on commit f8f0cf9, before the shunt's reference was retuned.
- R6: `make common-corners` on the sources of commit f8f0cf9, before the shunt's reference was retuned.
- R7: `make noise` on the sources of commit 2864b24. The detector output difference was 2.95 mV at -40 dBm on one branch, and the output noise from 10 Hz to 100 MHz 112 uV rms. The estimate is the branch power whose square-law output equals that noise.
- R8: `make harvest-0dbm` on the sources of commit 2864b24. The bulk voltages bind nothing, because a junction to the VSS bulk is not what the 1.5 V rating covers.
- R9: `bash .ci/run` in a clean clone of commit dd92835 with an empty HOME and ../shared beside it, 2026-12-23. It ended SIGNOFF OPEN with exit 0, with every failing item on the pending list, and both drawn cells ended SIGNOFF PASS.
- R10: `make sensitivity` on commit e27eaac, the model bench at every corner and the sweep against branch imbalance, on decks without the RF pin wiring. R33 replaces its figures.
- R11: `make threshold-split` on commit e27eaac, 50 samples of the detector offset and trip benches, the model and the noise bench at typical, and the split of the wake threshold's error. The noise figures equal R7's. R34 replaces its split.
- R12: the steps of `make plots` on commit e27eaac, the runs behind doc/plots/. Its storage step exits non-zero on the open storage rows, so the detector, rectifier and plot steps were run after it with the target's own commands, and the target now goes on past that step. Its detector and sensitivity curves, made on a detector deck without the RF pin wiring, are replaced by R35's.
- R15: `bash .ci/run` in a clean clone of commit 94e0891 with an empty HOME and ../shared beside it, 2026-12-23, while the plots and absolute maximum runs loaded the same machine. Every row met R9's, R10's and R14's figures (model agreement 11.7, 14.6 and 3.9%, antenna set and clear 2.17 and 2.61 us), and both drawn cells ended SIGNOFF PASS. It ended SIGNOFF FAIL, because the startup_open patch still named the label that the wired iref schematic had replaced, so the fault could not be applied. The patch now cuts MS1's drain wire short instead.
- R16: `signoff run signoff/wurx.toml --only faults` in the work tree after that fix (the faults group alone). startup_open and latch_sizes_swapped made their rows fail (154 us at slow, and 0.02 to 0.11 mV), and rect_cut_short stayed the listed miss. Its clean baseline runs (the wake bench among them) had not finished when the session ended, so R16 has no verdict, and no whole clean-clone run followed the fix within the session.
- R17: a study of the RF solver on the circuits of commit 796815a, 2026-12-23, three to eight runs at a time on eight cores, with edited copies of the decks that are not committed: the typical wake bench with Gear at largest steps of 20, 30 and 40 ps, 1.6 us slices of it at 20 and 17 ps (a third at 14 ps was stopped unfinished) and at 20 ps with the shunt's HBTs merged into one instance a side, and the typical detector_diff bench with Gear at 5, 10, 20 and 40 ps, the trapezoidal rule at 10, 20, 30 and 40 ps, and reltol 1e-3 and 3e-4. The design failures give its figures.
- R18: `bash .ci/run` under `taskset -c 0,1` (two cores, which signoff then also uses) in a clean clone of commit 3dc2dcb with an empty HOME and ../shared beside it, 2026-12-23, with light runs of R17 beside it on the other cores. It ended SIGNOFF OPEN with exit 0, with every failing item on the pending list, both drawn cells ended SIGNOFF PASS, and every row's figure in its report equalled the table above (among them model agreement 11.7, 14.6 and 3.9%, and antenna set and clear 2.17 and 2.61 us). startup_open and latch_sizes_swapped were caught, and rect_cut_short stayed the listed miss.
- R19: `bash .ci/run` in a clean clone of commit a551ede with an empty HOME and ../shared beside it, on eight cores with nothing else running, 2026-12-23. It ended SIGNOFF OPEN with exit 0, with every failing item on the pending list, both drawn cells ended SIGNOFF PASS, every row's figure in its report equalled R18's, the stretch rows at -35 dBm were not measured as before, startup_open and latch_sizes_swapped were caught, and rect_cut_short stayed the listed miss.
- R32: the model bench (`signoff sim signoff/wurx.toml model --corner typ,slow,fast`) on commit aa2b1a8, the first with the RF pin wiring in the model and its transistor run, 2026-12-25, and solver probes on copies of its decks that are not committed: the gate-swing staircase under Gear at 20 and 5 ps and the trapezoidal rule at 10 ps at every corner, and the detector_diff deck under Gear at 5 ps at typ and fast, and the model bench at every corner with a first cut that read its staircase under Gear at 20 ps. The design failures give its figures.
- R33: the two steps of `make sensitivity` on commit ae9bae2, 2026-12-25: the model bench at every corner and the sweep against branch imbalance, which the datasheet gives. The model bench took 16.9 CPU minutes for the three corners.
- R34: the steps of `make threshold-split`, one at a time, 2026-12-25: 50 samples of the detector offset and trip benches and the noise bench at typ on decks that commit ae9bae2 keeps unchanged from 30e8d1f, and the split on R33's typical model, which the datasheet gives. The noise figures equal R7's.
- R35: the detector step of `make plots` on commit 66d2abb, whose detector_diff deck ae9bae2 keeps, and the plot script's detector and sensitivity curves on R33's models, 2026-12-25. The transistors give 1.25, 3.85, 11.37, 29.0 and 60.7 mV of detector output difference at -45, -40, -35, -30 and -25 dBm on one branch; the model is within 0.5% of them up to -35 dBm and 9.5% above at -25 dBm, and the transistors' one-branch threshold lies near -35.0 dBm, with the model's.
- R13: `make absmax` on the circuits of commit 5999c49 with the stress benches as committed, whose fast branch run at -5 dBm was first run on its own. The datasheet gives the ratings.
- R14: `signoff sim signoff/wurx.toml antenna --corner typ` and the antenna_banks bench at every corner, on the circuits of commit 5999c49 with the antenna bench as committed in 94e0891.
- R20: the wake_slice bench (`make slice`) at typical, run side by side on the circuits of commit 21c5d04 (the landed shunt, 40 HBT instances) and of commit 7d8be2d (the new shunt, whose netlist differs from the final one only in one resistor's length), 2026-12-24, with other runs loading the machine: 89.4 and 79.0 CPU seconds for the whole signoff call. In an earlier side-by-side set under a heavier load, the slice took 103.1 s with the landed shunt, 86.5 s with the new reference still on the landed output stage, and 52.4 s with the shunt taken out of the macro, so the shunt's cost follows its device count (78, then 56 and 59 devices).
- R23: `make crossings` on commit d9fbfb2, 2026-12-24.
- R22 and R26: the clean-clone runs of commit 9620886, described under CI cost.
- R27: solver probes on commit 308660f at typical, 2026-12-24, eight runs at a time on one machine: a 0.1 us slice of the wake bench at relative tolerances of 1e-4, 3e-4 and 1e-3 and largest steps of 20 and 30 ps; the whole wake bench at 1e-3 with Gear at 20, 30 and 40 ps (set_us 2.283 and clear_us 1.645 us at 20 ps, set_us 3.18 us at 30 ps, no set at 40 ps); and the first 1.6 us of the antenna set run with the trapezoidal rule at 10, 15 and 20 ps and with Gear at 5 ps.
- R28: `signoff sim signoff/wurx.toml antenna_set antenna_clear antenna_start_high --corner typ` on the decks of R27 at 20 ps and 1e-3, 2026-12-24: set 2.14 us, and the clear and the forced start printed no clear_us, the mirror image leaving the difference at +3.9 mV. No deck kept that step.
- R29: single benches on the wind-up clamp, commit cc95c56, 2026-12-25, on eight cores: `signoff sim signoff/wurx.toml` with wake, storage_hold, storage, shunt_dc, shunt_loop and idle at typ, slow and fast, storage and shunt_dc over 50 samples at every corner, storage_hold over 20 samples at typ and fast, shunt_5v one corner at a time (the devices past their rating listed from the printed node voltages and the netlist's terminals), rect and harvest at every corner, and storage at every corner on a copy with the clamp_floor_on_vss patch applied. The wake run's set and clear times come from the deck's own post script run on its wake.txt, because the signoff call that ran the three corners ended without printing its summary. On the previous vlimit (commit 6b64533) the storage_hold bench gave a charge onto 1 uF that stayed at 0.723 V and a release floor of 0.712 V at slow, and release floors of 0.631 V at typ and 1.020 V at fast.
- R30: `signoff sim signoff/extra/crossings.toml shunt_dc shunt_loop storage storage_hold` at the three crossings, commit cc95c56, 2026-12-25.
- R25: `signoff sim signoff/wurx.toml antenna_set` (commit f89da0d), `antenna_clear` and `antenna_start_high` (commit 6a6923d) at typical, 2026-12-24, on the earlier shunt, with other runs loading the machine. The clear run started from the set run's detector outputs at 5.2 us (0.830 and 0.858 V), and its difference drifted 3.0 mV over the 0.5 us lead-in, to the 24 mV that the set run averaged over its last 0.5 us.

At typical the detectors carry 150 nA each (103 nA at slow, 265 nA at fast), and gm/Id is 28.5 for the detector, 27.8 for its load, 30.9 for the subtractor pair, 28.4 for the subtractor load, 28.8 for the comparator input and 31.3 per volt for the comparator ratio device (`make bias`, on the schematic, R3).

### Storage node

vlimit is a shunt regulator across VSTORE, with its sense on a rhigh divider (R1 to R3).
- The reference is one Vbe on four diode-connected HBT instances plus three PMOS PTAT pairs in a stack, each a follower against 24 fingers of its own width, which lift it by n Vt ln 24. A PMOS pair compares the top of the stack with the divider's tap, so the trip on SENSE is about 1.25 Vbe plus 1.84 times the PTAT stack, flat within 0.1 mV/K at tt. The NMOS bias line feeds every sink, so its error adds coherently over the pairs, and it is four units wide.
- The pair's output current, mirrored twice, integrates on the node e, which has 7.4 pF to VDD and 7.4 pF to VSS. So e follows VSTORE by half at once, and the integrator removes every offset behind it.
- A thick-oxide follower MF into R7, mirrored 1:2 onto the shunt gate against R8, gives up to 16 from e to the gate. The stage is linear in e, with no threshold.
- The shunt M17 is one thick-oxide NMOS of 120u/0.45u near weak inversion. It carries 15 to 105 uA in about 0.1 V of gate and leaks pA at rest.
- A replica of MF at 1/25 of its width, fed two units of the bias, sets a floor on e through the follower M57, so a charge starts the gain stage near its threshold.
- A wind-up clamp bounds e from above. MB3, at 1/64 of MB1's W/L, senses the follower current against five units of the NMOS bias line, and MW2 and MW3 sink from e only the excess. At 1.32 V the gate then reaches 0.9 to 1.0 V (1.3 mA or more in the shunt) and e stops 24 to 32 mV past the full-current point, so a precharge held above the trip leaves little to unwind. The limit follows the bias line, so below about 1 V, where the reference stack has no headroom and the pair drives e up, the shunt carries nA and cannot hold VSTORE low.
- A weak feed from the overvoltage clamp lets a start from 5 V return to the range.
- The overvoltage clamp of six long PMOS diodes pulls the gate up above 2.6 to 3.5 V, so the shunt has no off state up to 5 V.

The window from 1.22 to 1.32 V is a ladder at every corner, with the figures of R29:

| rung | typ | slow | fast |
|---|---|---|---|
| full-current point, nominal | 1.245 V | 1.254 V | 1.254 V |
| full-current point, lowest and highest of 50 samples | 1.238 to 1.272 V | 1.233 to 1.299 V | 1.236 to 1.267 V |
| overshoot of the worst case (charge at 0 dBm or step to 0 dBm) over the nominal point | 27 mV | 8 mV | 21 mV |
| storage peak, highest of 50 samples | 1.280 V | 1.304 V | 1.294 V |
| margin to 1.32 V | 40 mV | 16 mV | 26 mV |
| lowest full-current point above 1.22 V | 18 mV | 13 mV | 16 mV |

The slow corner has the least margin above. There the wind-up clamp's limit lies close to the 0 dBm full-current point, so the clamp's own mismatch spreads that point to a sigma of 17.3 mV, against 5.3 mV at typical, and one slow sample carries only 48 uA on its way back down from 5 V. A higher limit removes that spread but lowers the release floor (the design failures). At fast, one sample regulates its -10 dBm charge at 1.19 V, and the charge on the on-chip capacitance alone is still rising 2 to 3 ms in, three samples of 50 under 1.08 V. The shunt's own 50 nA point is not measured apart from vlimit's bias, which rises with VSTORE, so the row on it stays open.

### Crossings

Each block's shortest bench, and the storage benches, ran once outside CI at the crossings of the operating range (`make crossings`). The trip, startup, iref_loop and rect rows are R23's, with the rect deck before its start was mended, and the shunt and storage rows are R30's, on the wind-up clamp. ss at 1.08 V and 0 C with wcs passives is the slow corner of every run.

| bench | ff, 1.08 V, 70 C, bcs | ss, 1.08 V, 0 C, bcs | ff, 1.32 V, 70 C, wcs |
|---|---|---|---|
| trip: hysteresis | 5.41 mV | 5.40 mV | 5.14 mV |
| trip: falling trip | 7.34 mV | 4.66 mV | 7.91 mV |
| startup: settling after 10 us | 15.8 us | 19.2 us | 24.4 us |
| startup: settling after 10 ms | settled before the ramp ends | settled before the ramp ends | settled before the ramp ends |
| iref_loop: peak gain | 0.315 | 0.332 | 0.287 |
| shunt_dc: full current | 1.254 V | 1.260 V | 1.220 V |
| shunt_dc: current 50 nA over its 1.0 V value | 1.062 V | 1.184 V | 1.015 V |
| shunt_dc: least current, 1.32 to 5 V | 2.05 mA | 0.77 mA | 2.68 mA |
| shunt_loop: phase margin, board and on-chip | 88 and 124 degrees | no crossing | 84 and 131 degrees |
| storage: peak | 1.275 V | 1.290 V | 1.218 V |
| storage: ripple | 1.2 mV | 1.1 mV | not printed, never reaches 1.2 V at -10 dBm |
| storage: on-chip charge, 2 to 3 ms | 1.119 V, still rising | 1.245 V | 0.912 V, still rising, fails |
| storage_hold: charge onto 1 uF | 1.239 V | 1.246 V | 1.192 V |
| storage_hold: release floor after 10 ms at 1.32 V | 1.167 V | 1.219 V | 1.140 V |
| rect: output into 240 kohm | 1.248 V, drifting 1.9 mV | no operating point | 1.216 V, drifting 2.6 mV |

The reference and the comparator meet their rows at every crossing. The shunt's full-current point stays at 1.220 to 1.260 V, lowest at ff with wcs passives, where the -10 dBm charge settles just under 1.2 V, so the storage bench prints no floor or ripple there. At ff the on-chip charge is still rising 2 to 3 ms into the run, from 0.91 V with wcs passives, because the integrator climbs on nA. The storage_hold cases hold VSTORE inside the range at every crossing. The rect runs were made before the deck started every shunt node at the probe's values, and R26 ran the mended deck at the three corners, which still does not settle.

### Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project.

| fault | slip | what must fail | result in R9 |
|---|---|---|---|
| startup_open | the start-up injector's drain wire stopped short of vcn in iref | row 6 | caught in R9; in R15 the patch no longer applied to the redrawn schematic, so the fault errored, and after the patch was redrawn R16 caught it: the slow corner settles in 154 us |
| pair_gate_side | one gate of each A unit of the subtractor pair taken from the INB track | LVS of the drawn subtractor | caught: LVS fails |
| latch_sizes_swapped | the comparator latch's diode and cross-coupled devices drawn with each other's sizes, so the ratio is 17/19 | row 3, the hysteresis, a figure of the model | caught in R15 and R16: 0.02 to 0.11 mV at the three corners |
| rect_cut_short | the rect run ended at 0.6 us, before its averaging windows end | row 5 | a miss, on the pending list: signoff counts the cut-short run as an error, not as a failing value |
| clamp_floor_on_vss | the gate of vlimit's floor follower M57 tied to VSS, so the replica clamp holds nothing | storage_peak | caught in R26; with the wind-up clamp, in a copy of commit cc95c56 with the patch applied (R29), the storage peak reached 1.369, 1.407 and 1.336 V at typ, slow and fast |

### CI cost

R22, the clean-clone run of commit 9620886 pinned to two cores (`taskset -c 0,1`, which signoff then also uses), with an empty HOME and ../shared beside it, had not finished after 128 minutes, when the session's time ran out: its three wake runs alone took 100.3 minutes, against 62.0 in R18. From its 33rd minute a second clean-clone run of the same commit (R26) ran beside it on the other six cores, so its times are not clean either. The bounds of 90 minutes and 160 CPU minutes are not met, and the cost stays on the pending list.

R31, `bash .ci/run` in a clean clone of commit f64666f with an empty HOME and ../shared beside it, pinned to two cores (`taskset -c 0,1`), 2026-12-25, took 119 minutes and 234 CPU minutes. It ended SIGNOFF OPEN with exit 0, with every failing item on the pending list, both drawn cells ended SIGNOFF PASS, startup_open, latch_sizes_swapped and clamp_floor_on_vss were caught, and rect_cut_short stayed the listed miss. This is the first two-core run to finish, and it misses both bounds.

R36, the same on commit dc47a10, 2026-12-25, took 121.2 minutes and 239.2 CPU minutes, with nothing else running on the machine after its first minutes. It ended SIGNOFF OPEN with exit 0, with every failing item on the pending list, both drawn cells ended SIGNOFF PASS, startup_open, latch_sizes_swapped and clamp_floor_on_vss were caught, rect_cut_short stayed the listed miss, and every row's figure equalled R29's and R33's. The model bench, whose staircase and finer detector step are new since R31, took 16.9 CPU minutes for its three corners in R33. The later commits change only documents and a comment in the detector deck.

R26, `bash .ci/run` in a clean clone of commit 9620886 with an empty HOME and ../shared beside it, under `taskset -c 2-7`, 2026-12-24, took 63.5 minutes and 354 CPU minutes beside R22. It ended SIGNOFF OPEN with exit 0, with every failing item on the pending list, both drawn cells ended SIGNOFF PASS, startup_open, latch_sizes_swapped and clamp_floor_on_vss were caught, and rect_cut_short stayed the listed miss. rect_eff, which holds no part that changed, took 12.7 CPU minutes against 8.6 in R19, so this machine ran about 1.5 times slower than R19's. The table is R26's: each bench's time is the sum over its ngspice runs, from the deck's writing to the log's last write, with six runs at a time, and the start and end are minutes into the sign-off run.

| bench | runs | minutes | start | end |
|---|---|---|---|---|
| wake | 3 | 104.4 | 0.4 | 36.2 |
| wake35 (stretch rows only) | 3 | 56.1 | 14.3 | 34.3 |
| storage, 3 corners and 50 samples at typ and at fast | 103 | 36.9 | 46.6 | 58.2 |
| antenna_set | 1 | 24.0 | 34.3 | 58.3 |
| antenna_clear | 1 | 22.5 | 35.7 | 58.2 |
| harvest | 3 | 20.0 | 38.0 | 49.9 |
| antenna_start_high | 1 | 16.3 | 36.2 | 52.5 |
| trip | 53 | 14.3 | 0.4 | 5.4 |
| rect_eff | 3 | 12.7 | 9.2 | 14.0 |
| rect | 3 | 12.2 | 5.3 | 9.8 |
| common | 1 | 6.8 | 36.7 | 43.5 |
| shunt_dc, 3 corners and 50 samples at typ and at fast | 103 | 4.8 | 44.6 | 58.5 |
| shunt_loop, startup, idle, bias, headroom | 13 | 2.1 | | |
| model (its own command) and the faults | | not timed | | |

The device count of each leaf, as simulated in the whole-macro runs: dickson4 17, vlimit 61 (4 of them HBT instances, 78 with 40 before), envdet_pair 15 and subtractor 9 after the finger merge, schmitt 16, iref 17. Every device costs about the same per step, so the shunt's new reference took only about 12% off a whole-macro step (R20), and the storage runs at fast and the three antenna runs, 13.4 us of RF in place of 9.4 us, add to the total. The antenna bench is split into its set run, its clear run and the forced start, which go side by side.

Six attempts are recorded: the five of the landed macro (shorter rect and harvest windows, the probe out of their transients, KLU, the solver study, the wake35 stop) and the reference with four HBT instances. The cost stays open, and the next step is a shunt with fewer devices, since its devices still take about a third of every whole-macro step (in R20's first set the slice took 86.5 s with the new reference and 52.4 s with no shunt).

## Where the design stands

- Every block is transistors of the kit. envdet_pair and subtractor are drawn in Magic as common-centroid arrays with dummies, pass DRC and LVS in their own configurations, and the whole-macro benches take their extraction.
- The behavioural model in model/ takes the detector's static curve, its gate swing from a staircase of branch powers on the macro's input with its pin wiring, the trips from the trip bench and the current from the operating point at each corner, and meets row 7 at every corner, within 4.3%. It puts the one-branch wake threshold at -32.9 to -35.9 dBm. doc/datasheet.md holds the datasheet.
- WAKE meets row 1 at every corner on the extracted core, with at least 1.1 us in hand at slow. A branch match tuned to the small-signal peak of the extracted core's input (24 nH) lost output difference at fast, because the gate capacitance grows over a large swing, so the match stays at 21 nH.
- The replica now runs at the detectors' drain voltage, so the detectors carry the 150 nA that their ratio sets. The comparator's ratio is 19/17, which centres the hysteresis at 6.4 mV, and every one of 300 samples lies inside 4.4 to 8.7 mV.
- The shunt regulator vlimit holds the storage node through every change of harvested power that the storage bench makes, at every corner and over 50 samples at typical and slow, and in 49 of 50 samples at fast. A charge onto 1 uF and the release of a node held at 1.32 V settle inside the range at every corner (storage_hold), because the wind-up clamp bounds the integrator. Its reference uses four HBT instances in place of 40. Its own rest current still rises with VSTORE below the trip, and the shunt_loop bench cannot yet find the integrating loop's operating point at every corner, so those rows stay open.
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
| crossings | each block's shortest bench, and the storage bench, at the crossings of the operating range (signoff/extra/crossings.toml) |
| bias | detector current and gm/Id of each pair, on the schematic |
| noise | the input-referred noise estimate |
| sensitivity | the model bench at every corner, and the wake threshold against branch imbalance |
| threshold-split | the split of the wake threshold's error among detector mismatch, decision offset, hysteresis and noise |
| antenna-banks | the small-signal split and loss of the antenna bench's banks at every corner |
| slice | a 0.3 us slice of the typical wake bench, whose CPU time gauges the cost of a whole-macro step |
| overvoltage | vlimit's operating point at 5 V at every corner, for the datasheet's ratings |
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
