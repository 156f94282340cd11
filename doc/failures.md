# Design failures

Each entry is a failure met while designing, with its cause and the fix that is in the design now.

## Board match tuned at typical lost half its swing at the corners
The first branch L-match (series C, shunt L) was tuned for the largest gate swing at typical. At slow the detector gate swing fell from 66 mV to about 36 mV. The detector input capacitance moves by -10% at slow and +14% at fast (the gate capacitance of a weak-inversion device follows its inversion level), and the loaded Q of the match is near 10. The match is now a shunt C and series L tuned for the largest swing at the worst of the three corners, which gives 64 to 87 mV at the gate over the corners.

## An RF node joined only by capacitors broke the operating point
With the bank as a series resonator feeding the series capacitor of the match, the node between them had no DC path. ngspice reported a singular matrix, its gmin and source stepping failed, and it went on with a transient operating point. The detector outputs then drifted by 80 mV over the first 3 us at slow. The bank is now a shunt tank on a short trace, so every board node has a DC path, and the operating point converges at every corner.

## Coarse time steps damped the input tank
Gear integration with a 40 ps maximum step and reltol of 1e-3 gave a gate swing of 44 mV where 20 ps steps gave 65 mV, because Gear's numerical damping lowers the Q of the tank. The RF benches now run with a largest step of 20 ps or less and reltol of 1e-4. The antenna decks and the detector bench integrate with the trapezoidal rule at 10 ps, for the reasons in the entries on the bank tanks and on the pin wiring below.

## Mirrors in subthreshold gained with their drain voltage
Single-device NMOS mirrors in the subtractor and comparator gained 40 to 52% in current between 0.16 and 1.16 V of drain voltage, even at L of 8 to 16 um. The comparator's mirror gain then moved with the latch state and the hysteresis shrank. Self-cascode loads and mirrors cut the change over the latch swing to about 1%.

## The comparator latch was too slow
The first latch took 3.3 us to set at typical, because about 0.45 pF on each latch node (the 60 um2 ratio devices and their junctions) swings 0.2 V on about 60 nA of excess current. An input mirror gain of 7/5, a minimum-size first inverter and a skewed output stage brought it to 2.1 us, at the cost of 400 nA in the comparator against its budget of 350 nA.

## Hysteresis fell short of 2 n Vt ln a
A ratio of 10/9 gave 5.3 mV where 6.8 mV was expected, from the leftover drain-voltage dependence of the mirrors. The ratio is now 17/15, which gives 7.2 mV at typical.

## The subtractor tail had no headroom at slow
With a pair of W/L 100 (100u/1u) the tail kept only 64 mV (2.7 Vt) at ss, 1.08 V and 0 C. A pair of 200u/0.5u (W/L 400) with its bulk on the tail gives 94 mV there.

## Short latch devices lost their hysteresis
Latch devices of L 0.5 um or 0.35 um lost hysteresis to drain-induced barrier lowering (3.8 to 3.9 mV) and were slower, so the latch keeps L of 2 um.

## A fast trip ramp widened the hysteresis
The decision delay moved each trip by about 0.5 mV at a ramp of 0.1 mV/us. The trip bench now ramps the detector output difference at 3 to 5 uV/us.

## The reference moved with its supply
The plain beta multiplier moved 3.6% from 1.08 to 1.32 V, and lengthening every device to 20 um only brought it to 2.9%, because the Vsd of the PMOS mirror and the Vds of the degenerated NMOS follow VDD. Self-biased stacked-diode cascodes on both mirrors bring it to 0.2 to 0.7%.

## The reference did not start at slow
The first start-up branch left the core at 16 pA at slow, because its sense node rose with VDD through the capacitance of the injecting and the sensing devices. A 74 fF capacitor from the sense node to VSS holds it low while VDD ramps.

## The reference settled slowly
The first sizes settled in 40 us at slow, because the large mirrors put several pF on both gate lines. Smaller devices (the degenerated NMOS at 128 um2, the PMOS at 16 um2) settle in 10 to 14 us.

## Cascode headroom in the reference at slow
At ss, 1.08 V and 0 C the NMOS cascode of the degenerated branch had only 70 mV across it, because body effect in the PMOS cascodes lowered their gate line. The PMOS cascodes now have their bulks on their own sources, and the NMOS cascode is twice as wide.

## The wake bench ran out of time
The first wake bench (3 us lead-in and two 6 us windows, default charge tolerance) did not finish in 60 minutes of ngspice. Steps of about 5 ps, set by the truncation error of nodes that carry no RF, and 36 unit HBTs in vlimit's reference made it slow. The RF benches now raise the charge tolerance and trtol, the scored windows are 4.2 us after a 1 us lead-in, and the 32-emitter side of vlimit's reference is four instances of eight emitters. A run of 0.1 us then takes about 20 s. The kit draws the HBT area mismatch once an instance whatever its emitter count, so that side now averages four draws instead of 32.

## A PMOS-diode rectifier gave no current
A Dickson of diode-connected LV PMOS gave no current into 1.27 V even with 0.6 V peak at its input, because their |Vth| is about 0.4 V. The rectifier uses NMOS diodes of L 0.5 um with their bulk on VSS. L of 0.13 um conducts less in this kit.

