# Clock path: the comparators decided after the main edge

## Symptom

In the CI run of the last landing the comparator strobe rose 4.3 to 4.65 ns after the CLK edge at tt, after the main edge of the ending phase had moved the bottom plates. At the strobe the differential OTA output was 1.22 to 1.47 times the residue, so the effective thresholds moved to about +0.20 V and -0.21 V. D9, which nothing corrects, then rounded the wrong way: vin = 0.5009 V converted to 769 against 768.46. `signoff sim signoff/rajca.toml clock_gen --corner tt` gave the early edge (p1e) at 95.63 ns, a_top open at 96.67 ns, p1 falling at 97.08 ns, the strobe at 98.33 ns and p2 rising at 99.79 ns, for a CLK pin edge at 93.8 ns.

## Cause

DR-9 asked for the strobe 3 ns or more after the CLK edge at ff_cold, so that a new decision could not reach the logic before the edge that captures the previous one. The strobe was therefore delayed from the early edge by an rppd element (30 um) and a skewed inverter, about 2.7 ns at tt, longer than the early edge (1.45 ns) and the gate delays of switch_ctrl. Once the summing switches are open the OTA has no feedback, and the bottom plates that the main edge moves pull its output away from the residue within 0.4 ns.

The summing switches of bank B also opened about two gate delays (0.16 to 0.39 ns in the bench below) before the top plates of bank A: b_sum was driven straight from c1p1e_b, a_top through a nand3.

## Fix

- The strobe rises through gates alone: nor2 of p1e and p2e, a weak pull-down (0.45 um) on a skewed-high inverter and four inverters, about four gate delays after the early edge, where the early-edge drives of switch_ctrl (nand2, nand3, drive) have opened. It follows them across corners. The slow release (200 um) keeps it high 7.4 ns or more.
- The early element's resistor went from 48 to 56 um, which puts the early edge at 1.47 ns (tt) and 1.84 ns (ss_hot), high in its budget of 1 to 2 ns, for room between the early-edge switches and the bottom plates.
- The hold margin is now stated where it matters, from the CLK pin edge to a changed dh or dl at the logic, 2 ns or more at ff_cold. The comparator's own delay to its dvdd output gives most of it, so the strobe no longer needs to wait 3 ns: the margin is 2.89 ns at ff_cold with the strobe at 2.12 ns.
- b_sum passes a nand3 like a_top, and a_sum a nand4 like b_top. Their gates are twice the top plates' (20/40 um against 10/20 um), so both summing drives and their gates are 1.5 times wider; b_sum and a_top then open within 10 ps of each other.
- spice/rajca.sp has wire estimates on the phase nets (40 fF) and on every switch drive (30 fF). The clock_gen bench loads each drive with the gates that it reaches (gate charge at vcm) and the same wire, in place of 150 fF on every drive.

## Checks

clock_gen now runs the real comparators on the real strobe, with the ladder on a 10 ohm reference and an input through 1 kohm a side that changes both decisions at every phase end. Once the sampling bank's bottom-plate drive (a_cso, b_cso) leaves its rail, the input swings to the opposite residue, so a decision taken after the main edge comes out wrong and decision_errors counts it. comp_delay finds the comparator's aperture: a decision held 2 mV past the trip point survives a 400 mV move of the input that starts 0.19 to 0.33 ns after the strobe's mid-swing. clock_strobe_before_main asks for 0.4 ns and comp_aperture holds the comparator to it.

The old clock path in the new bench (with the input move off, so that every measure finds its edge):

| Corner | strobe_after_ns | strobe_lead_ns | skew_ns | hold_ns |
|---|---|---|---|---|
| tt | 1.88 | -0.95 | 0.24 | 5.67 |
| ss_cold | 1.93 | -0.94 | 0.23 | 6.07 |
| ss_hot | 2.13 | -1.10 | 0.39 | 8.20 |
| ff_cold | 1.71 | -0.86 | 0.16 | 4.33 |

With the move on, all six decisions of the old path came out wrong at tt.

The new clock path:

| Corner | gap | early | close | window | strobe after early | strobe before main | decision before dac | hold | skew | width |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.72 | 1.47 | 1.29 | 78.42 | 0.31 | 0.75 | 2.24 | 4.11 | 0.001 | 8.38 |
| ss_cold | 2.81 | 1.53 | 1.27 | 78.42 | 0.31 | 0.83 | 2.42 | 4.45 | 0.010 | 8.75 |
| ss_hot | 3.31 | 1.83 | 2.04 | 77.19 | 0.41 | 0.78 | 2.29 | 6.46 | 0.005 | 9.87 |
| ff_cold | 2.37 | 1.26 | 0.90 | 79.19 | 0.25 | 0.73 | 2.17 | 2.89 | 0.004 | 7.43 |

