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

RESULTS_TABLE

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
