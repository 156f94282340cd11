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

Rows 1 and 2 and every other bench that holds the detector pair or the subtractor run on the extracted core: Magic's extraction of each drawn cell (capacitance only), with the fingers of each device merged. Everything else is the schematic with estimated wire loads, and nothing is from the model yet. The source column says which. A row marked open is on the pending list, and the runs are named below the table.

| row | limit | typ | slow | fast | source | run |
|---|---|---|---|---|---|---|
| 1. WAKE set after A steps on (-30 dBm) | 4 us or less | 2.19 us | 2.91 us | 1.87 us | extracted core | R1 |
| 1. WAKE clear after the swap to B | 4 us or less | 1.67 us | 2.43 us | 1.03 us | extracted core | R1 |
| VSTORE over the scored windows | printed | 1.199 to 1.203 V | 1.079 to 1.082 V | 1.302 to 1.320 V | extracted core | R1 |
| 1. the same, comparator forced high, then low | agree within 0.1 us | 2.195 and 1.671 us, both | | | extracted core | R5 |
| 2. decision offset sigma, 50 samples | 2.5 mV or less | 1.36 mV | | | extracted core | R1 |
| 2. decision offset sigma, 300 samples | 2.5 mV or less | 1.25 mV | | | extracted core | R2 |
| 3. hysteresis | 4 to 10 mV | 6.40 mV | 5.85 mV | 5.56 mV | extracted core | R1 |
| hysteresis, 50 samples, every sample | 4.4 to 8.7 mV | 4.99 to 7.45 mV | | | extracted core | R1 |
| hysteresis, 300 samples | 4.4 to 8.7 mV | 4.63 to 7.91 mV | | | extracted core | R2 |
| falling trip, WAKE low with no identifier | 0 mV or more | 5.02 mV | 4.44 mV | 7.29 mV | extracted core | R1 |
| falling trip, 50 samples, lowest | 0 mV or more | 1.90 mV | | | extracted core | R1 |
| falling trip, 300 samples, lowest | 0 mV or more | 1.84 mV | | | extracted core | R2 |
| common antenna tone, time WAKE leaves its low band | 0 us | 0 us | 0 us | 0 us | extracted core | R1, R6 |
| 4. current with no RF at 1.2 V | 1.6 uA or less | 1.24 uA | | | extracted core | R1 |
| 5. rectifier into 240 kohm at -10 dBm | 1.2 V or more | 1.257 V | 1.249 V | 1.297 V | schematic | R1 |
| 6. reference start-up after a 10 us ramp | 50 us or less | 23.4 us | 27.1 us | 17.8 us | schematic | R1 |
| reference start-up after a 10 ms ramp, from its end | 50 us or less | settled before the end | same | same | schematic | R1 |
| reference loop gain, peak | 0.7 or less | 0.332 | 0.328 | 0.314 | schematic | R1 |
| shunt loop phase margin | 45 degrees or more | 61.6 | 68.8 | 50.2 | schematic | R1 |
| shunt turn-on voltage | 1.22 V or more | 1.251 V | 1.267 V | 1.221 V | schematic | R1 |
| shunt full-current voltage | 1.32 V or less | 1.266 V | 1.279 V | 1.290 V | schematic | R1 |
| shunt turn-on and full current, 50 samples | 1.22 to 1.32 V | 1.222 to 1.305 V | | | schematic | R1 |
| shunt's least current, 1.32 to 5 V and back | 105 uA or more | 216 uA | 201 uA | 192 uA | schematic | R1 |
| storage voltage harvesting at -10 dBm | 1.32 V or less | 1.261 V | 1.274 V | 1.281 V | extracted core | R1 |
| largest rated device voltage at -10 dBm | 1.5 V or less | 1.262 V | 1.278 V | 1.281 V | extracted core | R1 |
| terminals against the VSS bulk at -10 dBm | binds nothing | 1.743 V | 1.810 V | 1.708 V | extracted core | R1 |
| storage voltage harvesting at 0 dBm | 1.32 V or less | 1.268 V | 1.278 V | 1.294 V | extracted core | R8 |
| largest rated device voltage at 0 dBm | 1.5 V or less | 1.269 V | 1.284 V | 1.294 V | extracted core | R8 |
| terminals against the VSS bulk at 0 dBm | binds nothing | 1.928 V | 1.991 V | 1.910 V | extracted core | R8 |
| storage peak, charges and power steps | 1.32 V or less | no value, open | no value, open | 1.555 V, open | extracted core | R1 |
| storage floor after first reaching 1.2 V | 1.08 V or more | no value, open | no value, open | 1.035 V, open | extracted core | R1 |
| storage peak and floor, 50 samples at fast | as above | 1.528 to 1.589 V and 1.008 to 1.075 V, open | | | extracted core | R1 |
| storage voltage after a start from 5 V at 0 dBm | 1.08 to 1.32 V | 1.269 V | 1.280 V | 1.291 V | extracted core | R1 |
| 7. model against transistors | 20% or less | open, no model yet | | | | |
| stretch: wake at -35 dBm | 4 us or less | WAKE never rises | same | same | extracted core | R1 |
| stretch: rectifier efficiency at -10 dBm | 20% or more | 19.0% | 15.9% | 23.2% | schematic | R1 |
| input-referred noise (an estimate from .noise) | binds nothing | -54.7 dBm | | | schematic | R7 |