## The harvester match was tuned without the wire load
Short runs without the 20 fF of RFH wiring gave 16 uA through a 26 nH match, and settled runs with it gave 12 uA. The match was retuned to 22 nH for the rectifier with its wiring (3.5 kohm in parallel with 180 fF).

## The shunt amplifier had a gain of 2.6
The LV devices show an Early voltage of only 2 to 3 V even at L of 10 um. Self-cascode mirrors with the long narrow device on the source side raise the output resistance from 0.24 to 2.2 Gohm.

## The shunt's trip moved 55 mV with MOS process
A 2:1 mirror made from widths of 1 um and 2 um tracked badly over process. It is now made from identical instances.

## The shunt leaked near its trip at 70 C
A wide shunt (W/L 10 to 40) leaked 100 to 300 nA at 70 C, because its gate floor rises as VDD nears the trip. Two stacked 1.2u/0.3u devices leak least, since the off current follows W and not W/L here.

## The shunt loop had 33 degrees with the board capacitor
With 10 pF of compensation the margin with 100 nF was 33 degrees. 34 pF from VDD to the shunt gate gives 50 to 69 degrees over the corners.

## HBT self-heating broke the operating point at 70 C
The HBT self-heating network gave NaN temperatures at ff and 70 C with nA currents. The HBTs run with self-heating off, which is negligible at their currents.

## The shunt had a second operating point above 3 V
Above about 3 V the shunt collapsed (between 2.9 and 3.4 V over the corners), and one rect run settled at 4.3 V. The cause was drain leakage in the mirror that copies I2: M8's gate sits near VDD while n1 stays near 0.2 V, so at 3.4 V the current into n1 was five times I2, three copies of it outweighed I1, and the gate was pulled down. An overvoltage clamp now pulls the shunt gate up once VSTORE passes 2.6 V (fast) to 3.5 V (slow). Six long PMOS diodes and an 8 Mohm rhigh form its sense, and the stack draws under 3 nA at 1.32 V. With the clamp the shunt sank at least 192 uA from 1.32 to 5 V at every corner, in both sweep directions, and a start from 5 V at 0 dBm came back to 1.27 to 1.29 V. The rect bench's probe then kept a diode from 1.2 V as an aid to the operating point, and a downward DC sweep of the probe has since replaced it.

## The detectors ran at 4.2 times the replica current
The replica was a diode-connected NMOS at about 0.16 V drain to source, while the detectors sit at about 0.88 V under their PMOS loads. With an Early voltage of 2 to 3 V the detectors drew 212 nA each at typical against 150 nA planned. A follower that lifted the replica's drain reached only 0.32 V and did not track the supply. The replica is now a whole detector finger with a third of a load above it, so its drain sits at the detectors' output level at every supply, and a PMOS copy of its current is returned against the reference at IBIAS through an NMOS mirror. The loop has about 96 degrees of phase margin, and the detectors carry 150 nA at typical (3.0 to 3.1 times the replica at every corner).

## The start-up branch slept through a slow supply ramp
On a 10 ms ramp the sense node of the start-up branch followed VDD, because the only pull-down was the leakage of a gate-grounded NMOS, so the injector never conducted and the core started from leakage alone. The sense node now has a 100 Mohm rhigh pull-down and a 1:1 copy of the core current as its pull-up, so it stays low, and the injector armed, until the core reaches about a quarter of its current. The resistor's own capacitance holds sense low for longer on the 10 us ramp, which moved that settling time from 10 to 14 us to 18 to 27 us.

## The branch match was tuned on the schematic's input capacitance
With the drawn core in place, WAKE no longer rose at the fast corner, and the set time at typical grew from 1.8 to 2.7 us. The L-match had been tuned on the schematic, whose devices carry the kit's own estimate of their wiring, and the extracted detector input resonated at a lower inductance. At fast the gate swing fell to 2.96 times the source voltage, and the detector output difference at -30 dBm (11.6 mV) stayed under the rising trip (12.8 mV). The match was retuned on the extracted core for the largest swing at the worst corner, 21 nH in place of 23.8 nH, which gives 3.7 to 3.9 times at every corner.

## Every finger of the drawn core was a device of its own
Magic extracts each finger as a separate MOS, so the subtractor went from 8 devices to 73 and the whole-macro RF benches took about half as long again. The extracted netlists are now merged finger by finger (layout/merge_fingers.tcl) before the whole-macro benches take them. At typical the merged and the unmerged netlists gave the same set and clear times within 0.03 us.

## One hysteresis sample in 50 left its window
With a = 17/15 the hysteresis sat at 7.2 mV at typical, above the centre of the 4.4 to 8.7 mV window that a 50-sample run must hold, and one draw put a sample at 8.80 mV. The ratio is now 19/17, which centres it at 6.4 mV. Over 50 samples on the drawn core it spans 4.67 to 7.60 mV, with a sigma of 0.59 mV.

## Trip samples stopped on a time step
With the drawn subtractor, one or two of 50 trip samples stopped with 'timestep too small', first at the RF port and, once the ports were tied to VSS, at the reference's gate line as the latch switched. A shorter maximum step and more iterations a point only moved the failure to another sample. The trip bench now integrates with the trapezoidal rule, and every sample finishes.

