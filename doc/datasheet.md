# Rajca datasheet

Rajca is a 10-bit, 500 kS/s cyclic analog-to-digital converter for sensor-interface chips on IHP SG13G2. It
converts a differential input of plus or minus 1.0 V with a single switched-capacitor multiplying DAC (MDAC),
which resolves 1.5 bits a half cycle with two comparators at plus and minus Vref/4. The nine decisions of a
conversion are added with one bit of overlap, so comparator offsets up to Vref/4 (250 mV) are corrected
digitally. The residue gain of two is set by a 4-bit capacitor trim on each of the MDAC's two capacitor banks,
chosen once at production test and then held.

The macro contains the analog part (the MDAC core, two comparators, the reference ladder, a constant-gm bias,
the clock generator, the switch drivers and 14 level shifters) on the 3.3 V devices of the PDK, and the
control logic rajca_ctrl on the 1.2 V supply. Only the MDAC core is drawn. The other analog blocks exist as
schematics, and rajca_ctrl as a routed block of the OpenROAD flow, so the macro has no top-level layout yet.

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| VREFP | | 2.15 | | V |
| VREFN | | 1.15 | | V |
| Reference source resistance | | | 10 | ohm |
| Input common mode (VCM) | | 1.65 | | V |
| Differential input, full scale | -1.0 | | 1.0 | V |
| CLK frequency | | 6 | | MHz |
| Sample rate | | 500 | | kS/s |

VCM is made on chip at the midpoint of the reference ladder. The input is verified through a source resistance
of 1 kohm on each side and the clock with 1 ns edges. Larger source resistances were not simulated.

Every figure below comes from one of four corners. Fast transistors at 125 C lie inside the specified range
but outside these corners, and the shortest bench of each block was last run there on the schematic of d17f882
(`make crossings`), before the MDAC core was drawn and its OTA currents raised. The bias current was 6 to 13%
above its 14 uA bound at the hot crossings of that run.