- R1: `bash .ci/run` (`make test`) in a clean clone of commit 483da6b with an empty HOME, 2026-12-23. It ended SIGNOFF OPEN with exit 0, with every failing item on the pending list. Both drawn cells ended SIGNOFF PASS. Every figure but the harvest bench's is the same to the last digit as in an earlier clean-clone run on commit 99a651a, before the harvest run was shortened to 2 us.
- R2: `make offset-300` on the sources of commit f8f0cf9, 2026-12-23. The offset's mean is 8.29 mV, the intended centre of the trips.
- R3: `make bias` on the sources of commit 99a651a.
- R4: `make crossings` on commit f8f0cf9.
- R5: `make wake-starts` on commit f8f0cf9.
- R6: `make common-corners` on the sources of commit f8f0cf9.
- R7: `make noise` on commit 9211bf0, before the drawn core, the replica change and the retuned match, so it is listed as open. The detector output difference was 3.5 mV at -40 dBm on one branch, and the output noise from 10 Hz to 100 MHz 118 uV rms; the estimate is the branch power whose square-law output equals that noise.
- R8: `make harvest-0dbm` on the sources of commit 483da6b. The bulk voltages bind nothing, because a junction to the VSS bulk is not what the 1.5 V rating covers.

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
| shunt_dc: turn-on / full current | 1.221 / 1.290 V | 1.263 / 1.275 V | 1.270 / 1.338 V, open |
| shunt_dc: least current, 1.32 to 5 V | 192 uA | 198 uA | 20 uA, open |
| shunt_loop: phase margin | 50.2 degrees | 55.8 degrees | not judged, open |
| rect: output into 240 kohm | 1.297 V | 1.240 V | 0.663 V, open |

The shunt's trip sits too high at ff with wcs passives, because both the wcs rhigh and the wcs HBTs lift it by more than 20 mV. The rect and shunt_loop benches lose their operating point there. All three are listed as open.

### Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project.

| fault | slip | what must fail | result in R1 |
|---|---|---|---|
| startup_open | the start-up injector's drain left off vcn in iref | row 6 | caught: the slow corner settles in 154 us |
| pair_gate_side | one gate of each A unit of the subtractor pair taken from the INB track | LVS of the drawn subtractor | caught: LVS fails |
| rect_cut_short | the rect run ended before its averaging windows | row 5 | a miss, on the pending list: signoff counts the cut-short run as an error, not as a failing value |

### CI cost