## A clamp pull-up biased from the reference locked the shunt on
The first overvoltage clamp took its pull-up bias from the reference, which carries nothing before the reference runs, so the shunt gate rose during a cold start and a charge stalled at 0.45 to 0.52 V. The pull-up M29 now has its gate on VSS, and the stacked M42 and M44 keep its leakage low at 70 C.

## The shunt's trip spread with four HBT instances a side
With four instances on each side of the reference, the HBT area mismatch alone gave a trip sigma of 14.3 mV. With eight instances a side the whole trip sigma was 14.8 mV (on) and 15.1 mV (full). The rest of the spread was split among the n1 diode (7.2 mV), the three output copies (4.7 mV) and the PMOS mirrors (2.5 to 3.2 mV each). Tripling the n1 mirror gained only 0.3 mV and moved the fast turn-on down to 1.215 V, so it was dropped.

An error in the emitter-area ratio reaches SENSE with a gain of about 0.55 V over ln(N k), for an area ratio N and an output copy ratio k, and an error in the mirror ratio with about 0.55 V times k/(1 + k) + 1/ln(N k). The 1:3 copy therefore paid gain on every mirror error. The copy is now 1:1 with the n1 diode made of three pairs, the large side has 32 instances of Nx=10 (ln 40 in place of ln 24), and the sigma is 10.1 mV (on) and 10.2 mV (full).

## Three n1 diodes raised the hot trip
With I2 split across three diode pairs at 4 nA each, n1 sat at 0.066 V at ff, 70 C and wcs passives, about 2.2 thermal voltages. The diode then carried several percent less than the saturated copies at g, and full_v rose to 1.347 V at that crossing. The same loss of the diode's drain voltage caused most of the earlier 1.338 V there. The long NMOS mirror devices are now 2u/160u, which lifts n1 to 0.105 V, and R4 and the divider were retuned, so full_v is 1.303 V at that crossing.

## A 1 um wide n1 mirror lost the 5 V operating point
With the long mirror devices at 1u/80u, gmin and source stepping failed in 3 of 50 mismatch samples, one of them with 'timestep too small' at 2.11 V in the sweep down from 5 V. The same W/L at 2u/160u converges in that sample and gives the same trips within 2 mV.

## The shunt has no large-signal path
The shunt gate is slewed by about 15 nA on the 34 pF that sets the loop's phase margin, so the step from -10 to 0 dBm after a charge peaks at 1.555 V at fast and the step from 0 back to -10 dBm pulls VSTORE to 1.035 V. At typical and slow the coupling of that capacitor from VDD raises the gate during a fast charge faster than the amplifier can pull it down, so the charges at -6 and 0 dBm stall at 1.01 to 1.18 V. Three attempts were made and none is in the design:
- Comparators with skewed ratios on the Brokaw core, driving a source and a sink on the gate, peaked at 1.36 to 1.40 V, because the 51 mm rhigh divider lags VSTORE by about 60 mV (a pole near 1.8 kHz).
- The same with the divider and the core resistors four times shorter and a limit on the source path peaked at 1.313 to 1.357 V with floors of 1.076 to 1.116 V, 47 to 65 degrees of phase margin and about 60 nA more idle current.
- That design ran between 0.8 and 1.96 V with only the on-chip 11 pF on the storage node, as in the rect bench, because the comparator nodes swing on nA and lag by 50 to 90 us. It was reverted.

## DC sweeps and operating points jumped branches
Upward DC sweeps of 1 mV and whole-deck operating points landed on states with the comparator starved. The shunt_dc bench sweeps downwards first and then up, each from a solved point, and the loop and harvest benches use rshunt and a nodeset.

At ff, 70 C and wcs passives the rect bench's probe settled on 0.66 V and the shunt_loop bench's operating point failed. The rect bench now finds its starting voltage by a downward DC sweep of the probe, as the harvest bench does. The same sweep in the shunt_loop bench, with the loop's nodes set from it or with the storage node held through 1 GH, still left the operating point on a starved state or without convergence at one corner or another, so that bench keeps its fixed guess. With the retuned shunt (trip near 1.30 V at that crossing) the guess holds there too.

## The loop margin was read from an unwrapped phase
A crossing read as +220 degrees, really -140, made the shunt_loop bench pick the wrong power level as the worse one. The phase is now wrapped into -360 to 0 degrees.

## Odd finger counts could not be common-centroid
The subtractor's loads had five fingers each, and two devices of an odd finger count cannot share a centroid. They now have four fingers of the same total W and L.

## Small Metal1 pads and notches in the drawn pair
At L of 0.5 um a poly contact pad from the kit's generator has 0.074 um2 of Metal1, under the 0.09 um2 minimum wherever no via lands on it, and the straps that tie dummy gates left 0.08 um notches. Every pad of the pair is drawn 0.21 um tall and the straps at the pad's full height.

## Unbalanced crossings in the subtractor
Full-width tracks let INB cross the OUTA bus while INA crossed neither output. Each side's tracks now stop inside the far ring, and both output buses run up past the gate tracks. A 0.44 fF imbalance remains (INB to OUTA 1.08 fF against INA to OUTB 0.64 fF), small beside the 25 fF of each output node.

## LVS of the detector pair
The OUTB riser ended 0.15 um below its track over the loads, so that track's via landed on nothing and OUTB split in two. Each riser now runs to the higher of its capacitor tab and its topmost track. Magic also writes rhigh without the nSD and EXTBlock layers, so LVS found no resistor, and the script now adds both layers over each resistor, grown by 0.18 um, to the GDS it writes.

