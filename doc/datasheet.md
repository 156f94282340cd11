# WURX datasheet

WURX is a battery-free 2.45 GHz wake-up receiver macro on IHP SG13G2. It asserts WAKE while a multicarrier identifier arrives on branch A rather than on branch B, and it draws its supply from a storage node that its own RF rectifier fills.

- A four-stage Dickson rectifier of diode-connected sg13_lv NMOS (dickson4) fills VSTORE from the harvester port. A shunt regulator (vlimit) holds the settled node under 1.32 V while the harvester has power to spare.
- Each branch has a subthreshold NMOS square-law detector with a diode-connected PMOS load and a cap_cmim filter (envdet_pair). Their output difference rises with the power on A and falls with the power on B.
- A subthreshold PMOS pair (subtractor) takes the difference, and a current comparator with a ratio latch (schmitt) turns it into WAKE with hysteresis.
- A beta multiplier on rhigh with a start-up branch (iref) biases the active part.

The detector pair and the subtractor pair form the drawn core. Every device is a device of the kit, and the board parts are bench models.

```
            board (bench models)                       macro wurx
 harvester  50R -- L-match ------------------ RFH --> [dickson4] ---+--> VSTORE --- Cstore (board)
                                                                    +--- [vlimit] shunt, Kelvin sense
 branch A   50R -- bank -- L-match ---------- RFA --> [envdet_pair] OUTA --> [subtractor] --> [schmitt] --> WAKE
 branch B   50R -- bank -- L-match ---------- RFB -->      |        OUTB -->      |               |
 antenna    50R -- divider --> A and B ports                    +------- [iref] ------+---------------+
```

## Ports

| port | direction | function |
|---|---|---|
| RFH | in | harvester RF, after the board L-match |
| RFA, RFB | in | branch RF, after each board L-match, AC-coupled on chip |
| VSTORE | supply | storage node, rectifier output and active supply |
| WAKE | out | decision in the VSTORE domain, high while the identifier is on A |
| VSS | ground | substrate and return |

## Absolute maximum ratings

The kit rates every sg13_lv device at 1.5 V across each pair of terminals. The powers below are where the first such pair of some device reaches 1.5 V at the worst corner, from `make absmax` (R13), interpolated linearly in dB between the runs.

| parameter | max | binding device and corner | source | run |
|---|---|---|---|---|
| power on RFA or RFB, at the branch port | not rated | at -1.6 dBm the detector's gate-to-drain voltage passes 1.5 V at fast on the rise of a burst | extracted | R13 |
| power on RFH, at the harvester port | +6 dBm | a pump capacitor of dickson4 (RF to a pump node) at +6.3 dBm, fast | schematic | R13 |
| VSTORE | 1.5 V | every LV device of the shunt and the active part sits across it | | |

- The branch runs read every pair over the last microsecond of a steady tone, where the detector's gate-to-drain voltage reaches 1.5 V at -1.6 dBm at fast, +6.6 dBm at typ and +9.7 dBm at slow. On the rise of a burst the gate swings at once while OUTA still sits near its quiescent level, so the voltage is larger then, and these powers give no rating.
- The harvester runs hold VSTORE at 1.5 V and step RFH from 0 to +10 dBm, since the harvest bench found no settled point above 0 dBm. The surplus into the held node turns positive at +8.0, +7.7 and +7.4 dBm (typ, slow, fast), so a free node would pass 1.5 V above those powers, and a pump capacitor reaches 1.5 V first, at +7.2, +8.0 and +6.3 dBm. The held node makes these figures conservative, because below the crossing the free node sits a little under 1.5 V. They hold for a settled node only.
- The start from 5 V that the storage and shunt_dc benches make is a DC check that the shunt has no off state, not an operating condition. At 5 V (`make overvoltage`, R29) these LV devices of vlimit pass 1.5 V across a pair at every corner: MP1, MQ, MS1 to MS3, MS5, MD5, MN2 and MKG of the reference, M53 and M57 of the replica floor, MB3 of the wind-up clamp, M60, and M29 and M30 of the overvoltage clamp, with M42 and M44 (typ and fast) just over it. The thick-oxide shunt M17 sees 5.0 V there, and the thick-oxide follower MF and MW3 4.4 to 4.8 V, because M60 holds e near VSTORE.

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| VSTORE, active supply | 1.08 | 1.32 | V |
| temperature | 0 | 70 | C |
| harvester power at RFH's board match, to hold VSTORE | -10 | 0 | dBm |
| branch power at each branch port, for row 1 | -30 | | dBm |
| storage capacitor on VSTORE | 100 | | nF |

