Design review record
====================

The plan was reviewed twice before design work, by reading the specification and the plan and working concrete cases through them by hand. No simulation was run in either review. Each row below is a failing case that held for the plan, the fix that the design now carries (or the reason for none), and the test or run that covers it. A row marked planned has no covering run yet, and stands in ``signoff/pending``.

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
     - harvest bench rows ``harvest_vstore`` and ``harvest_device_voltage`` at -10 dBm in CI and at 0 dBm by ``make harvest-0dbm``, row 5 (``rectifier_vout``) with vlimit in place, ``shunt_loop_phase_margin``, and the startup bench, which ramps the supply with vlimit connected. Open: the largest device voltage is 1.74 V at -10 dBm, and the 0 dBm runs are not recorded.
   * - 2
     - Detector loads in moderate inversion nearly double the detector NMOS offset term, taking the total to about 3 mV.
     - serious
     - Loads of W/L 4 in weak inversion, 63 um2 detectors, a W/L 400 PMOS pair with its bulk on its tail, and every offset term taken at its gain from the operating point.
     - ``offset_sigma`` over 50 samples; the trip bench prints gm/Id of the detector, its load, the pair, the subtractor load and both comparator devices.
   * - 3
     - Hysteresis is proportional to absolute temperature, and ratio mismatch of 30 um2 devices puts 3-sigma parts over 10 mV at 70 C.
     - serious
     - Ratio devices of 60 um2 PMOS, a = 17/15, 7.2 mV at 27 C.
     - ``hysteresis`` at every corner. Planned: a 50-sample row holding every sample between 4.4 and 8.7 mV at typical.
   * - 4
     - A sigma from 50 samples has a 10% standard error, so a true 2.2 mV design fails the 2.5 mV row about 8% of the time.
     - moderate
     - Design target of 1.8 mV with every pair in the budget.
     - ``offset_sigma`` at 50 samples. Planned: the 300-sample make target with its recorded result.
   * - 5
     - A start-up branch that does not work leaves the core at its leakage, which is constant, so a settling figure taken against the run's own final value passes.
     - serious
     - The startup bench runs to 300 us and prints nothing unless the final current lies within 0.5 to 2 times the corner's Vt ln K / R, with R read from a copy of the resistor in the bench.
     - ``iref_startup`` at every corner, and the planted fault ``startup_open``, which opens the start-up branch and must fail that row.
   * - 6
     - A bench that prints a large number for a failed measurement passes every row that has only a lower bound, such as row 5.
     - moderate
     - A failed measurement prints no value. The measurement script exits with an error on a missing, garbled or truncated waveform.
     - ``tests/measure.test`` (truncated, garbled and missing waveforms), and the planted fault ``rect_cut_short``, which ends the rect run before its averaging windows and must fail row 5.
   * - 7
     - The comparator latch is symmetric at its operating point, so the solver may start WAKE high and a sound design fails row 1.
     - moderate
     - A lead-in with the identifier on B that must end with WAKE low before the scored windows. The comparator's trips are now centred at +8 mV, so the latch also has one state at zero signal.
     - The wake bench started with WAKE forced high and forced low by ``.nodeset`` (benches ``wake_start_high`` and ``wake_start_low``, ``make wake-starts``). Planned: each is an RF run of 20 to 40 minutes, kept out of CI, and its result is not recorded yet.
   * - 8
     - The reference current with the kit's slope factor is about 40 nA from 1.4 Mohm, and rhigh's temperature coefficient widens its corner spread to 0.68 to 1.68 times typical.
     - minor
     - The degenerated device has its bulk on VSS, so I = Vt ln 8 / R, with R of 1.21 Mohm for 50 nA.
     - startup bench, which prints the final current against the corner's expected value.
   * - 9
     - With the trips at plus and minus 3.3 mV about the offset, a part whose offset passes 3.3 mV holds WAKE high with no RF or with equal tones, and WAKE is defined only while A or B carries the identifier.
     - serious
     - WAKE is defined as low with no identifier and with equal tones. The comparator's input mirror is 9 units on B against 7 on A, which centres the trips near +8 mV, so the falling trip stays above zero with mismatch.
     - ``wake_low_without_identifier`` at every corner and over 50 samples, and ``common_tone_keeps_state`` (one antenna tone through the divider).
   * - 10
     - No row limits the storage voltage, so a shunt that regulates too high passes sign-off.
     - serious
     - Project rows on the settled storage voltage and the largest device voltage, and on the shunt's turn-on and full-current voltages with mismatch.
     - ``harvest_vstore`` and ``harvest_device_voltage`` at -10 dBm at every corner (0 dBm by ``make harvest-0dbm``); ``shunt_on``, ``shunt_full`` and their 50-sample rows. Open: two of 50 samples miss each mismatch row.
   * - 11
     - The shunt loop is off at the typical and slow supplies, so a bench must choose its bias, and at 0 dBm the shunt's gm is 30 times that at -10 dBm, where the margin falls to about 21 degrees.
     - moderate
     - The shunt_loop bench biases vlimit at its regulated voltage with the rectifier's current and output resistance at -10 and 0 dBm, whatever the corner's supply, and prints the lower margin.
     - ``shunt_loop_phase_margin`` at every corner, one corner at a time (``make standins``), because ``signoff run`` refuses a bench with no corner supply on a row that gives no reason.