All in ns; decision_errors is 0 at every corner. In the whole converter at tt (vin = 0.5009 V) the strobe rises 0.30 to 0.36 ns after the early-edge switches and 0.65 to 0.69 ns before the first bottom plate moves, and b_sum and a_top open within 3 ps. The conversion gives 768 (0.46 LSB), and 578 at vin = 0.1289 V (0.003 LSB).

## What remains

conversion_corners (pending) was run once on this netlist with six runs at a time on a loaded machine. The three runs that stopped before (ff_cold at -0.2563 and -0.5107 V, ss_cold at 0.9548 V) now finish within 0.86 LSB; six others stop instead, with a collapsed time step (ss_cold -0.2563 V at 0.105 us, ff_cold -0.7421 V at 1.60 us, ff_cold 0.9548 V at 1.27 us) or a failed operating point (ss_hot at -0.2563, -0.7421 and 0.9548 V), and three were cut by the 20-minute limit. Every run that finished is within 0.86 LSB except tt at -0.9613 V (1.19 LSB, below).


conversion_typical misses at vin = -0.9613 V: the code is 21 against 19.81 (1.19 LSB), where the old clock path gave 20. The other nine inputs stay within 0.86 LSB (0.9548 V gives 1000 against 1000.86, as before). The cause is the skew fix, not the strobe. With the old clock path b_sum opened 0.24 ns before a_top in the whole converter; for that time the OTA had no feedback and its output kept moving away from zero, and bank A sampled about 0.15% more than the residue. The residues of a conversion at -0.9613 V give an effective gain of 2.0016 for bank A and 1.9987 for bank B with the old path, and 1.9986 and 1.9987 with the new one. Runs at tt, vin = -0.9613 V:

| Netlist | code | err_lsb |
|---|---|---|
| old clock path | 20 | 0.19 |
| new clock path | 21 | 1.19 |
| new, b_sum driven straight from c1p1e_b as before | 20 | 0.19 |
| new, held trim 7 and 7 | 21 | 1.19 |
| new, held trim 9 and 9 | 20 | 0.19 (and 1000 at 0.9548 V, 0.86 LSB) |

So with both early-edge switches opening together, the held trim codes (chosen on mdac_gain, whose gates come from PWL sources) leave both banks of the whole converter about 0.07% short, and the full-scale input crosses the rounding point. The trim is for the MDAC benches to settle on the real drives (pending item mdac_bench_drives); the clock path keeps the order that the plan asks for.


From the early edge to the strobe the output still moves by about 3.5% of the residue (17.5 mV on the 0.5 V transfer residue, strobe_shift_mv in adc_dc). The move starts with the strobe itself: the comparators' input pairs kick an OTA output that has no feedback after the early edge. It shifts the thresholds to about +-0.259 V, which the redundancy corrects for D1 to D8, and for D9 it is worth about 0.02 LSB at the input.

The comparator's 4 ns decision budget at 1 mV is longer than the 3.1 to 4.1 ns from the strobe to the next phase's dac term. The comparators as drawn decide 1 mV in 1.15 to 2.39 ns (comp_delay), which leaves about 1.7 ns or more at every corner; clock_decision_before_dac itself is measured at 100 mV past the thresholds, where the decision takes 0.91 to 1.77 ns.

## Second attempt at the equal-depth summing drive

After the OTA's input pair was widened and the MDAC benches moved onto the real clock path, b_sum was again given the gate depth of a_top (the switch_ctrl of 912ee57), on top of d17f882. The clock path then met every clock_gen row at the four corners with the skew at 0.001 to 0.010 ns, and every switch_ctrl row. trim_search at tt and 25 C chose 7 and 7 (bank A 0.033%, bank B 0.081% from two), and mdac_gain with 7 and 7 gave at most 0.050% for bank A and 0.086% for bank B over the four corners. The whole converter at tt with 7 and 7 still put the ends of the range past the rounding point:

| vin (V) | err_lsb, equal depth, trim 7 and 7 | err_lsb, earlier drive, trim 8 and 7 (CI of d17f882) |
|---|---|---|
| -0.9613 | 1.19 | 0.19 |
| 0.9548 | 0.86 | 0.86 |
| 0.5009 | 0.46 | 0.46 |

All runs are `signoff sim signoff/rajca.toml` on the schematic. So with the summing switches and the top plates opening together, the trim that mdac_gain finds best moves the negative end of the range past the rounding point, as in the first attempt. The difference between the two benches is not explained yet. The next step is to compare the residue that the sampling bank holds after its top plate opens with the output that mdac_gain reads, in one run of each.
