# Whole converter: runs stop with a collapsed time step

## Symptom

Some adc_dc runs stop with "Timestep too small" (the step falls to about 1e-21 s) at a time that depends on the
input and the corner, for example 0.52 us, 2.10 us and 0.43 us. The same deck at the same corner always stops
at the same time, and the other runs convert correctly.

## Cause

ngspice 45, not the circuit. It takes a large step across a fast edge (a CLK edge through the clock level
shifter, or the fall of the strobe), converges, and rejects the step on its error estimate. The retry at the
smaller step starts from the rejected point's solution instead of the last accepted one. The PSP models,
loaded as OSDI, have no voltage limiting, so Newton runs away until PSP returns NaN, and every later retry
starts from that NaN until the step collapses. The node that the log blames means nothing, because the
convergence check returns on NaN without recording one.

## Fix

The deck limits the step to 0.7 ns and factors with KLU, so that no step is large enough across an edge to be
rejected from a far-off solution. The earlier tolerances stay (reltol 1e-3, chgtol 1e-13 C).

| Deck options | ff_cold -0.2563 V | ff_cold -0.5107 V | ss_cold 0.9548 V | ss_cold -0.7421 V |
|---|---|---|---|---|
| no step limit | stops | stops | stops | finishes |
| 1 ns, KLU | 381 | 251 | 1001 | stops at 1938 ns |
| 0.7 ns, KLU | | | | 132 |
| 0.5 ns, KLU | | | | 132 |

The 0.7 ns and 0.5 ns runs took 3490 and 3970 time points per simulated microsecond, against about 2850 to
3530 at 1 ns. The runs were made with `signoff sim` at the named corner on the schematic, before the strobe
and OTA bias repairs. A repeat of a stopped run inside the deck does not help, because any ngspice error voids
the run for the sign-off tool.

## After the strobe and OTA bias repairs

In the CI run of afea355, ff_cold at -0.5107 V stopped again, at 2.27 us with the 0.7 ns limit, and every other run finished. With a 0.6 ns limit the same run stopped at 1.84 us, and with 0.5 ns it converted to 251 (0.48 LSB, strobe shift 16.7 mV, `signoff sim signoff/rajca.toml adc_dc --corner ff_cold --at vin=-0.5107`, schematic). The deck keeps 0.7 ns until the other 33 runs are repeated at 0.5 ns, and conversion_corners and strobe_shift stay on the pending list meanwhile.

## 0.5 ns in every MDAC and converter deck

The held trim 8/7 stopped the ff_cold runs of mdac_gain and mdac_settle at 0.27 us with their 1 ns step, and the clean-clone run of 78e75e6 stopped two ff_cold conversions (-0.7421 V at 0.94 us and one more). adc_dc, mdac_gain and mdac_settle now limit the step to 0.5 ns. With it, ff_cold at -0.7421 V converted to 132 (0.045 LSB, strobe shift 18.5 mV), and a conversion at tt took 4163 time points per simulated microsecond and 206 CPU-seconds on a loaded machine (`signoff sim signoff/rajca.toml adc_dc`, schematic). Whether all 34 runs finish is shown by the CI run of the commit that made this change.

## trtol with the co-simulated logic

Because the deck holds XSPICE devices (the bridges and d_cosim), ngspice lowers trtol from 7 to 1 for the
whole circuit, and `set xtrtol` would raise it again. This was tried to save CPU time, on the schematic
neighbours and the extracted core of 410a72a, one thread a run, with the deck's reltol 1e-3 unless named.

| Setting | Time points per us (tt, -0.9613 V) | Codes | Stops |
|---|---|---|---|
| trtol 1, as kept | 4113 | ff_cold -0.2563 V: 380 | none in any CI since the 0.5 ns limit |
| xtrtol 7 | 2613 | ff_cold -0.2563 V: 381 | tt 0.2477 and 0.4831 V at 180.6 ns |
| xtrtol 7, breakpoints for 8 ns after every CLK edge | 3987 | ff_cold -0.2563 V: 380 | none of three |
| xtrtol 7, 1 ns step limit | | | tt -0.9613 V at 513 ns |
| xtrtol 3 | 3117 | ff_cold -0.2563 V: 381, -0.5107 V: 250 | none of 30 (all of tt, ss_cold, ss_hot, four of ff_cold) |
| reltol 1e-4, xtrtol 7 (reference) | 9293 | ff_cold -0.2563 V: 380 | |

Every other input gave the same code under every setting. The reference run agrees with trtol 1, and xtrtol 3
and 7 moved the ff_cold code by one, so the looser control costs accuracy at an input that lies near a code
edge, while the model_match row needs the transistor codes within 1 LSB of the model. The breakpoints that keep
7 from stopping also take back its saving. The deck kept trtol 1 until the CI time forced the choice (below).

## A longer step limit with breakpoints at the edges

About 41% of the accepted steps of a tt conversion are the 0.5 ns limit itself (10434 points, tt, 0.1289 V, drawn
core of 48d6956, one thread), so the limit looked like the cost. The deck was tried with breakpoints every
0.25 ns for 8 ns after each CLK edge, as in mdac_gain, and a limit of 1 ns or 2 ns instead of 0.5 ns, at tt and
ff_cold at -0.9613, -0.7421, -0.5107 and -0.2563 V (`signoff sim signoff/rajca.toml adc_dc`, scratch copies).

| Setting | Time points per us, tt | Time points per us, ff_cold | Codes | Stops |
|---|---|---|---|---|
| 0.5 ns, as kept (CI of 48d6956) | 4103 to 4116 | 4450 to 4462 | 20, 132, 251, 381 and 20, 132, 250, 380 | none |
| breakpoints, 2 ns | 4104 to 4119 | 4428 to 4441 | the same | none |
| breakpoints, 1 ns | 4498 to 4512 | 4826 to 4851 | the same | none |

The step stays at about 0.5 ns in the quiet parts of each phase without the limit, so it is the error control at
trtol 1 that sets it there, and the breakpoints only add points. The deck keeps the 0.5 ns limit.

## trtol 3 for the CI time

The clean-clone CI of 48d6956 took 7858 s of wall time, past the 7200 s that CI gets, with the whole-converter
runs of adc_dc and model_match the largest share. adc_dc and model_match now set `xtrtol=3`. That is still
tighter than the trtol of 7 at which the MDAC benches (mdac_gain, mdac_settle, trim_search), which have no
XSPICE device, set the gains and the trim. Runs with it on the drawn core of 8913217 (scratch copies, one thread
a run, `signoff sim`):

| Runs | Time points per us | Codes against trtol 1 (CI of 48d6956) | Stops |
|---|---|---|---|
| adc_dc at tt, 0.1289, 0.2477, 0.4831, 0.7254, 0.9548 V | 3113 to 3118 (4104 to 4117) | the same | none |
| adc_dc at ff_cold, the same five inputs | 3361 to 3381 (4443 to 4467) | the same; 0.4831 V, which CI does not convert there, gave 759, as at tt | none |
| model_match at tt, ss_cold, ss_hot, ff_cold | 3097, 3043, 2817, 3355 (4078, 4056, 3690, 4423) | the same, but at ff_cold -0.5107 V after -0.7421 V (251, was 250) and -0.2563 V from reset (381, was 380) | none |

Both moved codes are at inputs that lie near a code edge (ideal 250.52 and 380.77), and each moved to the code
nearer the ideal. model_match then prints 1, 0, 1 and 1 LSB at tt, ss_cold, ss_hot and ff_cold (was 1, 0, 1
and 0), within its 1 LSB. The power at tt moves by 0.06% (5.0236 against 5.0205 mW at 0.1289 V).
