# Rajca

Rajca is a hard macro for automotive and industrial sensor-interface chips on IHP SG13G2. It is a 10-bit,
500 kS/s cyclic (algorithmic) analog-to-digital converter that runs from a 3.0 to 3.6 V analog supply at
-40 to 125 C. One switched-capacitor multiplying DAC (MDAC) resolves every bit with 1.5-bit-per-cycle
redundancy, so comparator offsets up to Vref/4 are corrected digitally. The residue gain of two is set by a
4-bit capacitor trim on each of the two capacitor banks, chosen once at 25 C and 3.3 V and then held.

```
 VINP/VINN --> [bank A]--+                        +--> [comparator hi] --+
                         +--> [OTA + SC CMFB] ----+                      +--> [switch_ctrl] --> bank switches
               [bank B]--+                        +--> [comparator lo] --+          ^
                                                              ^          |          |
 VREFP/VREFN --> [ref_ladder: VCM, +-Vref/8 taps] ------------+          +--> [rajca_ctrl] --> DOUT, DVALID, RAW
                                                                                    |
 [bias: constant-gm, two 10 uA outputs]      CLK --> [level_shifter] --> [clock_gen] --> phases, strobe
```

Every analog block is a hand-written SPICE subcircuit on the kit's sg13_hv devices, cap_cmim capacitors
and rppd resistors (spice/). The conversion control is synthesisable SystemVerilog (rtl/) on the 1.2 V supply.
The [Rajca datasheet](doc/datasheet.md) describes the macro for its users, with every row's figure and its source.

## Results