Branch power is referred to the branch port, the output arm of the board's divider, and branch power above -30 dBm is not rated. The harvester's upper power is the highest that the storage rows step to, with 100 nF on VSTORE (R29). The antenna bench shows what the board's banks ask of the antenna (see below).

## Electrical characteristics

Each figure names its corner, its source and its run. The corners are tt, 1.20 V, 27 C (typ), ss, 1.08 V, 0 C with wcs passives (slow), and ff, 1.32 V, 70 C with bcs passives (fast). "Extracted" is the extracted core with the fingers of each device merged, "schematic" the schematic with estimated wire loads, and "model" the behavioural model in model/.

| parameter | condition | typ | slow | fast | limit | source | run |
|---|---|---|---|---|---|---|---|
| WAKE set after A steps on | -30 dBm, VSTORE precharged, -10 dBm on RFH | 2.19 us | 2.91 us | 1.85 us | 4 us or less | extracted | R29 |
| WAKE clear after the swap to B | as above | 1.67 us | 2.43 us | 1.04 us | 4 us or less | extracted | R29 |
| decision offset sigma | 50 samples at typ | 1.36 mV | | | 2.5 mV or less | extracted | R9 |
| decision offset sigma | 300 samples at typ | 1.25 mV | | | 2.5 mV or less | extracted | R2 |
| hysteresis at the detector outputs | on the trip bench's ramp | 6.40 mV | 5.85 mV | 5.56 mV | 4 to 10 mV | extracted | R9 |
| falling trip above zero signal | on the trip bench's ramp | 5.02 mV | 4.44 mV | 7.29 mV | 0 mV or more | extracted | R9 |
| falling trip, lowest of 300 samples | | 1.84 mV | | | 0 mV or more | extracted | R2 |
| current with no RF | 1.2 V, 27 C, whole macro | 1.33 uA | | | 1.6 uA or less | extracted | R29 |
| rectifier output into 240 kohm | -10 dBm, shunt in place, 1.2 us run, not settled | 1.253 V | 1.435 V | 1.239 V | 1.2 V or more (open) | schematic | R29 |
| rectifier efficiency, best of 70 to 130 kohm | -10 dBm | 19.0% | 15.9% | 23.2% | 20% or more (stretch, unmet) | schematic | R9 |
| reference start-up after a 10 us ramp | | 23.5 us | 27.1 us | 17.8 us | 50 us or less | schematic | R9 |
| shunt full-current voltage | the 0 dBm surplus | 1.245 V | 1.254 V | 1.254 V | 1.32 V or less | schematic | R29 |
| shunt full-current voltage, 50 samples | | 1.238 to 1.272 V | 1.233 to 1.299 V | 1.236 to 1.267 V | 1.32 V or less | schematic | R29 |
| shunt current 50 nA over its 1.0 V value | | 1.181 V | 1.203 V | 1.062 V | 1.22 V or more (unmet) | schematic | R29 |
| shunt loop phase margin | with the board capacitor | not measured | 75 deg, break check fails | 88 deg | 45 deg or more (open) | schematic | R29 |
| storage voltage harvesting | -10 dBm, 1 nF | no operating point | no operating point | 1.239 V | 1.32 V or less (open) | extracted | R29 |
| storage voltage harvesting | 0 dBm, 1 nF | 1.282 V | 1.294 V | 1.282 V | 1.32 V or less | extracted | R8 |
| storage peak, charges and steps between -10 and 0 dBm | 100 nF | 1.272 V | 1.262 V | 1.275 V | 1.32 V or less | extracted | R29 |
| the same, highest of 50 samples | 100 nF | 1.280 V | 1.304 V | 1.294 V | 1.32 V or less | extracted | R29 |
| storage floor after first reaching 1.2 V | 100 nF | 1.200 V | 1.200 V | 1.200 V | 1.08 V or more | extracted | R29 |
| storage ripple over a settled millisecond | 100 nF | 3.0 mV | 3.0 mV | 1.2 mV | 10 mV or less | extracted | R29 |
| storage voltage, on-chip capacitance only | -10 dBm, read over 2 to 3 ms, after the overshoot at slow | 1.246 V | 1.248 V | 1.119 V, still rising | 1.08 to 1.32 V | extracted | R29 |
| storage voltage after a charge from 0 V | -10 dBm, 1 uF, last 5 ms | 1.245 V | 1.237 V | 1.239 V | 1.08 to 1.32 V | extracted | R29 |
| lowest storage voltage after a release from 1.32 V | held 10 ms, then 100 nF at -10 dBm | 1.188 V | 1.219 V | 1.167 V | 1.08 V or more | extracted | R29 |
| the same, lowest of 20 samples | | 1.134 V | | 1.142 V | 1.08 V or more | extracted | R29 |
| detector output difference | -30 dBm on A, B silent | 29.0 mV | 31.8 mV | 21.7 mV | | extracted | R33 |
| the same, from the model | | 30.1 mV | 33.1 mV | 22.4 mV | | model | R33 |
| model against transistors | | 3.8% | 4.3% | 3.5% | 20% or less | model | R33 |
| wake threshold, one branch | | -35.0 dBm | -35.9 dBm | -32.9 dBm | | model | R33 |
| wake at -35 dBm | | no wake | no wake | no wake | 4 us or less (stretch, unmet) | extracted | R9 |
| input-referred noise, an estimate from .noise | | -54.2 dBm | | | | extracted | R11, R34 |

