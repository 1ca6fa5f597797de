Design review
=============

The architecture was reviewed before design work started, against the specification and the locked limits.
Each finding below came with a failing case worked by hand. The plan was changed for every one of them and no
limit was eased. The last column names the bench, row or run that covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With Cs equal to Cf and the trim in parallel with Cf, the gain is 2.000 at code 0 and falls with every
       step. Finite OTA gain and layout coupling push every bank below two, so the search pins at code 0 and a
       bank at -0.11% at a slow corner has no code that corrects it.
     - serious
     - A fixed 8 least units in parallel with Cs, and trim units that sample and flip with Cf, so code 8 gives
       a gain of two, code 0 gives +0.66% and code 15 gives -0.56%.
     - trim_search, which fails when the best code is 0 or 15, and the swept gain against code of both banks
   * - DR-2
     - The constant-gm current at ss_cold is about 0.64 times typical, so a 300 uA typical tail slews at about
       45 V/us into 4.2 pF and a 2 V differential step needs 71 to 80 ns against 70 ns.
     - serious
     - Tail 300 uA and input gm 1.85 mS at ss_cold (about 450 uA and 2.0 mS typical), bias spread stated as
       0.6 to 1.4 times typical, power budget 4.3 mW.
     - settling row at every corner, bias current printed by bias_startup at every corner
   * - DR-3
     - In the transfer phase every capacitor of bank A is in feedback, so the feedback factor is about 0.9
       against 0.45 and an OTA with 60 degrees in the amplify phase has 37 to 44 degrees there.
     - serious
     - ota_loop measures both configurations and reports the worse, the folding-node pole sits at 4 times the
       amplify crossover or more, and the idle OTA has its inputs switched to VCM and its outputs shorted
       together, so the transfer phase starts from zero.
     - phase_margin and cm_phase_margin rows
   * - DR-4
     - D9 is decided at the end of phase 11.2 and captured half a cycle later, but DOUT was registered on the
       edge that ends 11.2, so every word carried the previous conversion's D9. On a sine this costs 6 to 10 dB.
     - serious
     - DOUT and DVALID are registered on the rising edge that starts cycle 1 of the next conversion (13 cycles
       of latency).
     - logic bench, whose inputs change D9 from one conversion to the next, and model_match, which converts
       its inputs back to back
   * - DR-5
     - About 70 whole-converter conversions at 47 CPU-seconds a simulated microsecond take about 250 CPU-minutes,
       and a production trim on the transistor converter needs 16 to 40 conversions in sequence.
     - serious
     - The production trim runs on the model with bank gains from the extracted MDAC, the transistor-level trim
       is a recorded make target, model_match is a bench of its own, trip points are found by bisection within
       one run, every whole-converter run starts from the operating point and ends at its DVALID.
     - trim_procedure row, the time points per simulated microsecond that adc_dc prints, the CI wall time
   * - DR-6
     - The amplifying bank starts from the value that it sampled, so normal operation never makes the 2 V step
       that the settling row names.
     - minor
     - mdac_settle holds -1 V with bank B and lets bank A amplify to +1 V.
     - mdac_settle, which prints the step that it applied
   * - DR-7
     - 60 uA of ladder current in the 10 ohm reference source takes 1.2 mV (0.12%) off Vref, which leaves four
       of the ten typical inputs at the 1 LSB limit before any circuit error.
     - minor
     - Ladder current 10 uA or less.
     - conversion_typical at plus and minus 0.96 V
   * - DR-8
     - 83.3 ns less a 6 ns gap, a 2 ns early edge and 6 ns of DAC closure left 69.3 ns for the 70 ns row.
     - minor
     - Non-overlap gap 2 to 4 ns and DAC closure within 4 ns, which leaves at least 71 ns.
     - clock_gen bench, which prints the gap and the early edge at every corner
   * - DR-9
     - The logic captures each decision on a CLK edge, and the fastest path from that edge to a new decision is
       about 1 ns at ff_cold.
     - minor
     - clock_gen holds the delay from a CLK edge to the strobe at 3 ns or more at ff_cold.
     - clock_gen bench
   * - DR-10
     - 3.6 V exceeds the 3.3 V gate-to-source rating of the HV devices.
     - minor
     - Every device whose gate sees the full AVDD is at least 0.6 um (NMOS) or 0.5 um (PMOS) long, and the
       datasheet states that 3.6 V exceeds the rating.
     - the operating conditions of the README, and the gate-length listing of ``make gate-lengths``
