# Design failures

Each entry is a failure met while designing, with its cause and the fix that is in the design now.

## Board match tuned at typical lost half its swing at the corners
The first branch L-match (series C, shunt L) was tuned for the largest gate swing at typical. At slow the detector gate swing fell from 66 mV to about 36 mV. The detector input capacitance moves by -10% at slow and +14% at fast (the gate capacitance of a weak-inversion device follows its inversion level), and the loaded Q of the match is near 10. The match is now a shunt C and series L tuned for the largest swing at the worst of the three corners, which gives 64 to 87 mV at the gate over the corners.

## An RF node joined only by capacitors broke the operating point
With the bank as a series resonator feeding the series capacitor of the match, the node between them had no DC path. ngspice reported a singular matrix, its gmin and source stepping failed, and it went on with a transient operating point. The detector outputs then drifted by 80 mV over the first 3 us at slow. The bank is now a shunt tank on a short trace, so every board node has a DC path, and the operating point converges at every corner.

## Coarse time steps damped the input tank
Gear integration with a 40 ps maximum step and reltol of 1e-3 gave a gate swing of 44 mV where 20 ps steps gave 65 mV, because Gear's numerical damping lowers the Q of the tank. Every RF bench now runs with a 20 ps maximum step and reltol of 1e-4. Gear at 10 ps and trapezoidal integration at 20 ps agree with it within 6%.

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

## The shunt has a second operating point above 4 V
Above about 3 V across them the shunt's mirrors turn the shunt off, and one rect run settled at 4.3 V. The rect and shunt_loop benches seed or clamp their model nodes to stay out of it. The hazard is still in the design and is listed as open.
