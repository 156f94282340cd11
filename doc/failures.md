# Design failures

Each entry is a failure met while designing, with its cause and the fix that is in the design now.

## Board match tuned at typical lost half its swing at the corners
The first branch L-match (series C, shunt L) was tuned for the largest gate swing at typical. At slow the detector gate swing fell from 66 mV to about 36 mV. The detector input capacitance moves by -10% at slow and +14% at fast (the gate capacitance of a weak-inversion device follows its inversion level), and the loaded Q of the match is near 10. The match is now a shunt C and series L tuned for the largest swing at the worst of the three corners, which gives 64 to 87 mV at the gate over the corners.

## An RF node joined only by capacitors broke the operating point
With the bank as a series resonator feeding the series capacitor of the match, the node between them had no DC path. ngspice reported a singular matrix, its gmin and source stepping failed, and it went on with a transient operating point. The detector outputs then drifted by 80 mV over the first 3 us at slow. The bank is now a shunt tank on a short trace, so every board node has a DC path, and the operating point converges at every corner.

## Coarse time steps damped the input tank
Gear integration with a 40 ps maximum step and reltol of 1e-3 gave a gate swing of 44 mV where 20 ps steps gave 65 mV, because Gear's numerical damping lowers the Q of the tank. Every RF bench now runs with a 20 ps maximum step and reltol of 1e-4. Gear at 10 ps and trapezoidal integration at 20 ps agree with it within 6%.