## CI ran past its 30 minutes
After the shunt's reference was retuned, a clean-clone run took 46.2 minutes and 315.5 CPU minutes. The six whole-macro wake runs at 2.45 GHz took 194 of them, because every step evaluates the shunt's devices (about 40% of a step) and eight runs at a time stretch each run by about a third. Three attempts took 43 CPU minutes off: shorter rect and harvest runs from a swept probe, the probe taken out of those decks before the transient, and KLU in place of the default solver. The run after them took 38.7 minutes and 272.1 CPU minutes, so the cost stays open. The wake decks keep a reltol of 1e-4, because 1e-3 moved the typical set time by 3%.

## The antenna banks were sized without the RFA wiring
The first bank sizes came from small-signal runs on wurx_active, which lacks the 20 fF of RFA wiring that wurx adds. With it the L-match resonates lower, and its input at the mirror carriers changes from about 15 - j78 to 16 - j40 ohm. B's tank was pulled off its carriers, and the mirror image reached both detectors equally (0.07 dB apart). The banks are now sized on the whole macro.

## Gear at 20 ps moved the bank tanks by 65 MHz
The first antenna run used the wake bench's solver, Gear with a 20 ps step. WAKE never rose. The detector output difference was 11.8 mV at the end of the identifier window and 10.5 mV with the mirror image on, where the small-signal run had B 2.6 dB ahead of A on the mirror image. A 2 nH tank of Q 20 tuned to 2.44 GHz peaks near 2.375 GHz under Gear at 20 ps and near 2.42 GHz under the trapezoidal rule at 20 ps, so in that run the mirror carriers fell into A's passband. The antenna deck now integrates with the trapezoidal rule at 10 ps. On a 0.4 us slice this agrees with Gear at 5 ps within 0.5% on the branch RF and 0.01 mV on the output difference, and takes 1.27 times as long as Gear at 20 ps. The wake benches keep Gear at 20 ps. Their broad bank moves little under it, but behind the macro's pin wiring the L-match does at fast (the entry on the pin wiring).

## The detectors' drive pulled the first banks
The first banks coupled 0.4 pF from the tank into the L-match. In the converged transient the mirror image put B only 0.9 dB ahead of A, against 2.6 dB small-signal, because the detector input capacitance grows under drive and pulls both tanks down. In the small-signal model 10 fF more at RFA moved the tanks 15 MHz and left 1.7 dB, and 20 fF left 0.2 dB. The banks now couple 0.15 pF in and 0.25 pF out, which keeps 1.4 dB on the mirror image small-signal at the fast corner. The antenna is now driven at -12 dBm in place of -15 dBm, and the typical antenna run (`signoff sim signoff/wurx.toml antenna --corner typ`) ends the identifier window at 23.6 mV, twice the rising trip.

## The Bessel law overstated the detector at fast
The first model stepped the gate by n vt ln I0(a / n vt), with n from the detector's current slope at its bias. It gave 25.1 mV at typical against the transistors' 23.9 mV, but 28.0 mV at fast against 21.6 mV (30% high), because at the crest of a 74 mV swing the detectors leave weak inversion and n rises from 1.46 at the bias to 1.8 at 50 mV above it. The model now takes the mean of the detector's measured static current over the RF cycle, which is the Bessel law wherever the current is exponential. A gate sweep below 0 V lost convergence at slow, so the curve starts at 0 V and the model carries it below as an exponential. Sweeping the load after the gate sweep in the same run also failed at slow, and the load sweep now starts from a reset.

## The noise bench stopped with KLU
ngspice has no noise analysis with KLU, so once the project's options selected it the noise bench ended in an error at its .noise line. The deck now selects the sparse solver itself.

## A small-signal tune of the branch match lost swing at fast
On the merged extraction a sweep of the match in small-signal runs put the worst corner's peak at 24 nH and 0.13 pF, with 3.9 to 4.3 times the source voltage at the gates, against 2.9 to 3.7 with 21 nH. At -30 dBm the transistors then gave 29.5 and 34.0 mV at typical and slow, but 18.1 mV at fast, below the 21.6 mV of the 21 nH match, because the gate capacitance grows over a large swing and moves the tank away from a tune that sits above the small-signal peak. The slow set time went from 2.91 to 3.20 us, which was not traced further, and -35 dBm still did not wake at typical. This was the first attempt at the -35 dBm stretch rows, and the match stays at 21 nH.

## The rectifier's efficiency stayed under 20%
Three attempts were made at the stretch row and none is in the design. Into 70 to 130 kohm the rectifier gives 19.0, 15.9 and 23.2% at typical, slow and fast. At slow into 120 kohm its input is 4.6 kohm in parallel with 175 fF, an input Q of 12 against the inductor's 20, so the 22 nH harvester match delivers 58% of the available power and the diodes turn 27% of that into DC.
- The best load found over 100 to 250 kohm with a Norton fit gave 19.1, 15.9 and 23.3%, because the efficiency changes by under 1% between 100 and 130 kohm.
- Single runs at slow with the match retuned to 23.5 nH, and with diodes of L 0.3 um or W 14 um, gave 17.2 to 17.5%. Isolated NMOS diodes with the bulk on their own source raised the input capacitance to 195 to 280 fF and gave no gain at slow.
- The kit's Schottky diodes (schottky_nbl1) from the pumped to the held nodes, with the match retuned to 28 nH, gave 29.9, 26.9 and 34.0% and kept row 5 and the harvest rows. The specification asks for diode-connected sg13_lv MOS, the kit gives the diode no voltage rating, and its model was fitted at DC, so this rectifier is not taken.