| Corner | Process | AVDD (V) | DVDD (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|---|
| tt | typical | 3.3 | 1.2 | 27 | typical |
| ss_cold | slow | 3.0 | 1.08 | -40 | worst case |
| ss_hot | slow | 3.0 | 1.08 | 125 | worst case |
| ff_cold | fast | 3.6 | 1.32 | -40 | best case |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | logic supply and level-shifter inputs |
| VSS | ground | 0 V | common ground of both supplies |
| VINP, VINN | input | VCM plus or minus 0.5 V | differential input |
| VREFP, VREFN | input | 2.15 V, 1.15 V | reference, 1.0 V differential |
| CLK | input | DVDD | conversion clock |
| RST_N | input | DVDD | asynchronous reset, active low |
| TRIM_A[3:0], TRIM_B[3:0] | input | DVDD | trim codes of banks A and B, static in operation |
| DOUT[9:0] | output | DVDD | corrected code |
| DVALID | output | DVDD | high for one CLK cycle when DOUT is new |
| RAW[17:0] | output | DVDD | the nine decision pairs (hi, lo) of the last conversion, used by the production trim |
| IBIAS2 | output | AVDD | bias current for a second channel, 10 uA nominal |

## Transfer function

The output code is

    DOUT = 512 + sum over k = 1..9 of D(k) * 2^(9-k),   D(k) in {-1, 0, +1},

clamped to 1..1023. Ideally DOUT = 512 + round(vin / LSB), with vin = VINP - VINN and LSB = Vref / 512 = 1.953
mV, so 0 V converts to 512. An input beyond full scale converts to 1 or 1023, and the conversion after it is
not disturbed, because every conversion starts from a reset OTA. The logic testbench shows both on the model
(plus and minus 1.1 and 1.3 V, each followed by an ordinary input), and `make overrange` shows it on
transistors at tt: +1.3 V converts to 1023 and -1.3 V to 1, and the inputs after them (-0.2563 and +0.7254 V)
convert to 381 and 883, as they do after ordinary inputs (runs/overrange.txt, extracted MDAC core, other
blocks schematic).

![Transfer and INL](datasheet_transfer.png)

*Transfer curve and end-point INL of the model at ss_hot over a ramp from -1.05 to +1.05 V at 16 conversions a
code. Model parameters from `signoff sim signoff/rajca.toml model --corner ss_hot` at 410a72a (block runs of
the extracted MDAC core with schematic neighbours), model rerun by `make datasheet-plots`.*

## Timing

A conversion takes 12 CLK cycles. Phase 1 is the high half of CLK and phase 2 the low half, and each is 83.3
ns less the non-overlap gap of the clock generator. Bank A tracks the input from the start of cycle 0 until
the end of phase 7.1, where its top plates open and the input is sampled. In phase 7.2 the sample is
transferred to bank B. From cycle 8 on, bank B amplifies the residue in phase 1 and bank A in phase 2, and the
comparators decide at the end of every phase from 7.2 to 11.2.

rajca_ctrl sets the mode signals (track1_n, track2_n, xfer2, conv1, conv2) half a cycle before the phase that
they qualify, so they have passed the level shifters before that phase starts. DOUT, DVALID and RAW are
registered on the rising CLK edge that starts cycle 1 of the next conversion.

![Conversion timing](datasheet_timing.png)

*The 12-cycle conversion, from a run of rajca_ctrl in Icarus (RTL of 410a72a, testbench
scripts/ctrl_timing_tb.sv, `make datasheet-plots`). Cycle numbers are on top, and D1 to D9 mark the phase ends
at which the decisions are taken.*

| Parameter | Value |
|---|---|
| CLK period | 166.667 ns, 50% duty cycle |
| Conversion time | 12 CLK cycles (2.0 us) |
| Tracking | from cycle 0 to the end of phase 7.1 |
| Sampling instant | early edge of phase 7.1 (CLK fall of cycle 7), 1.26 to 1.84 ns before the main edge |
| Latency | 13 CLK cycles from the start of cycle 0 to the rising edge of DVALID |
| DOUT and RAW | change on that edge, then held for 12 cycles |
| DVALID | high for one CLK cycle from that edge |
| Output timing | valid 10 ns before the next CLK edge of either polarity into 50 fF (flow constraint) |

RST_N is asserted asynchronously and released through a two-stage synchroniser on rising CLK edges. DVALID is
low while RST_N is asserted and stays low until the first whole conversion after reset has finished. The clock
must not be stopped while DVALID is high, because the registered pulse then stays high until the clock runs
again. A stop in mid-conversion is covered by the logic testbench, which sees DVALID low during the stop.

## Performance

The tables below list every row of the specification and of the project as `signoff run` judged it. A row
comes from the model (the real-number model in Icarus, with parameters from block runs of the extracted MDAC
core), from the schematic, from the extracted MDAC core with its neighbours as schematics, from RTL, or from
the OpenROAD flow. The whole-converter rows (adc_dc) simulate every analog block as transistors, with
rajca_ctrl co-simulated from its RTL. Corner "no corner" marks a bench that simulates RTL or runs the flow at
its own Liberty corners (slow 1.08 V and 125 C, fast 1.32 V and -40 C). Stretch rows gate nothing.

<!-- generated by scripts/datasheet_table.py (make datasheet-table) from runs/signoff_table.md, signoff/rajca.limits.toml and signoff/rajca.toml; edit those, not this part -->
Rows of the specification:

| Row | Limit | Value | Unit | Corner | From | Run | Status |
|---|---|---|---|---|---|---|---|
| conversion_typical | at most 1 | 0.4784 | LSB | tt vin=-0.5107 | extracted MDAC core, schematic neighbours | CI of 85727a4 | met |
| conversion_corners | at most 2 | 0.7744 | LSB | ff_cold vin=-0.2563 | extracted MDAC core, schematic neighbours | CI of 85727a4 | met |
| power | at most 6 | 5.0205 | mW | tt vin=0.1289 | extracted MDAC core, schematic neighbours | CI of 85727a4 | met |
| settling | at most 0.5 | 0.2253 | mV | ss_hot | extracted MDAC core, schematic neighbours | CI of 85727a4 | met |
| gain_bank_a | at most 0.1 | 0.07037 | % | ss_hot | extracted MDAC core, schematic neighbours | CI of 85727a4 | met |
| gain_bank_b | at most 0.1 | 0.04715 | % | ss_hot | extracted MDAC core, schematic neighbours | CI of 85727a4 | met |
| trim_codes | at most 0 | 0 | codes | tt temp=25 | extracted MDAC core, schematic neighbours | CI of 85727a4 | met |
| trim_procedure | at most 0 | 0 | codes | tt temp=25 | model | CI of 85727a4 | met |
| phase_margin | at least 60 | 74.141 | deg | ss_hot | schematic | CI of 85727a4 | met |
| cm_phase_margin | at least 45 | 84.776 | deg | ss_cold | schematic | CI of 85727a4 | met |
| ota_gain | at least 80 | 79.361 | dB | ss_hot | extracted MDAC core, schematic neighbours | CI of 85727a4 | missed (stretch) |
| comparator_offset | at most 80 | 28.75 | mV | ff_cold sample 5 | schematic | CI of 85727a4 | met |
| bias_startup | at most 5 | 0.82146 | us | ss_hot | schematic | CI of 85727a4 | met |
| sndr | at least 56 | 60.656 | dB | ss_hot | model | CI of 85727a4 | met |
| model_match | at most 1 | 1 | LSB | tt | model against the extracted MDAC core | CI of 85727a4 | met |
| inl | at most 1 | 0.3276 | LSB | ss_hot | model | CI of 85727a4 | met (stretch) |
| logic_bench | at most 0 | 0 | failures | no corner | RTL | CI of 85727a4 | met |
| logic_reset | at most 0 | 0 | outputs | no corner | RTL | CI of 85727a4 | met |
| flow_violations | at most 0 | 0 | violations | no corner | routed logic, OpenROAD flow | CI of 85727a4 | met |
| flow_setup_slack | at least 0 | 63.345 | ns | no corner | routed logic, OpenROAD flow | CI of 85727a4 | met |
| flow_hold_slack | at least 0 | 0.12279 | ns | no corner | routed logic, OpenROAD flow | CI of 85727a4 | met |

Rows of the project:

| Row | Limit | Value | Unit | Corner | From | Run | Status |
|---|---|---|---|---|---|---|---|
| clock_gap_min | at least 2 | 2.3717 | ns | ff_cold | schematic | CI of 85727a4 | met |
| clock_gap_max | at most 4 | 3.3543 | ns | ss_hot | schematic | CI of 85727a4 | met |
| clock_early_min | at least 1 | 1.2606 | ns | ff_cold | schematic | CI of 85727a4 | met |
| clock_early_max | at most 2 | 1.842 | ns | ss_hot | schematic | CI of 85727a4 | met |
| clock_dac_closure | at most 4 | 2.0395 | ns | ss_hot | schematic | CI of 85727a4 | met |
| clock_settling_window | at least 71 | 77.306 | ns | ss_hot | schematic | CI of 85727a4 | met |
| clock_strobe_after_early | at least 0 | 0.24655 | ns | ff_cold | schematic | CI of 85727a4 | met |
| clock_strobe_before_main | at least 0.4 | 0.72997 | ns | ff_cold | schematic | CI of 85727a4 | met |
| clock_decision_before_dac | at least 0 | 2.1643 | ns | ff_cold | schematic | CI of 85727a4 | met |
| clock_hold | at least 2 | 2.8889 | ns | ff_cold | schematic | CI of 85727a4 | met |
| clock_sum_top_skew | at most 0.1 | 0.39272 | ns | ss_hot | schematic | CI of 85727a4 | missed |
| clock_strobe_width | at least 4 | 7.4027 | ns | ff_cold | schematic | CI of 85727a4 | met |
| clock_decisions | at most 0 | 0 | decisions | tt | schematic | CI of 85727a4 | met |
| switch_decode | at most 0 | 0 | drives | tt | schematic | CI of 85727a4 | met |
| switch_closure | at most 4 | 2.3199 | ns | ss_hot | schematic | CI of 85727a4 | met |
| switch_edge | at most 1 | 0.96351 | ns | ss_hot | schematic | CI of 85727a4 | met |
| switch_glitch | at most 10 | 0.030416 | % | ff_cold | schematic | CI of 85727a4 | met |
| switch_top_lead | at least 0 | 1.0492 | ns | ff_cold | schematic | CI of 85727a4 | met |
| comp_decision | at most 4 | 2.3867 | ns | ss_hot | schematic | CI of 85727a4 | met |
| comp_dout | at most 4 | 2.6595 | ns | ss_hot | schematic | CI of 85727a4 | met |
| comp_aperture | at most 0.4 | 0.32812 | ns | ss_hot | schematic | CI of 85727a4 | met |
| comp_ladder_current | at most 10 | 8.3542 | uA | ff_cold | schematic | CI of 85727a4 | met |
| comp_tap_kick | at most 25000 | 301 | uV | ss_hot | schematic | CI of 85727a4 | met |
| ota_swing_gain | at least 72 | 76.887 | dB | ss_hot | schematic | CI of 85727a4 | met |
| settle_step | at least 1.98, at most 2.02 | 1.9968 | V | ff_cold | extracted MDAC core, schematic neighbours | CI of 85727a4 | met |
| bias_live_current | at least 6, at most 14 | 7.4859 | uA | ss_cold | schematic | CI of 85727a4 | met |
| conversion_rounding | at most 0.5 | 0.4608 | LSB | tt vin=0.5009 | extracted MDAC core, schematic neighbours | CI of 85727a4 | met |
| strobe_shift | at most 50 | 19.618 | mV | ff_cold vin=-0.9613 | extracted MDAC core, schematic neighbours | CI of 85727a4 | met |
<!-- end of the part generated by scripts/datasheet_table.py -->

The trim_procedure figure holds on the model only (see Production trim).

Two rows are missed. clock_sum_top_skew misses its 0.1 ns at every corner, and the stretch row ota_gain
reaches 79.36 dB at ss_hot against 80 dB. model_match is met at every corner: the model's codes differ from the
transistors' by at most 1 LSB (tt and ss_hot, at -0.5107 V) and by none at ss_cold and ff_cold.

![Spectrum](datasheet_spectrum.png)

*Spectrum of the model's coherent -1 dBFS sine at ss_hot, 4096 samples with 401 cycles, no window. Same model
run as the transfer curve (parameters from `signoff sim signoff/rajca.toml model --corner ss_hot` at 410a72a,
rerun by `make datasheet-plots`).*

![MDAC settling](datasheet_settling.png)

*Full-scale residue step of bank A from -1 V to +1 V at ss_hot, extracted MDAC core with the bias, ladder,
comparators and clock path as schematics. The deck of `signoff sim signoff/rajca.toml mdac_settle --corner
ss_hot` at 410a72a, rerun by `make datasheet-plots` with its output written out. The right plot shows the
distance from the value at the end of the phase, with the 70 ns point and the 0.5 mV limit.*

### Offsets and model parameters

No offset is trimmed, so the offsets below are those of the untrimmed converter. They are the parameters that
the model bench derives from its block runs at ss_hot, the worst corner of the last CI (`signoff sim
signoff/rajca.toml model --corner ss_hot` at 410a72a, recorded in runs/model_ss_hot.txt). Output offsets are
differential at the OTA output. The comparator trip offsets are those of the schematic without mismatch, found
by bisection to 0.5 mV.

| Parameter | Value | Block run |
|---|---|---|
| Comparator hi, trip offset from +Vref/4 | +1.75 mV | comp_offset |
| Comparator lo, trip offset from -Vref/4 | -1.75 mV | comp_offset |
| Transfer gain | 0.99957 | mdac_gain, held trim |
| Transfer offset | +0.146 mV | mdac_gain, held trim |
| Bank A residue gain | 1.998606 (-0.070%) | mdac_gain, held trim |
| Bank A residue offset | +0.158 mV | mdac_gain, held trim |
| Bank B residue gain | 1.999594 (-0.020%) | mdac_gain, held trim |
| Bank B residue offset | -0.588 mV | mdac_gain, held trim |
| Fraction of a step left after 70 ns | 1.13e-4 | mdac_settle |
| Input-referred noise, estimate | 148 uV rms (0.076 LSB) | .noise of the MDAC core |

The bank offsets are taken from residues at D = +1 only, so they carry the OTA's finite-gain error on the DAC
term as well. With mismatch, the largest comparator trip offset over 30 fixed-seed samples at each corner is
28.75 mV (ff_cold, sample 5, schematic, CI of 85727a4), well inside the 250 mV that the redundancy corrects.

### Noise

The noise figure is an estimate from a .noise analysis, because ngspice has no periodic noise analysis and its
devices are silent in transient. The drawn MDAC core in its amplify configuration, with bank B sampling, gives
257 uV rms of differential output noise from 1 kHz to 10 GHz at ss_hot (the .noise block run of the model
bench at ss_hot, 410a72a). Every residue carries this noise, and residue k reaches the input through a gain of
2^k, so the input-referred noise is the output noise divided by the square root of 3, which is 148 uV rms. The
estimate leaves out the transfer phase, the kT/C noise of the tracking bank and the comparators. The model
adds it to every sample, so the SNDR of the sndr row includes it.

### Power by block

Average power of each block over one whole conversion at tt, 3.3 V and 27 C, with vin = 0.1289 V. Each block's
supply pins are fed through their own 0 V sources in an otherwise unchanged whole-converter run (`make
power-blocks` at cc4ee28, recorded in runs/power_blocks.txt, extracted MDAC core, other blocks schematic). The
reference column is the power that VREFP and VREFN deliver together. VREFN takes current back from the ladder
and the DAC, so its own share is negative.

| Block | AVDD (uW) | DVDD (uW) | Reference (uW) | Total (uW) |
|---|---|---|---|---|
| MDAC core (OTA, CMFB, both banks) | 4318.9 | | 1.0 | 4319.9 |
| switch_ctrl (switch drivers) | 319.0 | | | 319.0 |
| bias, both outputs | 199.7 | | | 199.7 |
| clock_gen | 136.0 | | | 136.0 |
| comparators, two | 34.3 | 0.03 | | 34.3 |
| level shifters, fourteen | 12.8 | 0.11 | | 12.9 |
| ref_ladder | | | 6.7 | 6.7 |
| all blocks | 5020.7 | 0.14 | 7.7 | 5028.5 |

The sources of the run deliver 5029.9 uW in all. The 1.4 uW beyond the blocks are the share of the input and
clock sources and the loss in the source resistors of the reference. The control logic is co-simulated as RTL
and draws no power in the run. The power row of the specification (5.021 mW, CI of 85727a4) differs by 0.2%.
This run keeps ngspice's trtol at 7 (`set xtrtol=7`, as adc_dc had it at 410a72a, and no longer has) and uses
ngspice's own sparse solver, because KLU finds the operating point singular with the 0 V sources in.

The power row of the specification holds at tt alone. At the hot crossings the whole converter draws more,
because the constant-gm bias current rises there: 6.49 mW at ff_hot_low (fast, 125 C, 3.0 V) and
6.82 mW at ss_hot_fast_rc (slow transistors with fast passives, 125 C, 3.0 V), each over the 8 inputs of
conversion_corners (`make crossings-converter` at b67deb5, runs/crossings_converter.txt, extracted MDAC core,
other blocks schematic). The power is highest with fast transistors at 3.6 V and 125 C, which these runs do not
include. At the other signed-off corners the adc_dc runs of the CI of 85727a4 print 3.49 to
3.50 mW at ss_cold, 4.96 mW at ss_hot and 5.62 mW at ff_cold (3.6 V), where no row judges them.

## Production trim

The trim codes are chosen once for each part at production test, at 25 C and AVDD = 3.3 V, and then held on
TRIM_A and TRIM_B across supply and temperature. The procedure (scripts/trim_procedure.py) needs only what a
tester has: it sets both trim codes, applies a DC differential input and reads DOUT. A gain error of a bank
shows as a step in the codes at a comparator threshold. The step of bank B is weighted twice at the stage 1
thresholds (plus and minus Vref/4 at the input), and that of bank A at the stage 2 thresholds (plus and minus
Vref/8). The procedure measures code transition levels on both sides of these four thresholds, fits a model of
the cyclic conversion to them, and turns each bank's gain error into a code.

| Step | Conversions | What the tester does |
|---|---|---|
| locate | about 44 | finds each stage 1 threshold to 0.5 LSB by bisection, comparing bank B at codes 0 and 15 |
| transitions | about 88 | brackets 8 code transitions, 6 LSB below and above each threshold, and bisects each to 1/128 LSB |
| fit | none | gain errors of both banks, by least squares |
| second pass | about 88, only when a code moves | the same transitions at the predicted codes, which give each bank's own trim step |

The DC source must therefore be settable in steps of about 15 uV (1/128 LSB). The procedure stops with an
error instead of choosing codes when a conversion is missing or more than 32 LSB from ideal, when codes fall
as the input rises, when the transitions do not fit the model within 0.25 LSB, or when a bank needs a code
outside 0 to 15. One code moves the gain by 0.0808% in the design and by 0.093% on the drawn core. Code 0
gives +0.66% and code 15 gives -0.56%, and the held codes of this design are 8 (bank A) and 7 (bank B).

The procedure expects a converter that repeats its codes. It has been run only on noiseless simulations. On
the model of the extracted core at tt and 25 C it keeps the held codes (trim_procedure row, CI of 85727a4),
and on the extraction of 06165e1 it did so in 220 conversions. On silicon, noise makes the codes near a
transition vary, and the procedure does not yet repeat conversions to average it. On the transistor converter
the procedure chooses code 7 for bank A instead of the held 8, because the code step at a threshold follows the
bank's DAC weight, which on the drawn core lies below its gain less one, and the procedure takes the two as
equal.

## Supply voltage and gate oxide

The analog blocks use the thick-oxide sg13_hv transistors of the PDK. The SG13G2 Process Specification (Rev.
1.2, section 2.4, HV-NMOS, and section 2.5, HV-PMOS) rates them for a gate-source voltage of at most 3.3 V at
27 C, at gate lengths of at least 0.6 um (NMOS) and 0.5 um (PMOS). Every HV device whose gate can see the full
AVDD has at least that length. `make gate-lengths` on the schematic of 410a72a lists 785 HV devices, and the
28 shorter ones (0.45 um) are the input NMOS of the level shifters, whose gates swing to DVDD only.

At AVDD = 3.6 V, the top of the specified range, these gates see 0.3 V more than the rating. The converter was
simulated there (ff_cold), but the process specification gives no rating above 3.3 V and no lifetime was
estimated, so operation above 3.3 V is outside the device rating.

Transients go further at every supply. At each clock edge the internal nodes of clock_gen_early and
clock_gen_gap dip below ground, and the comparators' da and db rise above AVDD when the strobe rises, so some
devices briefly see more than AVDD between gate and source or between drain and source. No lifetime was
estimated for these transients.

## Layout

![MDAC core layout](mdac_core_layout.png)

*The drawn MDAC core (layout), from `make layout-png` at a2780ed, the last commit that changed the drawing.*

The MDAC core measures 500 x 425 um. The OTA lies under the two capacitor banks, which mirror each other about
its input axis, with the CMFB to its right and the idle switches between the banks. It is DRC clean with the
PDK's KLayout deck and matches its schematic in LVS (364 devices, CI of 85727a4). Every bench that contains
the core simulates its Magic extraction, with each transistor's fingers merged into one device.
