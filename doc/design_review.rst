Design review record
====================

The plan was reviewed twice before design work, by reading the specification and the plan and working concrete cases through them by hand, and no simulation was run in either review. The first whole circuit was then reviewed with operating points and millisecond transients of the shunt regulator on the rectifier's Norton model, and the changed plan once more in the same way. Each row below is a failing case, the fix that the design now carries (or the reason for none), and the test or run that covers it. A row marked planned has no covering run yet, and stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At -10 dBm the rectifier's surplus of about 4 uA charges the storage node past 1.32 V in a few ms, and a passive limiter settles at 1.42 to 1.66 V, above the 1.5 V rating of the LV devices.
     - serious
     - vlimit, a shunt regulator with a Brokaw reference on npn13G2 and a Kelvin sense input, which conducts from about 1.25 V and sinks the 0 dBm surplus by 1.29 V at every corner.
     - harvest bench rows ``harvest_vstore`` and ``harvest_device_voltage`` at -10 dBm in CI and at 0 dBm by ``make harvest-0dbm``, row 5 (``rectifier_vout``) with vlimit in place, ``shunt_loop_phase_margin``, and the startup bench, which ramps the supply with vlimit connected. At -10 dBm the storage node settles at 1.274 to 1.294 V and the largest rated device voltage is 1.274 to 1.295 V over the corners. The storage rows of row 9 are open.
   * - 2
     - Detector loads in moderate inversion nearly double the detector NMOS offset term, taking the total to about 3 mV.
     - serious
     - Loads of W/L 4 in weak inversion, 63 um2 detectors, a W/L 400 PMOS pair with its bulk on its tail, and every offset term taken at its gain from the operating point.
     - ``offset_sigma`` over 50 samples; the trip bench prints gm/Id of the detector, its load, the pair, the subtractor load and both comparator devices.
   * - 3
     - Hysteresis is proportional to absolute temperature, and ratio mismatch of 30 um2 devices puts 3-sigma parts over 10 mV at 70 C.
     - serious
     - Ratio devices of 68 um2 PMOS, a = 19/17, 6.4 mV at 27 C.
     - ``hysteresis`` at every corner, and ``hysteresis_mismatch``, which holds every one of 50 samples at typical between 4.4 and 8.7 mV (4.67 to 7.60 mV on the drawn core).
   * - 4
     - A sigma from 50 samples has a 10% standard error, so a true 2.2 mV design fails the 2.5 mV row about 8% of the time.
     - moderate
     - Design target of 1.8 mV with every pair in the budget.
     - ``offset_sigma`` at 50 samples, and ``make offset-300``: 1.25 mV over 300 samples on the drawn core.
   * - 5
     - A start-up branch that does not work leaves the core at its leakage, which is constant, so a settling figure taken against the run's own final value passes.
     - serious
     - The startup bench runs to 300 us and prints nothing unless the final current lies within 0.5 to 2 times the corner's Vt ln K / R, with R read from a copy of the resistor in the bench.
     - ``iref_startup`` at every corner, and the planted fault ``startup_open``, which opens the start-up branch and must fail that row.
   * - 6
     - A bench that prints a large number for a failed measurement passes every row that has only a lower bound, such as row 5.
     - moderate
     - A failed measurement prints no value. The measurement script exits with an error on a missing, garbled or truncated waveform.
     - ``tests/measure.test`` (truncated, garbled and missing waveforms). The planted fault ``rect_cut_short`` ends the rect run before its averaging windows. On that copy ``signoff run`` finds a measure exactly 0, as ngspice gives for a window outside the run, and counts it as an error rather than a failing value, so the fault is no catch and stands on the pending list as a miss.
   * - 7
     - The comparator latch is symmetric at its operating point, so the solver may start WAKE high and a sound design fails row 1.
     - moderate
     - A lead-in with the identifier on B that must end with WAKE low before the scored windows. The comparator's trips are now centred at +8 mV, so the latch also has one state at zero signal.
     - The wake bench started with WAKE forced high and forced low by ``.nodeset`` (``make wake-starts``, outside CI). On the drawn core at typical both starts gave a set time of 2.195 us and a clear time of 1.671 us, the same as the unforced run.
   * - 8
     - The reference current with the kit's slope factor is about 40 nA from 1.4 Mohm, and rhigh's temperature coefficient widens its corner spread to 0.68 to 1.68 times typical.
     - minor
     - The degenerated device has its bulk on VSS, so I = Vt ln 8 / R, with R of 1.21 Mohm for 50 nA.
     - startup bench, which prints the final current against the corner's expected value.