## A planted fault stopped applying
The startup_open patch renamed the vcn label on MS1's drain. When the iref schematic was redrawn with wires, that label became a wire, so the clean-clone run could not apply the patch and the faults group ended in an error. The patch now stops MS1's drain wire 20 units short of the vcn line, which leaves the drain on a net of its own. All four fault patches were checked with a dry run against the tree after the redraw.

## The RF solver could not be made cheaper
A fourth attempt at the CI cost looked for a cheaper solver setting for the 2.45 GHz runs (R17). A typical wake run at Gear with a 20 ps step took 27.6 CPU minutes with other runs beside it: 629 thousand timepoints, 97 thousand of them rejected, 3.6 Newton iterations each, and 88% of the time in device evaluation.
- A larger largest step made the run longer, not shorter: 30.2 CPU minutes at 30 ps and 31.2 at 40 ps, because the truncation error then rejects more steps (206 thousand at 40 ps). A 17 ps step cut the rejections by half on a 1.6 us slice but took the same time.
- A reltol of 1e-3 cut the Newton iterations by only 6% and moved the detector output difference at -30 dBm from 23.9 to 26.2 mV; 3e-4 moved it to 24.6 mV at the same cost.
- The same detector run at smaller steps gave 22.29 mV (Gear, 5 ps), 23.30 mV (Gear, 10 ps), 22.74 mV (trapezoidal, 10 ps) and 23.20 mV (trapezoidal, 20 ps). Gear at 20 ps therefore reads the detector output difference about 6% above a converged step, which puts the wake rows' figures on the optimistic side by that much, and the model's error against a converged step at 5 to 7% in place of 11.7%. The trapezoidal rule at 20 ps would halve that error at the same cost, but it was not taken in this attempt, because every RF figure would move and the benches keep the solver that their recorded runs used.

The device evaluations per step are the cost, and the shunt's 40 HBT instances take a third of them: a 1.6 us slice of the typical wake bench took 237 s, and 163 s with each side of the shunt's reference as one instance with a multiplier (m=8 and m=32), in a copy of the netlist that is not committed (R17). That copy solves the same circuit in the same 386 thousand iterations, but only without mismatch: the kit draws HBT area mismatch once an instance, so the 40 instances are what keeps the shunt's trip sigma near 10 mV, and one instance a side would give each side the whole 10% of one draw. A clean-clone run on two cores after this attempt (R18) took 120.1 minutes and 233.5 CPU minutes, at the two-hour bound. The cost stays open until the shunt's reference is redesigned with fewer devices.

## The -35 dBm runs simulated a window that could not count
The clean-clone run on two cores (R18) ended 3 s past two hours. Its three wake35 runs took 64.9 of its 233.5 CPU minutes, and in each of them WAKE stayed under 0.1 mV through the set window, so the measure printed no figure, and the 4.2 us of the clear window after it were simulated for nothing. The wake35 deck now runs to the end of the set window first and stops there when WAKE never passed half its rail, since such a run cannot end the window within 10% of its high rail; any other run is made again over the whole 9.4 us. The settle measure reads its windows in order and stops at the first that ends in the wrong state, and a run that ends inside a window still fails. On R18's files it gives the same figures for every wake, antenna and common run, and the typical wake35 run took 14.5 CPU minutes with nothing beside it (`signoff sim signoff/wurx.toml wake35 --corner typ`), against 21.6 minutes for each whole wake35 run in R18 with two runs on two cores, with the stretch rows not measured as before. The clean-clone run after it (R19) took 43.7 minutes on eight cores and 215.8 CPU minutes, with its three wake35 runs at 37.3 of them against 71.0 for the three wake runs.

## A resumed storage run stopped on the HBTs
The first rewrite of the storage bench paused its run when VSTORE first reached 1.2 V, stepped the power with alter and resumed. The resumed run stopped at once with 'timestep too small' on the shunt's HBTs in 31 of 50 typical samples. The bench now times its steps from a latch inside the circuit (a flag set at the first 1.2 V and a 1 V/s timer behind it), which drives the power level, and a run is only stopped at its end.

## A comparison in a let line wrote a file
`let crossed = v(vstore) > 1.2` in an ngspice control block redirects the output into a file named 1.2 and leaves the vector true. Comparisons in let lines are written with gt and lt.

## An injection through 1 F broke the loop bench's KCL
The whole break of the storage node first fed vlimit's node from an ideal copy of VSTORE through 1 MH and injected through 1 F. Above 10 kHz the AC solution put 52 V on the storage node for 124 uA, so the board capacitor carried amperes that no element supplied, and the loop never crossed 0 dB with the on-chip capacitance alone. vlimit's node is now held by an ideal source that carries the injection, and only the copy of vlimit's current joins it to the storage node.