The table below is from the CI run of a clean clone of commit 85727a4 (`bash .ci/run`), whose full table is
recorded in runs/signoff_table.md. The MDAC rows (settling, both gains, trim codes, the OTA's DC gain) and
every conversion simulate the extraction of the drawn core with merged fingers; the other blocks are
schematics. Every row was met except the skew of the summing switches and the stretch row ota_gain, and
signoff/pending lists the skew with the parts that are not built or not run yet.

| Row | Limit | Worst | Unit | Where | From |
|---|---|---|---|---|---|
| conversion_typical | at most 1 | 0.478 | LSB | tt vin=-0.5107 | extracted core |
| conversion_corners | at most 2 | 0.774 | LSB | ff_cold vin=-0.2563 | extracted core |
| power | at most 6 | 5.021 | mW | tt vin=0.1289 | extracted core |
| settling | at most 0.5 | 0.225 | mV | ss_hot | extracted core |
| gain_bank_a | at most 0.1 | 0.0704 | % | ss_hot | extracted core |
| gain_bank_b | at most 0.1 | 0.0472 | % | ss_hot | extracted core |
| trim_codes | at most 0 | 0 | codes | tt, 25 C | extracted core |
| trim_procedure | at most 0 | 0 | codes | tt, 25 C | model of the extracted core |
| phase_margin | at least 60 | 74.1 | deg | ss_hot | schematic loop |
| cm_phase_margin | at least 45 | 84.8 | deg | ss_cold | schematic loop |
| ota_gain (stretch) | at least 80 | 79.36 | dB | ss_hot | extracted core, missed |
| comparator_offset | at most 80 | 28.75 | mV | ff_cold sample 5 | schematic |
| bias_startup | at most 5 | 0.821 | us | ss_hot | schematic |
| sndr | at least 56 | 60.66 | dB | ss_hot | model of the extracted core |
| model_match | at most 1 | 1 | LSB | tt, ss_hot (0 at ss_cold and ff_cold) | model against the extracted core |
| inl (stretch) | at most 1 | 0.328 | LSB | ss_hot | model of the extracted core |
| logic_bench | at most 0 | 0 | failures | | RTL around the model |
| logic_reset | at most 0 | 0 | outputs | | RTL |
| flow_violations | at most 0 | 0 | violations | slow and fast | routed logic |
| flow_setup_slack | at least 0 | 63.35 | ns | slow | routed logic |
| flow_hold_slack | at least 0 | 0.123 | ns | fast | routed logic |
| clock_sum_top_skew | at most 0.1 | 0.393 | ns | ss_hot | schematic, pending |

The four planted faults were caught. The run took 4943 s of wall time and 565 CPU-minutes (33742 s user,
165 s system) on 8 cores, against the 200 CPU-minutes and 30 minutes that CI aims at; the whole-converter
runs of adc_dc and model_match take most of it (the run times that .ci/run printed: model_match 284.6, adc_dc
154.9, trim_search 88.5, model 78.9 and comp_offset 74.3 minutes, with up to 16 simulations sharing the 8
cores). The clean-clone CI of 48d6956 printed the same worst figures, but took 7858 s and 936 CPU-minutes on a
more loaded machine, past the 7200 s that CI gets; since then the benches share their common block runs and
adc_dc and model_match run at trtol 3 (signoff/pending, ci_cpu_time). signoff/mdac_core.toml signs off the
drawn core itself (DRC, LVS, extraction, and core_settling at ss_hot on Magic's own netlist, 0.0047 mV in the CI
of 85727a4).

Outside CI, `make crossings` (runs/crossings.txt) was last run at d1763a2 with the drawn core, `make overrange`
(runs/overrange.txt) at tt, and `make power-blocks` (runs/power_blocks.txt) at cc4ee28. `make
crossings-converter` (runs/crossings_converter.txt) at b67deb5 and `make trim-mismatch` (runs/trim_mismatch.txt)
at b4e9d64 were run with the drawn core too: 16 conversions at the hot crossings within 0.48 LSB, and 29 of 30
mismatch samples choosing codes 7 or 8 and 6 or 7, with one stopped by a collapsed time step. The strobe trace of
one conversion at tt (runs/strobe_trace_tt.txt, made by scripts/strobe_trace.py) is from the schematic, before the core was drawn.

## Layout

The MDAC core is drawn by one gdstk script, layout/mdac_core.py, which places the kit's own PCells and draws
every wire by hand-placed straight tracks (`make layout` writes build/gds/mdac_core.gds). The OTA lies turned
under the two capacitor banks, which mirror each other about its input axis, with the CMFB to its right and
the idle switches between the banks. Each bank holds its Cs, Cf and least-unit arrays in common-centroid rows
inside a ring of shorted dummies. Its channel keeps the summing and top plate tracks between grounded shields,
away from the outputs, and a reference track between each input and its sampling bottom plate.

![MDAC core layout](doc/mdac_core_layout.png)

signoff/mdac_core.toml checks the drawn core: the kit's KLayout DRC with no error, a Magic and netgen LVS
match of 364 devices against spice/mdac_core.sp and its three subcircuits, and Magic's capacitance
extraction. The core measures 500 x 425 um (212,700 um2). `make extract` writes that extraction and a copy
with the fingers of every transistor merged into one device (scripts/merge_fingers.py), which every bench of
signoff/rajca.toml simulates in place of the schematic, because Magic's 1154 separate fingers made each run
2.3 times slower. The figure is made by `make layout-png` (scripts/layout_png.py) from the drawing of the
commit that it belongs to.

## Control logic implementation

rajca_ctrl is taken to a routed GDS by the stock OpenROAD-flow-scripts flow for ihp-sg13g2. flow/run.sh
runs it on two threads with the configuration flow/config.mk and the constraints flow/constraint.sdc, and keeps
every output in its work folder (build/flow by default). The RTL is read through the slang frontend, because
the Yosys reader rejects a function that returns a value. Placement, the clock tree and timing repair see both
Liberty corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), with a derate of 5% early and late on every
cell and net. The constraints come from the clock and decision budgets of the converter.

| Constraint | Value | Reason |
|---|---|---|
| CLK period | 166.667 ns | 6 MHz conversion clock |
| dh, dl input delay | 2 ns min, 20 ns max, from both CLK edges | a new decision reaches the logic no sooner than 2 ns after the edge that samples the old one (clock_hold); the strobe and 4 ns of comparator delay fit in 20 ns |
| output delay | 0 ns min, 10 ns max, from both CLK edges | each output passes a level shifter (5 ns) or the macro edge within half a cycle |
| load of the mode outputs | 10 fF | one level-shifter input and its wire |
| load of DOUT, DVALID, RAW | 50 fF | pins at the macro edge |
| RST_N | false path | asynchronous, released through a two-stage synchroniser |

