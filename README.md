# WURX: battery-free 2.45 GHz wake-up receiver for IHP SG13G2

WURX is an analog macro for a 2.45 GHz IoT radio SoC. It decides whether a multicarrier identifier arrives on branch A rather than branch B, and asserts WAKE while it does. It needs no battery: an on-chip Dickson rectifier fills a storage node from a harvester port, and that node supplies the active part. Each branch has a subthreshold NMOS square-law detector, a PMOS-input subtractor takes their difference, and a current-mode Schmitt trigger turns the difference into WAKE. A beta-multiplier reference on rhigh biases the active part, and a shunt regulator keeps the storage node inside the supply range while the harvester has power to spare. Every device is a device of the kit, and the board parts (L-matches, banks, divider, storage capacitor) are bench models.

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

Every figure below is from the schematic (transistor level, with estimated wire loads); nothing is from an extracted layout or from the model yet. The runs are named at the foot of the table. A row marked open is on the pending list.

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| 1. WAKE set after A steps on (-30 dBm) | 4 us or less | 1.76 us | 2.29 us | 2.58 us | R1 |
| 1. WAKE clear after the swap to B | 4 us or less | 1.38 us | 1.98 us | 0.93 us | R1 |
| 2. decision offset sigma, 50 samples | 2.5 mV or less | 1.17 mV | | | R2 |
| 3. hysteresis | 4 to 10 mV | 7.15 mV | 6.41 mV | 6.60 mV | R1 |
| 4. current with no RF at 1.2 V | 1.6 uA or less | 1.28 uA | | | R1 |
| 5. rectifier into 240 kohm at -10 dBm | 1.2 V or more | 1.253 V | 1.242 V | 1.297 V | R4 (open in signoff run) |
| 6. reference start-up after a 10 us ramp | 50 us or less | 10.3 us | 14.1 us | 10.0 us | R1 |
| reference loop gain, peak | 0.7 or less | 0.332 | 0.328 | 0.314 | R1 |
| shunt loop phase margin | 45 degrees or more | 61.5 | 68.9 | 50.1 | R3 (open in signoff run) |
| 7. model against transistors | 20% or less | open, no model yet | | | |
| stretch: wake at -35 dBm | 4 us or less | WAKE never rises | | | R1 |
| stretch: rectifier efficiency at -10 dBm | 20% or more | 19.0% | | | R5 |
| falling trip, WAKE low with no identifier | 0 mV or more | 4.69 mV | 4.21 mV | 6.78 mV | R1 |
| falling trip, 50 samples, lowest | 0 mV or more | 1.73 mV | | | R2 |
| common antenna tone, time WAKE leaves its low band | 0 us | 0 us | | | R1 |
| storage voltage harvesting at -10 dBm | 1.32 V or less | 1.256 V | 1.263 V | 1.281 V | R6 |
| largest device voltage at -10 dBm | 1.5 V or less | 1.738 V, open | 1.801 V | 1.709 V | R6 |
| input-referred noise (an estimate from .noise) | binds nothing | -54.7 dBm | | | R7 |
| shunt turn-on voltage | 1.22 V or more | 1.250 V | 1.263 V | 1.237 V | R3 |
| shunt full-current voltage | 1.32 V or less | 1.265 V | 1.275 V | 1.292 V | R3 |
| shunt turn-on, 50 samples, lowest | 1.22 V or more | 1.219 V, open | | | R1 |
| shunt full-current, 50 samples, highest | 1.32 V or less | 1.336 V, open | | | R1 |

- R1: `bash .ci/run` (`make test`) in a clean clone of commit ddf7fab, 2026-12-22. It ended SIGNOFF FAIL, because rows of the harvester side were refused (see signoff/pending) and two trip samples stopped on a time step.
- R2: `signoff sim signoff/wurx.toml trip --corner typ` on commit cc13ce4, with the trip bench's quiet ports given their pad capacitance.
- R3: `signoff sim signoff/wurx.toml shunt_loop --corner C` and `signoff sim signoff/wurx.toml shunt_dc --corner typ,slow,fast --samples 0`, one corner at a time for the loop, on commit cc13ce4.
- R4: `signoff sim signoff/wurx.toml rect --corner C`, one corner at a time (`make standins`), on commit cc13ce4.
- R5: `signoff sim signoff/wurx.toml rect_eff --corner typ`, 2026-12-22, before commit ddf7fab.
- R6: `bash .ci/run` in a clean clone of commit 8537459, 2026-12-22. It ended SIGNOFF OPEN after 44 minutes, with every failing item on the pending list, and gave the same wake and trip figures as R1.
- R7: `make noise` (`signoff sim signoff/wurx.toml noise --corner typ`) on commit 9211bf0. The detector output difference is 3.5 mV at -40 dBm on one branch, and the output noise from 10 Hz to 100 MHz is 118 uV rms; the estimate is the branch power whose square-law output equals that noise.

The trip bench prints gm/Id of every pair at its operating point. At typical: detector 27.4, detector load 26.5, subtractor pair 30.9, subtractor load 28.3, comparator input 28.6 and comparator ratio device 31.3 per volt (R1).

## Where the design stands

- Every block is transistors of the kit, on its schematic. The drawn core (envdet_pair and subtractor), the behavioural model, the planted faults that need them and the datasheet are not built yet.
- The wake decision meets row 1 at every corner with 1.4 to 2.2 us in hand. The -35 dBm stretch case does not wake, because the detector output difference at -35 dBm stays under the comparator's rising trip, which is centred at +8 mV so that WAKE stays low with no identifier.
- The comparator draws about 400 nA against 350 nA in its budget, which its settling time needs. The whole macro draws 1.28 uA at 1.2 V.
- On the harvester side the stage-4 rectifier diode sees 1.71 to 1.80 V at -10 dBm, over the 1.5 V rating, and the shunt's trip spreads past its 1.22 to 1.32 V window in two of 50 mismatch samples. Both are open.
- Each RF bench is a transient at 2.45 GHz and takes 20 to 40 minutes of ngspice, so CI takes about 45 minutes on eight cores.

## Use

`make` netlists the leaf cells and runs the typical wake bench through `signoff sim`, then prints its table. `make test` is the check that CI runs: it netlists, runs the tests of the project's own measurement code, runs `signoff run` on every configuration in signoff/, and prints signoff/pending.

The project needs these tools on the machine: xschem, ngspice, tclsh, make, and the sign-off command `signoff`, which judges every row against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on the pending list in signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one cell a file, and the xschemrc |
| spice/ | wurx.spice and wurx_active.spice, the levels above the leaves, with estimated wire loads |
| benches/ | ngspice decks, one bench a file, board.spice with the board models, and the measurement scripts |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | tests of the measurement scripts, their inputs in cases/, planted faults in faults/ |
| doc/ | design review record and design failures |