The hysteresis and falling-trip figures are read on the trip bench's ramps, the first of 12 ms. The comparator regenerates slowly near its trips, so the ramp reads above the static trips, most at slow.

The model reads 3.5 to 4.3% above the transistors at -30 dBm (R33). At typ it stays within 0.5% of them from -45 to -35 dBm and reads 9.5% above them at -25 dBm. The transistors give 11.37 mV at -35 dBm and 29.0 mV at -30 dBm (R35), which puts their one-branch threshold near -35.0 dBm, with the model's. The threshold is the static rising trip and has no time limit, and at -35 dBm the wake benches gave no wake within their window at any corner (R9).

The detector figures come from the trapezoidal rule at a largest step of 10 ps, as the antenna benches run, and agree with Gear at 5 ps within 0.8% at typ and fast (R32). Gear at 20 ps, which the wake benches use, damps the branch match that the macro's pin wiring brings near the carrier at fast: it read the fast gate swing 12% low and the output difference 14% low (18.56 against 21.62 mV, R32). The model's gate swing comes from a staircase of branch powers on the detector bench's own solver: 4.0, 4.0 and 3.7 times the source's open-circuit voltage at -30 dBm at typ, slow and fast, and 3.6, 3.7 and 3.3 times at -20 dBm, where the small-signal run gives 3.9, 3.8 and 3.8 times (R33).

### Sensitivity against branch imbalance

The stronger branch's power at which WAKE sets, when the weaker branch carries the same identifier a given number of dB lower (model, R33). The weaker branch's output subtracts from the stronger one's, so a small imbalance asks for much more power.

| imbalance (dB) | typ | slow | fast |
|---|---|---|---|
| 1 | -21.1 dBm | -22.7 dBm | -17.5 dBm |
| 2 | -28.4 dBm | -30.0 dBm | -25.8 dBm |
| 3 | -30.8 dBm | -32.1 dBm | -28.3 dBm |
| 4 | -32.1 dBm | -33.2 dBm | -29.7 dBm |
| 6 | -33.4 dBm | -34.4 dBm | -31.1 dBm |
| 8 | -34.0 dBm | -35.0 dBm | -31.8 dBm |
| 10 | -34.4 dBm | -35.3 dBm | -32.2 dBm |
| one branch only | -35.0 dBm | -35.9 dBm | -32.9 dBm |