The flow bench of signoff/rajca.toml runs flow/run.sh and prints three figures from the flow's own metrics.
scripts/flow_figures.py reads them, and fails when a report is missing or unreadable, when the final timing did
not load both corners, or when the final SDC lost the derate.

| Figure | Source | Result |
|---|---|---|
| violations | detailed-route DRC count plus antenna nets after routing | 0 |
| setup_slack_ns | worst setup slack, both corners | 63.35 ns (dh and dl into the falling-edge registers, slow) |
| hold_slack_ns | worst hold slack, both corners | 0.12 ns (rst_meta to rst_sync_n, fast) |

The run took 84 s of wall time. The flow's own `make lvs` is not run, because the installed platform names no
LVS deck and the target only reports that LVS is not supported. The kit's minimal KLayout deck (`make drc` of
the flow) was run once on the block and reports only the 15 global density and coverage rules, which apply to
the filled chip, so it is not part of the figures.

## Operation

A conversion takes 12 CLK cycles at 6 MHz. Bank A tracks the input for seven cycles and then passes the
sample to bank B. From then on the banks alternate, one amplifying the residue while the other samples it,
and the two comparators decide at the end of every half cycle. The control logic adds the nine decisions
with one bit of overlap,

    code = 512 + sum over k = 1..9 of D(k) * 2^(9-k),   D(k) in {-1, 0, +1},

and registers DOUT with a one-cycle DVALID pulse on the rising CLK edge that starts cycle 1 of the next
conversion (13 cycles of latency). The ideal code is 512 + round(vin / LSB) with LSB = Vref / 512 = 1.953 mV,
so 0 V converts to 512 and the codes run from 1 to 1023. An input beyond full scale clips to code 1 or 1023,
and the next conversion starts again from a reset OTA, so it is not disturbed. RST_N is asynchronous and holds
DVALID low, and DVALID stays low until the first whole conversion after reset.

| Port | Direction | Level | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | logic and level-shifter inputs |
| VSS | ground | 0 V | common ground |
| VINP, VINN | input | 1.65 V plus or minus 0.5 V | differential input, plus or minus 1.0 V full scale |
| VREFP, VREFN | input | 2.15 V, 1.15 V | reference, from a source of 10 ohm or less |
| CLK | input | DVDD | 6 MHz conversion clock |
| RST_N | input | DVDD | asynchronous reset, active low |
| TRIM_A[3:0], TRIM_B[3:0] | input | DVDD | held trim codes of banks A and B |
| DOUT[9:0] | output | DVDD | corrected code |
| DVALID | output | DVDD | high for one CLK cycle per conversion |
| RAW[17:0] | output | DVDD | the nine decisions (hi, lo) of the last conversion, for production trim |
| IBIAS2 | output | AVDD | 10 uA bias current for a second channel |

The HV devices are rated for 3.3 V between gate and source. Every device whose gate sees the full AVDD is
at least 0.6 um (NMOS) or 0.5 um (PMOS) long, and an AVDD of 3.6 V exceeds that rating, as the fast corner
of the specification requires. `make gate-lengths` lists every HV device with its length. Transients go further
at every supply. At each clock edge the internal nodes of clock_gen_early and clock_gen_gap dip below ground,
and the comparators' da and db rise above AVDD when the strobe rises, so some devices briefly see more than
AVDD between gate and source or between drain and source. No lifetime was estimated for these transients.

## Production trim

The trim codes are chosen once at 25 C and 3.3 V by scripts/trim_procedure.py, which sees the converter only
through DC conversions at given trim codes, as a tester does. With a residue gain of exactly two the codes are
continuous across every comparator threshold. A gain error of a bank leaves a step there instead, which is
weighted twice as much for bank B at the stage 1 thresholds (plus and minus Vref/4 at the input) and twice as
much for bank A at the stage 2 thresholds (plus and minus Vref/8 at the input, where residue 1 reaches
Vref/4). The procedure measures code transition levels on both sides of these four thresholds and fits a
model of the cyclic conversion to them, which gives the gain error of each bank at the codes used. The trim
codes follow from the capacitor ratio of the trim, with a step of 0.0808% a code.