## A held shunt 0.9 mV off its operating point drew twice the current
The shunt passes about 25 uA per mV near its trip, so a loop operating point read from DC sweeps of 1 mV and then 10 uV steps held vlimit 0.9 mV too high, and it drew 32.6 uA in place of 14.5 uA at -10 dBm, which moved the phase margin by 7 degrees. An operating point of the closed loop itself, started from the sweep's b, e and g, agreed at typical and slow but did not converge at fast and 0 dBm. The shunt_loop bench now holds vlimit where the storage node comes within 10 mV of it (under 0.1 uA of shunt current), found by the secant method on held operating points started from the sweep's b, e and g, and it prints no margin when that fails.

## Long NMOS diodes at 1 nA gave no PTAT step
The first PTAT stack for the shunt's new reference used diode-connected LV NMOS at 1 nA. Their gate-source voltage was a few mV to 0.16 V, so they never saturated, and the difference of two such diodes was not proportional to temperature. The PTAT cells are PMOS with the bulk on the source.

## A wide PMOS had the larger gate voltage at 1 nA
In the first PTAT cells the wide device of each pair showed a larger threshold than the narrow one at 1 nA, so it needed the larger source-gate voltage and the cell's step had the wrong sign. The wide side of each cell is now twelve fingers of the follower's own width.

## The reference's stack ran out of headroom at slow
A Vbe plus a PTAT term of about 1.0 V, the sum for a flat trip, left under 0.1 V for the top source of the stack at ss and 0 C. A third divider resistor from the tap to VSS now scales the Vbe term, so the stack stays near 0.8 V.

## A large pair on the divider tap leaked at 70 C
A comparison device of 6400 um2 (a ratio of 64) on the divider tap leaked 0.5 to 1.8 nA through its gate and junctions at 70 C, against tap currents of a few nA. The top pair now has a ratio of 12.

## The new reference had an off state from 3.0 to 3.4 V at ss
With the output mirror at one unit, the unit sink on the comparison node gained on the mirror at high supply before the overvoltage clamp acted, and the shunt turned off. The mirror now gives two units against one, and the divider was retuned.

## A wide LV shunt leaked too much at its gate floor
A shunt gate held just under threshold by a replica needs a device whose current falls steeply below it. A 100u/0.5u pair of LV NMOS drew 54 uA at 1.0 V at typical with the gate at its floor, and a 20u/0.5u pair 129 nA at ff and 70 C with the gate at VSS. The shunt and its replica are sg13_hv_nmos, which leak pA at typical and 0.24 nA at ff and 70 C.

## A capacitor into the amplifier's output alone could not give both speed and stability
With the reference's 14 nA/V into the amplifier's output, the loop with the board capacitor needs about 15 pF there, which leaves the gate drive as slow as the old 34 pF gate. With 1.2 pF the loop had no phase margin and cycled between 1.12 and 1.43 V at 0 dBm. A phase-advance feed on the PMOS mirror gate adds proportional gain up to 15 to 30 kHz without putting charge on that node.

## The phase-advance feed pulled a mirror source below VSS
The phase-advance capacitor placed straight on the mirror gate held that gate at VSS while VSTORE rose at 1 V/us on the on-chip capacitance alone, and the mirror's source was driven to -3.1 V in the model. A 1.36 Mohm rhigh in series with the capacitor limits that to -0.48 V.

## A pull-down on the amplifier's output locked the shunt off
A long PMOS against a copy of the reference current, meant to hold the amplifier's output low while the reference is unbiased, passed more than that copy from 1.2 V up, and VSTORE rose to 2.43 V with the shunt off. It was removed.

## A phase-advance feed through the reference's mirror turned the phase past -360 degrees
The new reference delivers 1 to 2 nA into its output node, and its mirror nodes have poles near 300 Hz to 1 kHz. A phase-advance capacitor on the mirror gate, with the mirror raised four times, took the loop's phase past -360 degrees below 1 kHz. A separate phase-advance leg with a diamond buffer gave 59 to 95 degrees in the AC runs, but the storage run rang (31 mV of ripple at typical, a floor of 0.977 V at slow), because the phase-advance path and the front end's path cancelled near 1 kHz. Any phase-advance feed also puts 10 to 30 nA of DC on the output node, whose mismatch moves the trip by tens of mV. The gain now sits behind an integrating output node, where the integrator removes its offsets, and no phase-advance feed is used.

## A diode-stack gain stage latched the shunt on
Three or four LV diodes from the gate held it near VDD at pA to nA, and the shunt came on at 0.6 V during a charge and held VSTORE there. A thick-oxide follower into R7, mirrored 1:2 onto the gate against R8, replaced it.

## An output node that followed VDD fully turned the shunt on early
With only the capacitor from VDD on the integrating node, the node followed VSTORE up during a charge, and the shunt came on at 0.5 to 0.6 V before the bias was up (0.53 V at fast). A second capacitor to VSS halves the feed, and the follower's thick-oxide threshold keeps the gate off below the range.

## Short reference mirrors leaked into the output at fast
MN1 and MN2 at 20 um length leaked enough at fast for MP4 to charge the output node at low supply. They are back at 200 um.

## The start from 5 V left the storage node low
Falling from 5 V, the charge on the output node's capacitors coupled down and VSTORE stayed at 0.77 to 0.84 V. A ceiling on the node (M59 and M58 from the replica's gate line), the clamp's pull-up moved onto the shunt gate and a weak feed M60 from the clamp fixed it. Without M60 the slow corner hung at 2.6 to 2.8 V, and with M60 at 0.5u/40u it fell to 0.81 V, so M60 is 0.5u/100u. This is the most sensitive part of the cell. The wind-up clamp on e has since taken the ceiling's place.