Review of the first whole circuit and of the changed plan
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - With 100 nF on the storage node and the shunt settled at -10 dBm, a step to 0 dBm drives VSTORE to 1.54 to 1.56 V and the step back pulls it to 1.01 to 1.04 V, because the shunt gate is slewed by about 15 nA on 34 pF.
     - serious
     - Mended as row 20 below. Three earlier attempts at a source and sink path driven from the reference are recorded with the design failures; the best peaked at 1.313 to 1.357 V but oscillated with the on-chip capacitance alone.
     - The storage bench (``storage_peak``, ``storage_floor``) at every corner and over 50 samples at typical and at fast.
   * - 10
     - ``signoff run`` refused the rect and shunt_loop benches, which apply no corner supply, because the locked rows gave no reason, so row 5 and the shunt's phase margin were never judged in CI.
     - serious
     - The locked rows now give their reason, and the project's stand-in rows and the ``standins`` target are gone.
     - CI judges ``rectifier_vout`` and ``shunt_loop_phase_margin`` at every corner. The planted ``rect_cut_short`` is now run, and is a listed miss (row 6).
   * - 11
     - The shunt's trip spread over 50 samples with a sigma of 18 mV, and two samples missed each side of its 1.22 to 1.32 V window.
     - moderate
     - First an emitter ratio of 8:320 on 40 HBT instances, with a trip sigma of 10.1 mV. The reference is now one Vbe on four instances plus three PMOS PTAT pairs (row 24), and the full-current point has a sigma of 5.3 mV at typical over 50 samples, with every sample at 1.233 to 1.299 V over the three corners (R29).
     - ``shunt_on_mismatch`` and ``shunt_full_mismatch`` over 50 samples.
   * - 12
     - The stress figure took the stage-4 diode's gate and drain against its bulk on VSS (1.71 to 1.80 V), which is not what the 1.5 V rating covers.
     - moderate
     - The row takes the two nodes of each rectifier diode and every pair of the shunt's devices, with VSTORE bounding those of vlimit. The voltages against the VSS bulk are printed apart as ``bulk_v`` and bind nothing.
     - ``harvest_device_voltage`` at -10 dBm at every corner in CI (1.274 to 1.295 V), and at 0 dBm by ``make harvest-0dbm`` (1.282 to 1.299 V). The bulk voltages reach 1.70 to 1.83 V at -10 dBm and 1.90 to 2.01 V at 0 dBm, and bind nothing.
   * - 13
     - On a slow supply ramp the start-up sense node followed VDD, so the injector never conducted and the core started from leakage alone.
     - minor
     - The sense node has a 100 Mohm rhigh pull-down against a 1:1 copy of the core current, so the injector stays armed until the core reaches about a quarter of its current. On a 10 ms ramp the core still reaches that quarter at about 0.45 V of supply at typical, where the injector can pass only about 0.1 nA, and the bench prints that peak as ``inject_na``.
     - ``iref_startup_slow_ramp`` (10 ms ramp, settling counted from the end of the ramp) at every corner. The planted ``startup_open`` still fails ``iref_startup`` at slow (154 us).
   * - 14
     - The replica sat at 0.16 V drain to source against 0.88 V for the detectors, so the detectors drew 212 nA each at typical, 4.2 times the replica.
     - minor
     - The replica is a detector finger under a third of a load, so its drain sits at the detectors' output level, and a PMOS copy of its current is returned against the reference at IBIAS. The detectors carry 150 nA at typical, 103 nA at slow and 265 nA at fast.
     - The drawn cell's own row ``supply_ratio`` (1.006 to 1.052 on the extracted cell), and ``make bias``, which prints the detector current and gm/Id of each pair on the schematic.
   * - 15
     - At fast the shunt is fully on above 1.29 V, so the wake bench's 1.32 V precharge slides through the scored windows.
     - minor
     - The wake bench prints the range of VSTORE over its scored windows.
     - The wake bench: 1.302 to 1.320 V at fast, 1.199 to 1.203 V at typical and 1.079 to 1.082 V at slow.
   * - 16
     - The shunt collapsed between 2.9 and 3.4 V, so a start from 3 V could not show that the high state was gone.
     - serious
     - An overvoltage clamp pulls the shunt gate up where the mirrors starve it (from 3.7 V at fast). The shunt sinks at least 203 uA from 1.32 to 5 V at every corner, and a start from 5 V returns to 1.280 to 1.285 V. The benches lost their clamps, and the rect and harvest benches find their starting voltage by a downward DC sweep of a probe shunt.
     - ``shunt_least_current`` (the least current from 1.32 to 5 V and back, at least 105 uA) at every corner, and ``storage_return`` (a start from 5 V at 0 dBm).
   * - 17
     - Hundreds of nA on the shunt gate do not hold a charge from 0 V at 0 dBm, which peaked at 1.351 to 1.354 V.
     - serious
     - Mended as row 20.
     - The storage bench, sized on the charge from 0 V at 0 dBm at fast.
   * - 18
     - A fast part whose trip sits 2 sigma high peaks near 1.34 V on a step while every nominal row passes.
     - moderate
     - The storage rows also run over 50 samples at typical and at fast.
     - ``storage_peak_mismatch``, ``storage_peak_mismatch_fast``, ``storage_floor_mismatch`` and ``storage_floor_mismatch_fast``.
   * - 19
     - Q-20 banks inside the band give about 2 dB of imbalance at 10 to 12 dB of loss, so the antenna bench at -27 dBm sees 1 to 2 mV of detector output difference.
     - moderate
     - The antenna bench runs at -12 dBm at the antenna, stated in the deck, because lighter bank coupling (the detectors' drive pulled the tanks) cost about 1 dB more loss. Its banks give 4.05 dB of imbalance in the transient. The imbalance sweep starts at 1 dB.
     - Rows ``antenna_wake_set`` and ``antenna_wake_clear`` at typical in CI (2.17 and 2.61 us), and ``make sensitivity``, whose sweep from 1 to 10 dB holds the antenna bench's 4.05 dB as one more point.

Review of the landed macro and of the storage-node plan
-------------------------------------------------------

Only the findings on the storage node, the shunt's reference and the cost of CI are taken up here. The findings on the decision chain, the model, the drawn macro and the duty-cycled version are not yet worked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The shunt gate must move about 0.4 V between the -10 and 0 dBm surplus points, but the mirrors deliver 1 to 7 nA into 34 pF, so a step to 0 dBm peaked VSTORE at 1.59 V, the step back pulled it to 1.02 V, and a 0 dBm charge stalled.
     - serious
     - The 34 pF is gone. The shunt is a thick-oxide NMOS near weak inversion, which needs about 0.1 V of gate between the surplus points. The reference's output node integrates on two 7.4 pF capacitors, one to VDD and one to VSS, so it follows VSTORE by half at once, and a linear gain stage of up to 16 drives the gate. A replica clamp holds the integrator a little under the point where the gain stage starts.
     - The storage rows at every corner: peaks of 1.272, 1.262 and 1.275 V at typical, slow and fast, floors of 1.200 V and ripple of 3.0, 3.0 and 1.2 mV (R29). Over 50 samples at every corner: peaks up to 1.280, 1.304 and 1.294 V; one fast sample regulates just under 1.2 V at -10 dBm, so its floor and ripple are not printed, and those two rows stay open.
   * - 21
     - The storage bench used the typical Norton fit at every corner, stepped back while VSTORE was still above 1.32 V, and its comments gave a wrong charge time.
     - moderate
     - A Norton fit for each corner from rect_curve at -10, -6 and 0 dBm, steps timed from the first 1.2 V by a latch inside the bench, 4 ms to the step up and 2 ms to the step back, and the floor taken over the whole window after the step back.
     - The storage bench at every corner in CI.
   * - 22
     - shunt_loop broke the loop only at SENSE, so paths from VDD stayed closed, and no case ran with only the on-chip capacitance.
     - moderate
     - vlimit hangs on a held node, and its whole supply current is copied out of the storage node. It is held at an operating point of the closed loop. A second case runs with only the on-chip capacitance.
     - ``shunt_loop_phase_margin``, ``shunt_loop_onchip_phase_margin`` and ``shunt_loop_break`` at every corner: 88 degrees with the board capacitor and 124 with only the on-chip capacitance at fast (R29). The bench's search for the integrating loop's operating point still fails at typical, and its break check fails at slow, so these rows stay open.
   * - 23
     - At the 1.59 V peak every device across the rail was over its rating, and a start from 5 V put up to 3.95 V on LV devices of the shunt.
     - moderate
     - The storage bench prints the largest voltage between any two of VSTORE, VSS, b, e and g over every case but the start from 5 V. The shunt is a thick-oxide device. The datasheet names the LV devices of the clamp and the reference that pass 1.5 V in the 5 V check, which is no operating condition.
     - ``storage_device_voltage`` at every corner (1.272 to 1.352 V, R29), and ``make overvoltage`` for the datasheet.
   * - 24
     - The reference's 40 HBT instances took a third of every 2.45 GHz step, and CI on two cores reached the two-hour bound.
     - serious
     - One Vbe on four HBT instances plus three PMOS PTAT pairs, which gives a trip sigma of about 4 mV. A 0.3 us slice of the typical wake bench took 79.0 CPU seconds against 89.4 for the landed cell, run side by side (R20). The shunt's other devices keep much of that cost, because each device evaluation costs about the same.
     - ``shunt_trip_sigma_on`` and ``shunt_trip_sigma_full`` over 50 samples, and the two-core clean-clone run in the README.
   * - 31
     - A relay fast path, a comparator that sources a fixed current above 1.30 V and sinks below 1.16 V, turns the storage node into a relaxation oscillator.
     - serious
     - No thresholds. The gate drive is linear in the error, with the capacitive feed from VSTORE and the replica clamp.
     - ``storage_ripple`` at every corner and over 50 samples at typical and fast, and ``storage_onchip``.
   * - 32
     - A 60 nA sink takes about 230 us to bring the gate down after a step back from 0 dBm, and the excess drains the storage node to 1.05 to 1.09 V.
     - serious
     - The gain stage's pull-down is a resistor on the gate and the gate moves about 0.1 V, so the shunt follows the integrator within microseconds.
     - ``storage_floor`` at every corner and over 50 samples at typical and fast: 1.200 V at every corner, 1.196 V or more in every measured sample (R29).
   * - 33
     - A 12 mV trip sigma leaves no room in the 1.22 to 1.32 V window for the loop's span and the step's overshoot.
     - serious
     - The trip sigma is about 4 mV, and the README writes the window as a ladder at every corner.
     - ``shunt_trip_sigma_on`` and ``shunt_trip_sigma_full`` (6 mV or less), the shunt rows over 50 samples at typical and fast, and the storage rows.
   * - 34
     - The largest device voltage, read over the whole storage run, must fail at the start from 5 V.
     - moderate
     - That start is left out of ``max_device_v``. shunt_dc sweeps the same range statically.
     - ``storage_device_voltage``.
   * - 35
     - The CI budget had no margin on two cores, and the 29-minute antenna run ended every run.
     - moderate
     - The antenna bench is three runs that go side by side: the set after the mirror image, the clear after the identifier from the detector outputs that the set run reached, and the mirror image from that same start. The README's budget has a line for every bench and the device count of each leaf.
     - The clean-clone runs in the README: on six cores 63.5 minutes and 354 CPU minutes (R26), and the two-core run had not finished after 128 minutes (R22), so the cost stays open.

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - With the trips at plus and minus 3.3 mV about the offset, a part whose offset passes 3.3 mV holds WAKE high with no RF or with equal tones, and WAKE is defined only while A or B carries the identifier.
     - serious
     - WAKE is defined as low with no identifier and with equal tones. The comparator's input mirror is 9 units on B against 7 on A, which centres the trips near +8 mV, so the falling trip stays above zero with mismatch.
     - ``wake_low_without_identifier`` at every corner and over 50 samples, and ``common_tone_keeps_state`` (one antenna tone through the divider).
   * - B
     - No row limits the storage voltage, so a shunt that regulates too high passes sign-off.
     - serious
     - Project rows on the settled storage voltage and the largest device voltage, and on the shunt's turn-on and full-current voltages with mismatch.
     - ``harvest_vstore`` and ``harvest_device_voltage`` at -10 dBm at every corner (0 dBm by ``make harvest-0dbm``); ``shunt_on``, ``shunt_full`` and their 50-sample rows, which every sample now meets; the storage rows of row 9.
   * - C
     - The shunt loop is off at the typical and slow supplies, so a bench must choose its bias, and at 0 dBm the shunt's gm is 30 times that at -10 dBm, where the margin falls to about 21 degrees.
     - moderate
     - The shunt_loop bench biases vlimit at its regulated voltage with the rectifier's current and output resistance at -10 and 0 dBm, whatever the corner's supply, and prints the lower margin.
     - ``shunt_loop_phase_margin`` at every corner in CI, now that the locked row gives its reason (row 10).

Found after landing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss, a held precharge or a slow fill winds e up below 0.8 V, and the shunt holds VSTORE at 0.72 V.
     - serious
     - A clamp on e, its limit following the bias line.
     - ``storage_hold``'s three rows, every corner.
   * - L2
     - The model and its compared run lacked the 20 fF RF pin wiring; with it, Gear at 20 ps damped the fast match.
     - moderate
     - Both take the wiring, trapezoidal at 10 ps, swing from a power staircase.
     - ``model_agreement``, every corner.
