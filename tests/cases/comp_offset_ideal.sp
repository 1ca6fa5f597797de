* ideal stand-ins for the comparator, ladder and clock path, with a known offset on each comparator;
* the comparator that compares against the positive tap pair takes off_hi, the other off_lo
.param off_hi=12m off_lo=-30m

.subckt comparator inp inn refp refn strobe q q_b dout avdd dvdd vss
bq q vss v = (v(inp) - v(inn) - v(refp) + v(refn) > (v(refp) > v(refn) ? off_hi : off_lo)) ? v(avdd) : 0
bqb q_b vss v = v(avdd) - v(q, vss)
bd dout vss v = v(q, vss) * v(dvdd) / v(avdd)
.ends comparator

.subckt ref_ladder vrefp vrefn vcm vthp vthn vss
r1 vrefp n1 10k
r2 n1 n2 10k
r3 n2 vthp 10k
r4 vthp vcm 10k
r5 vcm vthn 10k
r6 vthn n6 10k
r7 n6 n7 10k
r8 n7 vrefn 10k
.ends ref_ladder

.subckt level_shifter in out out_b avdd dvdd vss
bo out vss v = v(in, vss) * v(avdd, vss) / v(dvdd, vss)
bob out_b vss v = v(avdd, vss) - v(out, vss)
.ends level_shifter

* one 6 ns strobe a phase, 4 ns after each edge of the 6 MHz CLK
.subckt clock_gen clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe avdd vss
vstrobe strobe vss pulse(0 3.3 14n 0.5n 0.5n 6n 83.333n)
.ends clock_gen