## The gain stage's rest current rose with the storage voltage
The replica floor puts the follower near 50 nA at rest, and its current is exponential in the floor, which follows the bias line and so VSTORE. vlimit draws 78, 96 and 135 nA at 1.0, 1.1 and 1.2 V at typical, so its current passes its 1.0 V value by 50 nA at 1.19 V at typical and 1.07 V at fast, below the 1.22 V that the shunt_on row holds, although the shunt device itself passes well under 1 nA there. A smaller floor follower (0.5u/1u) gave 1.239, 1.240 and 1.153 V at typical, slow and fast, and 0.5u/4u gave 1.246, 1.233 and 1.183 V but lost the least current above 1.32 V at slow and the fast storage run did not start. A floor follower of 0.7u/1u with a narrower ceiling gave 1.239 V at typical and 1.144 V at fast, and raised the fast storage peak from 1.301 to 1.315 V. None was taken, and the row stays open.

## The storage node latched at 0.72 V at slow
At ss and 0 C the reference stack has no headroom below about 0.8 V. x4 then sits under the divider tap b, the error pair charges the integrating node e, and the gain stage turns the shunt on until it sinks the whole harvest, near 0.72 V. A charge onto 1 uF at -10 dBm crosses that region slowly enough for e to wind up there. A precharge held above the trip winds e up to its ceiling (1.23 V after 100 ms at 1.32 V, against 0.65 V in regulation), so its release falls through the same region. The storage bench charged only 100 nF, which passes 0.8 V in a few milliseconds, and started its other cases from probe operating points or from 5 V, so no bench met the state. On the previous vlimit the storage_hold bench gave a charge onto 1 uF that stayed at 0.723 V and a release floor of 0.712 V at slow, and release floors of 0.631 V at typ and 1.020 V at fast.

The fix bounds e rather than the pair. MB3, at 1/64 of MB1's W/L, senses the follower current against five units of the NMOS bias line, and MW2 and MW3 sink from e only the excess. The limit follows the bias line, so below about 1 V the shunt carries nA whatever the pair does, and at 1.32 V g reaches 0.9 to 1.0 V (1.3 mA or more in the shunt) and e stops 24 to 32 mV past the full-current point. The attempts on the way:
- A guard that shorted the pair's output while the top PTAT follower carried under half a unit (MF3's drain into a mirror against one unit) changed no figure once the clamp was in, so its four devices were left out.
- Thin-oxide switches of 0.5u/2u to 0.5u/10u with 10 to 40 mV on their gates leaked 1 to 4 nA into n1 and e at ff and 70 C, against an integrator of 1 to 2 nA, and held the fast shunt off at 1.6 V. MW2 and MW3 are thick oxide.
- A threshold of 30 to 60 NMOS units on nb loaded the bias line through gate leakage and lifted x4 by up to 48 mV at ff and 70 C. With MB3 at 1/64, five units suffice.
- A thick-oxide replica of the shunt on half the gate voltage clamped the fast corner at g = 0.45 V (5 uA), because the corners spread its threshold more than the divided gate moves.
- With the ceiling M58 and M59 kept beside the clamp, the start from 5 V at slow ran up to 1.95 V before it settled and left 17.6 mV of ripple in its last millisecond. The ceiling is removed. It had sat within 0.1 V of the fast corner's operating point, so without it the fast charge on the on-chip capacitance alone reads 1.119 V over 2 to 3 ms, against 1.246 V before.
- Six and seven units in place of five lowered the release floor to 1.18 to 1.19 V and 1.06 to 1.10 V in a reduced deck (vlimit, the Norton fit and 1 Mohm in place of the active part), because the limit then lets g reach VDD and e winds on past it. On the full bench six units gave release floors of 1.117, 1.151 and 1.113 V at typ, slow and fast, and 1.035 and 1.070 V in the worst of 20 samples at typ and fast, while they moved the slow full-current point back to 1.238 V with a sigma of 5.3 mV. Five units were kept, which leave the slow full-current point on the clamp (1.254 V, a sigma of 17.3 mV over 50 samples).
- MB3 at 1u/8u matched better at typical (a full-current sigma of 3.8 mV over 50 samples) but moved the limit down at slow (a full-current point of 1.262 V) and up at typ and fast (release floors of 1.168 and 1.114 V), because a longer sense device shifts its threshold against the 0.5 um MB1 with the corner. MB3 at 1u/4u against ten units spread the slow full-current point to a sigma of 21 mV.

The same reduced deck, which is not committed, settled at 1.237 to 1.251 V at slow after a charge onto 10 uF, a release at 0 dBm and a 100 ms hold at 1.27 V, the other cases that met the latch. A 100 ms hold at 1.32 V left release floors of 1.188 V at typ and 1.167 V at fast, against 1.233 and 1.228 V after 10 ms.

## meas printed each trip twice
A meas line in ngspice prints its own result, and the shunt_dc deck then echoed the same name, so each sample gave two on_v and two full_v values, and the trip sigma rows could not take a sigma. The crossings are measured under other names now, and each figure is printed once.

