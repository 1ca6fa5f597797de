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
   * - RV-1
     - The strobe followed the CLK edge by 4.3 to 4.65 ns at tt, after the main edge had moved the bottom
       plates, so the comparators read 1.22 to 1.47 times the residue. The thresholds moved to about +0.20 and
       -0.21 V, and D9, which nothing corrects, rounded vin = 0.5009 V to 769 against 768.46.
     - serious
     - The strobe fires between the early edge and the main edge, the decision reaches switch_ctrl before the
       next DAC switches close, and the logic's hold margin is 2 ns or more at ff_cold.
     - the clock_gen timing rows at every corner, the output shift at the strobe that adc_dc prints, and the
       conversion_rounding row at vin = 0.5009 V
   * - RV-2
     - The cascode gate biases came from single diodes sized at typical. At ss, 3.0 V and 125 C the cascodes and
       sinks left saturation at full swing, the incremental gain fell from 77.5 to 52 dB and a 1 V residue was
       0.98 mV short.
     - serious
     - Cascode biases from replicas that track the saturation voltage, 72 dB or more over plus and minus 1.0 V
       of differential output, gain measured with residues out to plus and minus 1.0 V.
     - the ota_swing_gain row, and the end points of mdac_gain
   * - RV-3
     - The MDAC benches and ota_loop ran on a behavioural bias, an ideal VCM, capacitors in place of the
       comparators and PWL switch drives, and bias_startup loaded the bias with a bare diode.
     - serious
     - Every block bench instantiates the real bias, ladder, comparators and clock path, and bias_startup is
       loaded with the OTA's bias input.
     - mdac_settle, mdac_gain, trim_search, ota_loop, comp_offset and bias_startup at every corner
   * - RV-4
     - Rows that passed stood in the pending list, and an erring item of conversion_corners suppressed the check
       for rows under which nothing fails, so a later miss would have ended in SIGNOFF OPEN.
     - serious
     - Every pending row under which nothing fails was removed, and each remaining reason names its run.
     - signoff/pending as printed by CI
   * - RV-5
     - The decks' own measurements had no known-answer tests.
     - serious
     - A known-answer deck with ideal elements for each measurement, run by pytest on the bench's own
       measurement lines, with inputs that must fail.
     - the tests in tests/, run by ``make test``
   * - RV-6
     - Three corner conversions stopped with a collapsed time step, which left every run of conversion_corners
       unjudged, and CI took 38 minutes.
     - serious
     - A 0.7 ns step limit with KLU in adc_dc, which finished the stopped runs, and the CPU time of every bench
       counted against 200 CPU-minutes.
     - conversion_corners at every corner, and the points per simulated microsecond that adc_dc prints
   * - RV-7
     - b_sum opened about 0.5 ns before a_top, the phase and switch-drive nets had no wire loads, ``make test``
       failed without pytest, and .ci/run installed neither Verilator nor Icarus.
     - minor
     - rajca carries wire estimates on those nets, ``make test`` installs its Python packages and .ci/run
       installs what apt serves. b_sum at the gate depth of a_top lost 0.15% of the first residue and moved
       vin = -0.9613 V to code 21 at tt, so the earlier drive stays and the skew row is pending.
     - the clock_sum_top_skew row that clock_gen prints, pending
   * - RV-8
     - A full-scale residue step settled to 0.508 mV at ss_cold and 0.659 mV at ss_hot in 70 ns, against
       0.5 mV. The settling was linear, with a time constant of 8.1 ns at ss_hot.
     - serious
     - The OTA's input pair is 99 um wide instead of 66 um at the same tail current, which raises its gm with
       the phase margin still 84 degrees or more. A larger tail (attempt 2) was dropped.
     - the settling, phase_margin and trim_codes rows at every corner (0.314 mV at ss_hot in the CI of d17f882)
   * - RV-9
     - With the held trim 8 and 7, the ff_cold runs of mdac_gain and mdac_settle and two ff_cold conversions
       stopped with a collapsed time step, so gain_bank_a, gain_bank_b, settling and conversion_corners were
       left unjudged and the planted trim fault could catch nothing.
     - serious
     - adc_dc, mdac_gain and mdac_settle limit the time step to 0.5 ns, and trim_search no longer reruns a
       stopped code with a deck of its own.
     - every run of those rows at the four corners in the CI of d17f882, and the trim_bit_order fault
   * - RV-10
     - At the hot crossings with the fast resistor corner the bias's live current reaches 14.8 to 15.75 uA,
       above the 14 uA of bias_live_current.
     - minor
     - Not fixed. The converter meets its rows there (settling, phase margin and 16 conversions within
       0.48 LSB), and a lower typical current would cost settling margin at ss_hot.
     - make crossings and make crossings-converter, recorded in runs/, and the crossings entry of
       signoff/pending
   * - RV-11
     - The least capacitor unit, 1.14 x 1.14 um, is 1.2996 um2, under the kit's minimum MIM area of 1.30 um2,
       so the bank cannot pass DRC as sized.
     - serious
     - Made: the least unit is 1.14 x 1.15 um (1.311 um2) in the schematic and the drawing, and the held trim
       codes are chosen again by trim_search on the drawn core's extraction.
     - the KLayout DRC of mdac_core in signoff/mdac_core.toml, and trim_codes at tt, 25 C
   * - RV-12
     - In the first drawing of the banks every channel track ran the bank's whole width at 0.3 um spacing, so
       outp lay beside sump (34 fF) and bfn beside topn (47 fF). On the extraction the residue gain fell by
       about 9% and bank A's 2 V step settled to 4.2 mV at ss_hot.
     - serious
     - The channel was redrawn: tracks span only their connections, the summing and top plate tracks sit
       between vss shields above the others, and the bottom plate buses of each capacitor row lie on the
       side away from its top plate bus. The output to summing coupling is 0.16 fF per bank.
     - settling, gain_bank_a and gain_bank_b on the extraction at every corner, and the planted layout fault
       output_detour_by_sum, which puts 10 fF of that coupling back and must fail gain_bank_a
   * - RV-13
     - The drawn core adds about 114 fF to each top plate and 118 to 132 fF to each summing node, and settled
       bank A's step to 0.959 mV at ss_hot against 0.5 mV.
     - serious
     - Every main device of the OTA has 1.4 times its fingers at the same width a finger, so the currents are
       1.4 times larger at unchanged bias voltages. The power at tt is 5.02 mW of the 6 mW allowed, and the
       OTA's DC gain at ss_hot falls under the 80 dB of the stretch row.
     - settling at every corner in signoff/rajca.toml, and core_settling at ss_hot in signoff/mdac_core.toml,
       which simulates Magic's own netlist without merged fingers
   * - RV-14
     - A step of the converter's input at the CLK edge that ends a transfer reaches bank A's bottom plates
       through the channel (inp beside bsp, 35 fF) and moves the output 2 ns before bank B samples it; bank B's
       measured gain differed by 0.46% between its two end points.
     - minor
     - The reference tracks now lie between each input and its sampling bottom plate (7.7 fF left, mostly in
       the open input switches). mdac_gain steps its input 20 ns after bank B samples, which is what a slow
       sensor input does; a fast input edge within a few nanoseconds of a transfer still disturbs it.
     - gain_bank_b on the extraction at every corner
   * - RV-15
     - Magic extracts every finger as its own transistor, 1154 in the core against 203 devices, and the
       extraction ran 2.3 times slower than the schematic in every MDAC bench and conversion.
     - minor
     - make extract merges the fingers of each device (scripts/merge_fingers.py) into one instance with the
       summed width, junction areas and perimeters, and signoff/rajca.toml simulates that netlist, which
       signoff checks against the schematic and Magic's capacitance.
     - core_settling in signoff/mdac_core.toml on Magic's own netlist beside settling in signoff/rajca.toml
       on the merged one. They differ: at ss_hot mdac_settle gave 0.0047 mV on Magic's netlist and 0.225 mV
       on the merged one (0.2254 mV with reltol 1e-4), and merging only the OTA's fingers gave 0.2253 mV while
       merging all others gave 0.0048 mV, so the difference lies in how the OTA's 63-finger devices are
       modelled as one device; not explained yet, and the merged netlist is the more pessimistic of the two
   * - RV-16
     - A CLK that stops while DVALID is high holds DVALID high, because DVALID is a registered one-cycle
       pulse, while a user expects a stopped clock to hold DVALID low.
     - minor
     - Not fixed yet.
     - the logic testbench, which stops the clock only mid-conversion, and the dvalid_stopped_clock entry of
       signoff/pending
   * - RV-17
     - On the extraction the trim moves a bank's gain by 0.093% a code against the design's 0.0808%, so a
       procedure that turns a measured gain error into codes with the design step took bank A to code 7 from
       an error of -0.042% at code 8, where code 8 is nearer two.
     - minor
     - The production procedure measures again at the codes that it predicts and takes the code nearest two on
       the line through both measurements, which costs about 88 more conversions when a code moves.
     - the trim_procedure row on the model at tt, 25 C, and the known-answer test of a drawn step 15% above
       the design step
   * - RV-18
     - The SG13G2 Process Specification (sections 2.4 and 2.5) rates the sg13_hv transistors for a gate-source
       voltage of at most 3.3 V at 27 C, while the specification's supply range reaches 3.6 V, where every gate
       that swings to AVDD sees 0.3 V above that rating.
     - serious
     - None within the PDK, which has no thicker oxide. Every HV device whose gate swings to AVDD has at
       least the rated gate length, and the datasheet states that operation above 3.3 V lies outside the
       device rating and that no lifetime was estimated.
     - make gate-lengths (785 HV devices, the 28 shorter ones swing to DVDD only) and the datasheet's
       supply note; the ff_cold rows simulate 3.6 V
   * - RV-19
     - The production trim bisects code transitions to 1/128 LSB from single conversions. The .noise
       estimate gives 0.076 LSB rms at the input (ss_hot), so on silicon each bisection step near a
       transition can go the wrong way, which the procedure takes as exact. How far that moves the fitted
       gain errors against the 0.093% trim step is not analysed.
     - minor
     - Not fixed yet. The procedure would repeat each conversion near a transition and take the median.
     - the trim_procedure row and make trim-procedure run on noiseless simulations only; the datasheet
       states the limit
   * - RV-20
     - The power of each block differs from the plan's budget: the MDAC core draws 4.32 mW against 3.3 mW
       after the OTA currents were raised for the extracted settling, and the bias 0.20 mW against 0.35 mW.
     - minor
     - None needed. The total of 5.03 mW meets the 6 mW limit at tt.
     - make power-blocks (runs/power_blocks.txt) and the power row
   * - RV-21
     - The plan's 8 runs of two whole conversions for model_match take about 7.5 CPU-minutes each at tt with
       trtol 1 (a pair converts 4.54 us at about 4100 time points a microsecond), so the row alone would cost
       about 250 CPU-minutes over the four corners, more than the 200 that the whole CI may use.
     - serious
     - Two runs of five conversions a corner, each led in by the input before its share of the list, so every
       input still follows the one before it; about 160 CPU-minutes over the four corners, and the wall time
       of five conversions instead of two. The CI budget stays unmet and is listed.
     - the model_match row at every corner, and the run times that .ci/run prints for each bench
   * - RV-22
     - At the hot crossings the converter draws 6.49 to 6.82 mW (ff_hot_low and ss_hot_fast_rc, 3.0 V,
       125 C), against 4.82 to 5.06 mW before the OTA currents were raised, because the constant-gm current
       runs high there (up to 15.75 uA) and the OTA follows it. The power row holds at tt alone (5.02 mW).
     - minor
     - None needed for the row. The datasheet states the power at the hot crossings.
     - make crossings-converter (runs/crossings_converter.txt) and the bias_live_current rows of make crossings
   * - RV-23
     - On transistors the production trim moves bank A to code 7; clock edges push devices beyond AVDD; fast
       transistors at 3.6 V, 125 C exceed the stated hot-crossing power.
     - minor
     - Documents corrected, circuits unchanged.
     - datasheet and README
   * - SR-1
     - Mode signals that change half a cycle early would tie the OTA outputs together during phase 11.2, lose
       residue 8 and leave D9 at zero, and would end tracking at the start of phase 7.1. Every code would be
       even but within 1 LSB, so no DC row would show it.
     - serious
     - Already handled: switch_ctrl latches each mode while the other phase is high, so a mode acts only from
       the next phase of its own kind. Idle and tracking start in phase 0.1 and tracking ends with phase 7.1.
     - the strobe trace at tt (runs/strobe_trace_tt.txt, vin = 0.2477 V, schematic): bank A's top plate last
       opens 7.51 cycles into the conversion, at the end of phase 7.1, residue 8 stands at +0.43 V in phase 11.2,
       D9 = +1 is taken on it, and the code is 639 against 638.82
   * - SR-2
     - Idle OTA outputs tied to the VCM tap, whose source resistance is at least 25 kohm, would drive the output
       stage's common-mode error current into it and move VCM by hundreds of millivolts.
     - serious
     - Already handled: the idle switches short the two outputs to each other, the CMFB keeps their common mode,
       and only the summing nodes, which draw gate current alone, are held on VCM.
     - the same trace: VCM stays within 1.611 and 1.681 V while the OTA idles from cycle 3 on; in cycles 0 to
       2 of the first conversion after the operating point it reaches 1.91 V while the CMFB pulls the outputs
       down from 3.27 V
   * - SR-3
     - A start-up bench that settles against its own final value passes a bias that stays in its zero-current
       state.
     - serious
     - bias_startup settles against the live current of an operating-point run at the same corner and prints no
       start-up time when the output never reaches it.
     - the bias_startup and bias_live_current rows at every corner, and the known-answer tests of bias_startup