| Step | Conversions | What it does |
|---|---|---|
| locate | about 44 | each stage 1 threshold by bisection to 0.5 LSB, from the sign of the code difference between bank B at codes 0 and 15, which is large and negative only above the threshold |
| transitions | about 88 | the input level of 8 code transitions, 6 LSB below and above each threshold, each bracketed within 4 LSB and bisected 9 times, to 1/128 LSB |
| fit | none | gain errors of both banks, an offset for odd and even codes, a global gain and a residue offset, by least squares |
| second pass | about 88, only when a code moves | the same transitions at the predicted codes, which give each bank's own trim step; the code nearest two on that line is taken |

Half a trim step is 0.04%. tests/test_trim_procedure.py runs the procedure on an ideal cyclic converter in
Python with known bank gains above and below two, with and without comparator offsets up to Vref/8 and residue
offsets up to 2 mV, and on garbled and missing conversions. A check of 300 random cases outside the tests,
which is not kept, found the estimate within 0.05% of the true gain error with such offsets, so a bank close to
the middle between two codes can get the neighbouring code.

Every conversion must return an integer code from 1 to 1023 within 32 LSB of ideal, codes must rise with the
input inside each transition search, the code difference between the two bank B codes must stay within
9 LSB, and the transitions must fit the model within 0.25 LSB with a global gain within 1%. Otherwise the
procedure stops with an error, as it does when a bank needs a code outside 0 to 15. `--nominal` takes the stage 1
thresholds at plus and minus Vref/4 and saves the locate step.

`make trim-procedure` runs the procedure from the held codes on the transistor converter, one adc_dc run
through `signoff sim` for each conversion with the trim codes and 25 C given as parameters of the run, two at a
time. At about 3.5 CPU-minutes a conversion this takes about 4 hours. The run folders are kept in
build/trim_procedure/.

The bench `trim_procedure` (benches/trim_procedure.py) runs the same procedure from the held codes on the
real-number model of the next section, at tt, 25 C and 3.3 V. The model is parameterised for any pair of trim
codes from five block runs on the extracted core, two at a time: mdac_gain with both banks at code 0, at code 15
and at the held codes, mdac_settle and comp_offset. The runs at codes 0 and 15 are trim_search's runs at those
codes, run once for both benches. A set trim bit joins its units to Cf, so 1/(gain - 1) of
each bank, which is Cf over Cs, is interpolated linearly in its own code between the runs at 0 and 15, and so is
the offset. The run at the held codes gives the transfer parameters and checks the interpolation. Settling and
thresholds are derived as in the model bench. The noise is left out, because the procedure bisects to
1/128 LSB and expects a converter that repeats its codes, as adc_dc does. Each conversion is one Icarus run of
a single DC conversion (a ramp from vin to vin), which takes about 12 ms, so the bisections are run as the
procedure asks for them. The conversions are listed in conversions.txt of the run folder.

The bench stops with an error when a block run fails or prints no finite residue, when a bank's trim step
between codes 0 and 15 is outside 0.5 to 2 times the nominal 0.0808%, when the interpolated gain of either bank
is more than a quarter step (0.02%) from the run at the held codes, or when the procedure refuses its estimate.

| Figure | Meaning |
|---|---|
| code_error | larger distance of the chosen codes from the held codes, the figure of the trim_procedure row |
| best_code_a, best_code_b | codes that the procedure chose |
| error_a_pct, error_b_pct | gain errors that the procedure measured at the held codes |
| conversions | conversions that the procedure used |
| model_code_a, model_code_b | code whose interpolated gain is nearest two, for comparison |
| step_a_pct, step_b_pct | trim step a code between the runs at 0 and 15 |
| held_gain_a_diff_pct, held_gain_b_diff_pct | interpolated gain at the held code less that of the held run |
| held_offset_a_diff_mv, held_offset_b_diff_mv | the same for the offset |

On the extraction of commit 06165e1 (`signoff sim signoff/rajca.toml trim_procedure --corner tt --at temp=25`,
extracted core) the first pass measured -0.042% (bank A) and -0.023% (bank B) at the held codes and, with the
design step, moved bank A to code 7. The second pass measured the drawn step, 0.093% a code against the design's
0.0808%, and kept codes 8 and 7 in 220 conversions, so code_error is 0. The model's bank lines also give 8 and
7, and the interpolation is within 0.01% of the held run.