## A loop operating point between two sweep steps did not converge
With an integrating amplifier the gap between the storage node and the held node moves by volts per mV, and the held operating points of the secant and then the halving searches landed on states with the shunt off at typical and slow. shunt_loop now takes an operating point of the closed loop, started from the sweep's b, e and g, and holds vlimit at that voltage. A gap that leaves the shunt current within 5% of the surplus counts as closed. The divider ratio for the break check is the slope of a 1 mV sweep from the held point, because a tf analysis stopped ngspice with a segmentation fault.

## The on-chip charge stopped at its first time point
In about one sample in ten the charge from 0 V with only the on-chip capacitance stopped at its first time point with 'timestep too small' on an HBT, because a first step of 20 us took the node past its range on 10 pF. The case now starts with 10 ns steps.

## The rect run drifted on the integrating shunt
The rect and harvest benches start their 1.2 us transients at the voltage where a probe copy of vlimit carries the surplus, with a guess on the shunt gate alone. With the integrating amplifier the operating point left the integrator off balance, and the output drifted by 1.9 mV at typical and 2.8 mV at fast between the averaging windows, over the 1.6 mV that the settling check allows, and sat at 1.39 V at slow, so no row 5 figure was printed. The harvest deck also still read the old shunt stack's middle node. Both decks now start every node of the shunt at the probe's value where it carried the surplus, and the harvest deck takes the single shunt device pair by pair. That start did not mend the drift: the rect output still moved 1.7 mV at typical and 2.0 mV at fast and sat at 1.40 V at slow, and the harvest probe's operating point failed at slow. A 1.2 us run cannot show the integrating shunt settled, so row 5 and the harvest rows stay open.

## The antenna runs came near the time a run may take
The three antenna runs integrate with the trapezoidal rule at 10 ps and took 23 and 24 minutes of one core each in the clean-clone runs of commit 9620886, against the 30 minutes that one run may take, so a slower machine would stop them. The submission of commit 308660f ended SIGNOFF FAIL in CI with every other failing item on the pending list; the part of CI's output that was read does not name the failing row, and a time-out of an antenna run is the likely cause, not a shown one. A step of 20 ps with a relative tolerance of 1e-3 read the detector output difference within 1.7% of Gear at 5 ps in the first 1.6 us of the set run, in 49% fewer iterations (R27), and the whole set run gave 2.14 us (R28). The clear run failed at that step: the mirror image left the difference at +3.9 mV, against -7.2 mV at 10 ps, so WAKE never cleared (R28). The trapezoidal rule at 20 ps moves the offset banks' passbands, which the clear case needs and the set case does not. The decks keep 10 ps, and the antenna benches take a time-out of 60 minutes until their runs are made shorter.

## The model and its compared run lacked the RF pin wiring
The macro ships as wurx, which puts 20 fF of wire load on each of RFA and RFB. The model took its gate gain from a small-signal run on wurx_active and compared itself with the detector_diff bench, also on wurx_active, so neither saw that load, which retunes the 21 nH series match. With it, the small-signal gain from the source's open-circuit voltage to the detector gate rose from 3.21, 2.93 and 3.73 to 3.92, 3.81 and 3.78 at typ, slow and fast, and the transistors' output difference at -30 dBm from 23.9, 23.5 and 21.6 mV (R10) to 27.1, 30.6 and 18.6 mV with Gear at 20 ps (R32). The model figures of R10 (21.2, 20.1 and 22.4 mV) stand 21.7%, 34.4% and 20.7% off those.

With the wiring in the model's characterisation as well, the model read 29.2, 30.5 and 23.0 mV and missed at fast by 24.1% (R32). That miss was the transistor run's solver. A staircase of powers on A, read as the fundamental of the detector gate, gave 3.33 times at -60 dBm at fast under Gear at 20 ps, against 3.77 under Gear at 5 ps and under the trapezoidal rule at 10 ps and 3.78 in the small-signal run (R32): behind the wiring the match peaks near the carrier at fast, and Gear's damping at 20 ps cuts the swing there by 12%. At typ the 20 ps swing was 3% under the converged step, and at slow within 1.5% of it. The detector bench now integrates with the trapezoidal rule at 10 ps, as the antenna decks do, and reads 29.01 and 21.69 mV at typ and fast (R33) against 28.79 and 21.62 mV under Gear at 5 ps (R32).

The converged staircase also showed the gain moving with power: at -30 dBm it is 2% above the small-signal gain at typ, 6% above at slow and 2% below at fast, and at -20 dBm 9%, 3% and 12% below it, as the gate capacitance over the cycle retunes the match. The model now takes its gain from a staircase of -40 to -15 dBm on the detector bench's own solver, and agrees within 3.8%, 4.3% and 3.5% at typ, slow and fast (R33). A first cut read the staircase under Gear at 20 ps and agreed with the 20 ps transistor run within 3.2% (R32), but it copied the solver's damping into the model, so it was dropped.

The wiring raises the swing, so the model's one-branch threshold moved from -33.1, -33.4 and -32.8 dBm to -35.0, -35.9 and -32.9 dBm. Not done here: the wake benches run on wurx, wiring and all, under Gear at 20 ps, so at fast they likely run on a gate swing about 12% under a converged step's; no wake run at a converged step was made. The common-mode and noise benches still run on wurx_active without the pin wiring and under Gear at 20 ps.