The model is read up to -15 dBm, the top of its gate-swing staircase. It reads 9.5% high at -25 dBm at typ (R35), so the rows at 1 and 2 dB are the least sure. Branch power above -30 dBm is not rated (Operating conditions).

### Wake-threshold error

The split of the one-branch wake threshold at typ, -35.0 dBm, among its sources (model, with the sigmas from 50 samples of the detector offset and trip benches and the output noise of the noise bench, R34). Each random source moves the rising trip by its own sigma, and hysteresis by half its width, from the centre of the two trips.

| source | at the detector outputs | threshold shift |
|---|---|---|
| hysteresis, half of 6.41 mV | 3.20 mV | 1.56 dB |
| detector mismatch, one sigma | 0.93 mV | 0.38 dB |
| subtractor and comparator offset, one sigma | 0.99 mV | 0.40 dB |
| noise, one sigma (an estimate from .noise) | 0.11 mV | 0.05 dB |
| the random sources together, one sigma | 1.37 mV | 0.54 dB |

The trip bench refers its trips to the output difference with no test current, so its offset (1.36 mV) holds the detector pair's own offset. The decision part is that offset less the detector's 0.93 mV in quadrature. Gain mismatch between the detectors is not in the split.

### Through the antenna

The antenna bench feeds one 50 ohm source through the divider into two banks centred inside the band, bank A at 2481 MHz and bank B at 2406 MHz, each a 2 nH tank of Q 20 coupled in by 0.15 pF and out by 0.25 pF, and then into the branch L-matches. The identifier is three tones 32.5, 37 and 41.5 MHz above the band centre (2441.75 MHz), and its mirror image the same tones below it. Q-20 tanks so close together split the identifier by only about 4 dB at about 10 dB of loss, so the bench drives the antenna at -12 dBm, 18 dB above the branch rows.

| figure (typ) | value | source | run |
|---|---|---|---|
| WAKE set after the identifier steps on | 2.17 us | extracted | R14, and R25 in the split run |
| WAKE clear after the swap to the mirror image | 2.61 us | extracted | R14 |
| the same in the split clear run, started from the identifier's outputs | 2.60 us | extracted | R25 |
| RF at RFA over RFB, identifier on | 4.05 dB | extracted | R14 |
| detector output difference, end of each window | +23.6 mV, then -7.3 mV | extracted | R14 |
| imbalance, small-signal, identifier and mirror image | 3.83 and 2.49 dB | extracted | R14 |
| bank loss between 50 ohm ports at its carriers | 9.5 dB (A), 10.1 dB (B) | schematic | R14 |
| branch power of equal gate swing, identifier on | -25.9 dBm (A), -29.7 dBm (B) | extracted | R14 |

At 4.05 dB of imbalance the model sets WAKE with the stronger branch at -32.1 dBm (typ, R33), so the antenna bench runs about 6 dB above the model's sensitivity. The small-signal imbalance at slow is 3.63 and 2.87 dB, and at fast 4.11 and 1.44 dB (R14), but the antenna transient was run at typ alone, as its rows ask.

## Typical curves

All at typ, from `make plots` (R12, and R35 for the detector and sensitivity curves), except where a curve names its corners.

![WAKE and the detector outputs through the wake bench](plots/wake.png)

![Detector output difference against branch power, transistors and model](plots/detector.png)

![Trip curve with its hysteresis](plots/trip.png)

![Rectifier output against load and harvester power](plots/rectifier.png)

The rectifier curves are dickson4 alone into each load, with no shunt, so above 1.5 V they show what the shunt must sink rather than a voltage the macro may reach.

![Storage node through a power step, typ and fast](plots/storage.png)

![Sensitivity against branch imbalance, model at three corners](plots/sensitivity.png)

## Drawn core

envdet_pair and subtractor are drawn in Magic as common-centroid arrays with dummies at both ends, and pass DRC and LVS in their own configurations (R9).