The trim_procedure figure holds on the model only. On the transistor converter the procedure chooses code 7 for
bank A instead of the held 8, because the code step at a threshold follows the bank's DAC weight, which on the
drawn core lies below its gain less one, and the procedure takes the two as equal. The model ties each bank's
DAC weight to its gain, so the trim_procedure row cannot show this.

## Model

The real-number model rtl/rajca_model.sv stands in for the analog part around rajca_ctrl in Icarus. It is
driven by CLK and the same mode signals as the transistors, and at the end of every phase it computes the
OTA output that the comparators see. The decisions dh and dl follow 3 ns after the CLK edge, after
rajca_ctrl has captured the ones before.

| Phase | OTA output at the end of the phase |
|---|---|
| bank A tracks, or bank B is reset | 0 (VCM) |
| transfer (xfer2) | transfer_gain * (vin + noise) + transfer_offset, settling from 0 |
| bank B (conv1) or bank A (conv2) amplifies | gain * r - (gain - 1) * D * vref + offset, settling from the last output r |

Every output stops short of its target by settle_left times its step. D is +1 above threshold_hi, 0 above
threshold_lo and -1 below. The noise is drawn once a sample from $dist_normal with a fixed seed.

The bench `model` (benches/model.py) takes each parameter from block runs at the corner, at most three at
once, and passes them to the model as plusargs. A parameter that a run does not print stops the bench. The
block runs are shared with model_match at the same corner: each is run once in a signoff run, by the bench
that asks first (see Shared runs).

| Parameter | Block run | Derivation |
|---|---|---|
| transfer_gain, transfer_offset | mdac_gain, held trim | the two transfers of 0.5 V and 1.0 V |
| gain_a, offset_a, gain_b, offset_b | mdac_gain, held trim | straight line through each bank's three residues at D = +1 |
| settle_left | mdac_settle | (final - early) / (final - held) of bank A's 2 V step at 70 ns |
| threshold_hi, threshold_lo | comp_offset | plus and minus Vref/4 with each comparator's trip offset |
| noise_rms | .noise of the drawn core as in ota_loop's extracted copy, amplify phase | sampled output noise over the square root of 3 |
| vref | none | 1.0 V |

The noise is an estimate, because ngspice has no periodic noise analysis. It counts the amplify phase's
output noise on every residue, each referred to the input by its gain of 2^k, and leaves out the transfer
phase, the kT/C of the tracking bank and the comparators. The model then converts a coherent -1 dBFS sine of
4096 samples at 401 cycles, and a ramp from -1.05 to +1.05 V at 16 conversions a code. sndr_db counts every
bin but DC and the signal as noise and distortion. inl_lsb is the largest end-point INL of the ramp's code
histogram over codes 2 to 1022.

The model leaves out the curvature of each bank's gain (bank_fit_mv prints the largest residue off the
straight line), a DAC term that differs from gain - 1 (with D = +1 alone it is carried in the offset), the
dependence of settling on the step size and on the bank, comparator mismatch, noise and metastability, the
input's tracking bandwidth and the sampling instant at the early edge, and any load on the reference.

The bench `model_match` (benches/model_match.py) compares the model with the transistors on the 8 DC inputs of
conversion_corners, converted back to back so that a decision left over from one conversion shows in the next.
Each input is converted on transistors right after the one before it in the row's list, and the first input
after the last. Two runs of benches/model_match.sp convert five inputs each on the whole converter: the input
before the run's share of the list (from reset, only to lead in), then four inputs of the list. The runs keep
the sources, options and step limit of adc_dc, and each input steps in the middle of phase 1 of cycle 10 of
the conversion before it, far from any sampling edge. The two runs and the model's block runs share one pool of
4 workers (MODEL_MATCH_WORKERS sets another number); the block runs are those of the model bench at the same
corner, run once for both benches. The model then converts the last input and the whole list
after it in one Icarus run, one DC level a conversion, so that every input follows the same input as on
transistors. It converts without its noise estimate, because the transistors' transient has no noise, so the
noise run is left out. The bench stops with an error when any run fails, or when a code is missing, is not an
integer from 1 to 1023, was converted from another input, or comes from a DVALID pulse that is not one
conversion after the one before.