R1 took 33.5 minutes on eight cores and 210.6 CPU minutes (the user time of `time bash .ci/run`), against an aim of 30 minutes and 200 CPU minutes, so it stands on the pending list. The three harvest runs of R8 shared the machine for its first 11 minutes. Half its CPU time, about 105 minutes, is what a two-core machine should need, inside the two hours that CI has. Each bench's time below is the sum over its ngspice runs, from the start to the end of each run, with eight runs at a time on eight cores, so it is a little longer than CPU time.

| bench | runs | minutes |
|---|---|---|
| wake | 3 | 66.6 |
| wake35 (stretch rows only) | 3 | 56.7 |
| harvest | 3 | 27.2 |
| rect | 3 | 24.7 |
| storage | 103 | 12.8 |
| rect, cut-short fault | 3 | 11.8 |
| trip | 53 | 11.4 |
| rect_eff | 3 | 10.8 |
| common | 1 | 4.7 |
| shunt_dc, startup, startup fault, shunt_loop, idle, iref_loop | 113 | 2.5 |
| DRC, LVS and extraction of both drawn cells | | under 1 |

The storage bench takes 5 us steps and the harvest bench 2 us of RF, which took about 43 and 16 minutes off the first clean-clone run (268 CPU minutes, commit 99a651a).

## Where the design stands

- Every block is transistors of the kit. envdet_pair and subtractor are drawn in Magic as common-centroid arrays with dummies, pass DRC and LVS in their own configurations, and the whole-macro benches take their extraction. The behavioural model, its fault and the datasheet are not built yet.
- WAKE meets row 1 at every corner on the extracted core, with at least 1.1 us in hand at slow. The branch L-match was retuned on the extracted core, whose detector input resonates at a lower inductance than the schematic's.
- The replica now runs at the detectors' drain voltage, so the detectors carry the 150 nA that their ratio sets. The comparator's ratio is 19/17, which centres the hysteresis at 6.4 mV, and every one of 300 samples lies inside 4.4 to 8.7 mV.
- The shunt has no operating point with itself off any more: a clamp holds its gate up from 2.6 to 3.5 V, and it sinks at least 192 uA from 1.32 to 5 V. Its trip holds 1.22 to 1.32 V at every corner and in every one of 50 samples, but not at ff with wcs passives (1.338 V).
- The shunt still has no large-signal path, so the storage rows are open. A charge from 0 V at 0 dBm peaks at 1.555 V at fast, a step from 0 back to -10 dBm pulls VSTORE to 1.035 V, and at typical and slow the charges at -6 and 0 dBm stall at 1.165 to 1.183 V and 1.010 to 1.138 V, under the 1.2 V that the rows count from and at slow under the 1.08 V edge of the supply range. Three attempts at a source and sink path are recorded with the design failures.
- The estimated wire loads of spice/wurx_active.spice stand for the routes between the blocks, which no drawn cell covers yet, so they stay.

## Use

`make` netlists the leaf cells, draws the two core cells and runs the typical wake bench through `signoff sim`, then prints its table. `make test` is the check that CI runs: it netlists, draws and extracts, runs the tests of the project's own scripts, runs `signoff run` on every configuration in signoff/, and prints signoff/pending.

The project needs these tools on the machine: xschem, ngspice, Magic, Netgen, KLayout, tclsh, make, and the sign-off command `signoff`, which judges every row against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on the pending list in signoff/pending, which CI prints.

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
| layout-plots | doc/plots/*_layout.png from the drawn cells, with KLayout (generated, committed) |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one cell a file, and the xschemrc |
| spice/ | wurx.spice and wurx_active.spice, the levels above the leaves, with estimated wire loads |
| layout/ | Magic scripts of the drawn cells, the finger merge of their extraction, and the picture script |
| benches/ | ngspice decks, one bench a file, board.spice with the board models, and the measurement scripts |
| signoff/ | the configurations, the copy of the locked limits, and the pending list; extra/ holds the crossings, which CI does not run |
| tests/ | tests of the project's scripts, their inputs in cases/, planted faults in faults/ |
| doc/ | design review record, design failures and plots/ |