| cell | schematic | layout |
|---|---|---|
| envdet_pair | ![envdet_pair schematic](plots/envdet_pair_schematic.png) | ![envdet_pair layout](plots/envdet_pair_layout.png) |
| subtractor | ![subtractor schematic](plots/subtractor_schematic.png) | ![subtractor layout](plots/subtractor_layout.png) |

The detector pair, the PMOS loads and the replica form one array, and the subtractor pair and its self-cascode loads another. The routes between the blocks are not drawn, and the benches carry estimated wire loads of 8 to 20 fF for them.

## Integration notes

- WAKE is a CMOS output in the VSTORE domain, rated for one sg13g2_buf_1 input and 50 fF. The benches run that buffer from its own supply at the corner's voltage, so its current is not the macro's.
- The board needs, per branch, a bank and an L-match of a shunt 65 fF and a series 21 nH (Q of 20 or better), and for the harvester a series 22 nH. With the macro's 20 fF of pin wiring on RFA and RFB behind it, the branch match gives 3.8 to 3.9 times the source's open-circuit voltage at the detector gate in a small-signal run at every corner, and 3.7 to 4.0 times at -30 dBm, where the gate's capacitance has grown over the cycle (R33).
- VSTORE needs 100 nF or more of ceramic capacitance on the board, close to the macro. The storage rows are run with 100 nF, and a charge onto 1 uF from 0 V settles inside the range at every corner (R29). With only its 10 pF on chip, as a bonded part has before the capacitor is fitted, a charge overshoots 1.32 V at slow before the shunt settles the node, and at fast it is still rising 2 to 3 ms into the charge (R29).
- The storage node must be precharged, or filled by the harvester, to 1.08 V or more before WAKE is valid. A precharge may be held anywhere up to 1.32 V: after 10 ms at 1.32 V the released node dips to 1.167 V at worst and settles inside the range (R29). The reference starts within 50 us of a 10 us ramp.
- The shunt holds VSTORE under 1.32 V through charges from 0 V at -10, -6 and 0 dBm and through steps between -10 and 0 dBm, and the step back leaves it at 1.2 V or more (R29). Its own current rises with VSTORE below the trip, and the whole macro draws 1.33 uA at 1.2 V at typ (R29).

## Runs

| run | what was run | commit |
|---|---|---|
| R2 | `make offset-300` | f8f0cf9 |
| R8 | `make harvest-0dbm` | 2864b24 |
| R9 | `bash .ci/run` in a clean clone, empty HOME | dd92835 |
| R10 | `make sensitivity`, without the RF pin wiring, replaced by R33 | e27eaac |
| R11 | `make threshold-split`, which also ran the noise bench, its split replaced by R34 | e27eaac |
| R12 | the steps of `make plots`, the storage step's non-zero exit (open storage rows) passed over by hand | e27eaac |
| R13 | `make absmax`, whose fast run at -5 dBm was first run on its own | 5999c49 with the stress benches as committed |
| R15 | `bash .ci/run` in a clean clone, empty HOME, which reproduced every R9, R10 and R14 figure of its time | 94e0891 |
| R14 | `signoff sim signoff/wurx.toml antenna antenna_banks` at typ, and antenna_banks at slow and fast, on the antenna bench as committed | 5999c49 with the antenna bench of 94e0891 |
| R29 | the wake bench, storage_hold, storage and shunt_dc at every corner and over samples, shunt_loop, idle, shunt_5v, rect and harvest, on the wind-up clamp | cc95c56 |
| R25 | the antenna bench's set, clear and forced-start runs at typ, on the earlier shunt | f89da0d and 6a6923d |
| R32 | the model bench at every corner with the RF pin wiring under Gear at 20 ps, and solver probes on copies of its decks | aa2b1a8 |
| R33 | the two steps of `make sensitivity` | ae9bae2 |
| R34 | the steps of `make threshold-split`, one at a time, the split on R33's typical model | ae9bae2 |
| R35 | the detector step of `make plots`, and the detector and sensitivity curves on R33's models | 66d2abb, whose detector deck ae9bae2 keeps |