| Figure | Meaning |
|---|---|
| diff_lsb | largest code difference over the 8 inputs, the figure of the model_match row |
| lead_diff_lsb | the same for the two lead-in conversions, which start from reset on transistors and follow another input in the model |
| points_per_us | time points per simulated microsecond, mean of the two transistor runs |
| cpu_s | CPU time of every ngspice run that the bench made itself; a shared block run counts in the bench that made it |

The plan had 8 runs of two conversions, for the wall time of two conversions. With trtol at 1, as the decks had
it then, such a pair takes about 7.5 CPU-minutes at tt, so the row would cost about 250 CPU-minutes over the four
corners, against about 160 for two runs of five, whose wall time is that of five conversions. adc_dc and
model_match now run at trtol 3, with a quarter fewer time points (doc/failures/adc_timestep.md).

## Logic testbench

The bench `logic` (benches/logic.sh with benches/logic_tb.sv) runs rajca_ctrl around the model at its ideal
parameters: bank gains of two, a transfer gain of one, no offsets, no settling error, thresholds at plus and
minus Vref/4 and no noise. Every word must then carry exactly the ideal code 512 + round(vin / LSB), clamped
to 1..1023. An input within 0.01 LSB of a code boundary has no exact expected code, so the bench counts it as
a failure.

The 24 inputs are converted back to back, and each has a D9 other than the one before it, so that a D9 left
over from the previous conversion shows in the code. They are a sequence through every change of D9, an input
beyond each end of full scale (plus and minus 1.1 V) followed by an ordinary input, and the eight inputs of
conversion_corners with 0.4831, -0.0347, 0 and plus and minus 1.3 V.

Reset is first asserted with the clock stopped and held for 30 cycles with the clock running. After the
inputs it is asserted again during a DVALID pulse, and the clock is later stopped in mid-conversion for
20 cycles. DVALID must be low while reset is asserted or the clock is stopped, and until the first whole
conversion after reset, whose code is checked. Because DVALID is registered, a clock that stops during the
pulse holds it high, so the bench does not stop the clock there.

| Figure | What it counts |
|---|---|
| failures | wrong or missing codes, DVALID while held low or with no conversion pending, a D9 equal to the one before, inputs near a code boundary |
| reset_unknowns | output bits at X or Z in reset with the clock stopped, and at every change of an output after that |
| conversions | words checked |

## Use

The project needs the sign-off tool `signoff`, ngspice 45 with Verilator co-simulation (d_cosim), Icarus
Verilog, Python 3 with KLayout's Python module (for the kit's PCells), and the IHP SG13G2 kit under $PDK_ROOT.
`make test` installs the Python packages of requirements.txt (pytest, NumPy and gdstk). The datasheet plots
(`make datasheet-plots`) also need matplotlib (`python3 -m pip install matplotlib`), which neither the tests
nor CI import, and Icarus Verilog. `.ci/run` installs
through apt whatever of make, g++, pip, ngspice, Verilator and Icarus the machine lacks, and stops with a
message for a tool that no package serves, such as `signoff` or KLayout's Python module. Only SIGNOFF PASS,
the last line of `signoff run`, means signed off. SIGNOFF OPEN means that every failing item is on the pending
list.

    make convert VIN=0.25      # one DC input on transistors at the typical corner, prints the code
    make test                  # the project's own tests

`make convert` builds the verilated control logic and runs the whole converter through `signoff sim`.
`bash .ci/run` installs the packages, builds, runs `make test` and `make extract`, and then `signoff run` on
every configuration in signoff/ at once, printing each one's output when all have ended. It then prints the run
time of each bench, summed over its simulator runs from the run folders (scripts/bench_time.py, with the shared
runs under `shared`), and the CPU time of the whole run.

| Target | What it does |
|---|---|
| `make rtl` | verilates rtl/ into the shared library that ngspice's d_cosim loads |
| `make logic` | the logic testbench, rajca_ctrl around the ideal model in Icarus, in build/logic |
| `make flow` | rajca_ctrl through the stock OpenROAD flow into build/flow, and its three figures |
| `make signoff` | `signoff run signoff/rajca.toml`, on the extraction that `make extract` writes |
| `make crossings` | the shortest block benches at the corner crossings, recorded in runs/crossings.txt |
| `make crossings-converter` | the whole converter at ff_hot_low and ss_hot_fast_rc on the inputs of conversion_corners, recorded in runs/crossings_converter.txt |
| `make trim-mismatch` | the best trim code of each bank for 30 fixed-seed mismatch samples at tt, recorded in runs/trim_mismatch.txt |
| `make trim-procedure` | the production trim procedure (scripts/trim_procedure.py) on the transistor converter at tt, 25 C and 3.3 V, recorded in runs/trim_procedure.txt |
| `make layout` | draws the MDAC core into build/gds/mdac_core.gds |
| `make extract` | the core's Magic extraction and its copy with merged fingers, in build/extracted/ |
| `make layout-png` | the layout figure doc/mdac_core_layout.png |
| `make gate-lengths` | the HV devices with their gate lengths |
| `make power-blocks` | the power of each block's supplies over one conversion at tt, recorded in runs/power_blocks.txt |
| `make datasheet-model` | the model bench at ss_hot, whose parameters are recorded in runs/model_ss_hot.txt for the plots |
| `make datasheet-plots` | the datasheet figures, from that record, the deck of one mdac_settle run at ss_hot and an Icarus run of rajca_ctrl |
| `make datasheet-table` | the row tables of the datasheet, from runs/signoff_table.md and the configuration |
| `make overrange` | inputs of plus and minus 1.3 V, each followed by an ordinary input, converted back to back at tt, recorded in runs/overrange.txt |

### Shared runs

The command benches model, model_match, trim_procedure and trim_search run some decks that are the same at the
same point: the block runs of the model at each corner, and mdac_gain at trim codes 0 and 15 at tt and 25 C.
benches/command_bench.py runs such a deck once in a signoff run, in spec/shared/ under a digest of the deck
without its title and comments, with the text of every file that it includes. The first bench to ask runs it;
a bench that asks while it runs waits on the folder's lock and then reads its log, and prints that the run was
made by another bench. A failed run fails every bench that reads it. Each command folder lists the shared runs
that it used, and whether it ran or read them, in shared_runs.txt.

## Planted faults

`signoff run` plants each fault of signoff/rajca.toml in a copy of the project and its build, and the fault
must turn a passing item into a failing one.

| Patch | Slip | Must fail |
|---|---|---|
| tests/faults/trim_bit_order.patch | the bank's trim bits wired in reverse order, so code 8 switches the one-unit group | gain_bank_a |
| tests/faults/trim_msb_polarity.patch | the gates of the p side's bit 3 trim switches swapped, so bank A at code 8 loses eight units on that side and bank B at code 7 gains them | sndr, in `signoff sim signoff/rajca.toml model --corner tt` |
| tests/faults/output_detour_by_sum.patch | the outp detour riser drawn beside the sump riser, 10 fF of output-to-summing coupling that DRC and LVS do not see | gain_bank_a |
| tests/faults/dout_early_edge.patch | DOUT registered before the last decision of the conversion is captured | logic_bench |

The model fault moves the model's bank gains to 2.0069 and 1.9923 and its SNDR to 51.5 dB at tt (the same
command run on a copy with the patch applied, extracted core).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the held trim codes (trim_held.sp) |
| rtl/ | rajca_ctrl, its co-simulation wrapper and the real-number model of the analog part |
| flow/ | the OpenROAD flow script of rajca_ctrl, its configuration and constraints |
| benches/ | ngspice decks and command benches named as the specification's rows |
| sizing/ | device sizing from gm/ID and delay tables that ngspice generates |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the project's measurement code, test cases and planted faults |
| layout/ | the drawing script of the MDAC core |
| scripts/ | netlist and layout helpers, the strobe trace and the reader of the flow's figures |
| runs/ | records of make targets outside CI |
| doc/ | the datasheet and its figures, the design review table and the design failure notes |
