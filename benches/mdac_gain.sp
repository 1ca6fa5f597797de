mdac_gain: residue gain of both banks at the held trim codes, residues out to plus and minus 1 V
.include $ROOT/spice/trim_held.sp

* clock schedule: bank A tracks from the operating point for six cycles, as
* long as the output common mode and vcm take to recover from it, and the
* sequences start at t0; a mode edge follows the CLK edge by 1 ns, as out of
* the logic. Every source corner lies on a 0.5 ns grid, so the clock period is
* 167 ns, because a run at ff_cold stopped with a collapsed time step at the
* first CLK fall of a 166.667 ns clock
.param tclk=167n t0={10n+6*tclk}
.param r1={t0+tclk+1n} r2={t0+2*tclk+1n} r3={t0+3*tclk+1n} r4={t0+4*tclk+1n} r5={t0+5*tclk+1n} r6={t0+6*tclk+1n}
.param f1={t0+1.5*tclk+1n} f2={t0+2.5*tclk+1n} f3={t0+3.5*tclk+1n} f4={t0+4.5*tclk+1n} f5={t0+5.5*tclk+1n}

* supplies and reference, 10 ohm source
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp_src refp_src 0 2.15
vrefn_src refn_src 0 1.15
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10

* input through 1 kohm a side: 0.5 V, then 1.0 V, then 0.75 V, each stepped while bank A is not
* tracking, 20 ns after bank B has sampled the transfer; a step at the CLK edge itself reaches the
* output through the open input switches (about 13 fF a side drawn) just before bank B samples it
vinp_src inp_src 0 pwl(0 1.9 {r2+20n} 1.9 {r2+21n} 2.15 {r4+20n} 2.15 {r4+21n} 2.025)
vinn_src inn_src 0 pwl(0 1.4 {r2+20n} 1.4 {r2+21n} 1.15 {r4+20n} 1.15 {r4+21n} 1.275)
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* clock with 1 ns edges
vclk_src clk_src 0 pulse(0 {dvdd} 10n 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 50

* breakpoints only, every 0.25 ns for 8 ns after each CLK edge, so that no
* step crosses the edges of the level shifters and clock_gen; without them,
* runs at tt and ff_cold stopped with a collapsed time step at CLK falls
vbreak break 0 pwl(0n 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 2.25n 0 2.5n 0 2.75n 0
+ 3n 0 3.25n 0 3.5n 0 3.75n 0 4n 0 4.25n 0 4.5n 0 4.75n 0 5n 0 5.25n 0 5.5n 0 5.75n 0
+ 6n 0 6.25n 0 6.5n 0 6.75n 0 7n 0 7.25n 0 7.5n 0 7.75n 0 8n 0 83.5n 0 83.75n 0 84n 0
+ 84.25n 0 84.5n 0 84.75n 0 85n 0 85.25n 0 85.5n 0 85.75n 0 86n 0 86.25n 0 86.5n 0 86.75n 0 87n 0
+ 87.25n 0 87.5n 0 87.75n 0 88n 0 88.25n 0 88.5n 0 88.75n 0 89n 0 89.25n 0 89.5n 0 89.75n 0 90n 0
+ 90.25n 0 90.5n 0 90.75n 0 91n 0 91.25n 0 91.5n 0 167n 0) r=0 td=10n
rbreak break 0 1meg

* held trim codes
vta0 ta0 0 {dvdd*(floor(trim_a/1) - 2*floor(trim_a/2))}
vta1 ta1 0 {dvdd*(floor(trim_a/2) - 2*floor(trim_a/4))}
vta2 ta2 0 {dvdd*(floor(trim_a/4) - 2*floor(trim_a/8))}
vta3 ta3 0 {dvdd*(floor(trim_a/8) - 2*floor(trim_a/16))}
vtb0 tb0 0 {dvdd*(floor(trim_b/1) - 2*floor(trim_b/2))}
vtb1 tb1 0 {dvdd*(floor(trim_b/2) - 2*floor(trim_b/4))}
vtb2 tb2 0 {dvdd*(floor(trim_b/4) - 2*floor(trim_b/8))}
vtb3 tb3 0 {dvdd*(floor(trim_b/8) - 2*floor(trim_b/16))}

* modes, three sequences of track, transfer, bank B and bank A
vtrack1_n track1_n 0 pwl(0 0 {f1} 0 {f1+1n} {dvdd} {f2} {dvdd} {f2+1n} 0 {f3} 0 {f3+1n} {dvdd}
+ {f4} {dvdd} {f4+1n} 0 {f5} 0 {f5+1n} {dvdd})
vconv1 conv1 0 pwl(0 0 {f1} 0 {f1+1n} {dvdd} {f2} {dvdd} {f2+1n} 0 {f3} 0 {f3+1n} {dvdd}
+ {f4} {dvdd} {f4+1n} 0 {f5} 0 {f5+1n} {dvdd})
vtrack2_n track2_n 0 pwl(0 0 {r1} 0 {r1+1n} {dvdd})
vxfer2 xfer2 0 pwl(0 0 {r1} 0 {r1+1n} {dvdd} {r2} {dvdd} {r2+1n} 0 {r3} 0 {r3+1n} {dvdd}
+ {r4} {dvdd} {r4+1n} 0 {r5} 0 {r5+1n} {dvdd} {r6} {dvdd} {r6+1n} 0)
vconv2 conv2 0 pwl(0 0 {r2} 0 {r2+1n} {dvdd} {r3} {dvdd} {r3+1n} 0 {r4} 0 {r4+1n} {dvdd}
+ {r5} {dvdd} {r5+1n} 0 {r6} 0 {r6+1n} {dvdd})

* D = +1 held in every amplify phase; the comparators would take D = 0 on a
* residue near zero, so the decisions come from these sources and the
* comparators below are strobed as load only
vdh_force dh_force 0 {dvdd}
vdl_force dl_force 0 {dvdd}

* second channel's bias input
xmload2 ibias2 ibias2 0 0 sg13_hv_nmos w=4u l=2u

* bias and reference
xbias ibias ibias2 avdd 0 bias
xladder vrefp vrefn vcm vthp vthn 0 ref_ladder

* clock path
xlsclk clk clk_hv clk_hv_b avdd dvdd 0 level_shifter
xclkgen clk_hv p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe avdd 0 clock_gen

* mode signals; the track modes arrive active low
xlst1 track1_n track1_n_hv track1_hv avdd dvdd 0 level_shifter
xlst2 track2_n track2_n_hv track2_hv avdd dvdd 0 level_shifter
xlsx2 xfer2 xfer2_hv xfer2_hv_b avdd dvdd 0 level_shifter
xlsc1 conv1 conv1_hv conv1_hv_b avdd dvdd 0 level_shifter
xlsc2 conv2 conv2_hv conv2_hv_b avdd dvdd 0 level_shifter
xlsdh dh_force qh qh_force_b avdd dvdd 0 level_shifter
xlsdl dl_force ql ql_force_b avdd dvdd 0 level_shifter

* trim codes
xlsa0 ta0 ta0_hv ta0_hv_b avdd dvdd 0 level_shifter
xlsa1 ta1 ta1_hv ta1_hv_b avdd dvdd 0 level_shifter
xlsa2 ta2 ta2_hv ta2_hv_b avdd dvdd 0 level_shifter
xlsa3 ta3 ta3_hv ta3_hv_b avdd dvdd 0 level_shifter
xlsb0 tb0 tb0_hv tb0_hv_b avdd dvdd 0 level_shifter
xlsb1 tb1 tb1_hv tb1_hv_b avdd dvdd 0 level_shifter
xlsb2 tb2 tb2_hv tb2_hv_b avdd dvdd 0 level_shifter
xlsb3 tb3 tb3_hv tb3_hv_b avdd dvdd 0 level_shifter

* switch drives
xswitch p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ track1_hv track2_hv xfer2_hv conv1_hv conv2_hv qh ql
+ a_in a_in_b a_top a_top_b a_cso a_cso_b a_cfo a_cfo_b a_sum a_sum_b a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b
+ b_top b_top_b b_cso b_cso_b b_cfo b_cfo_b b_sum b_sum_b b_dp b_dp_b b_dz b_dz_b b_dn b_dn_b
+ idle idle_b avdd 0 switch_ctrl

* mdac
xcore vinp vinn vrefp vrefn vcm ibias outp outn
+ a_in a_in_b a_top a_top_b a_cso a_cso_b a_cfo a_cfo_b a_sum a_sum_b a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b
+ b_top b_top_b b_cso b_cso_b b_cfo b_cfo_b b_sum b_sum_b b_dp b_dp_b b_dz b_dz_b b_dn b_dn_b
+ idle idle_b p1 p1_b p2 p2_b
+ ta0_hv ta1_hv ta2_hv ta3_hv ta0_hv_b ta1_hv_b ta2_hv_b ta3_hv_b
+ tb0_hv tb1_hv tb2_hv tb3_hv tb0_hv_b tb1_hv_b tb2_hv_b tb3_hv_b avdd 0 mdac_core

* comparators at plus and minus vref/4
xcomphi outp outn vthp vthn strobe qh_cmp qh_cmp_b dh avdd dvdd 0 comparator
xcomplo outp outn vthn vthp strobe ql_cmp ql_cmp_b dl avdd dvdd 0 comparator

* wire estimates
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_strobe strobe 0 20f
cw_vcm vcm 0 50f
cw_vthp vthp 0 20f
cw_vthn vthn 0 20f
cw_qh qh 0 15f
cw_ql ql 0 15f
cw_qh_cmp qh_cmp 0 15f
cw_ql_cmp ql_cmp 0 15f
cw_dh dh 0 20f
cw_dl dl 0 20f

* the operating point has nodes that hang on switch junctions alone; 1 Gohm
* of leakage a node lets it converge
.option rshunt=1e9

* tolerances as in the whole-converter bench, a third of the run time of
* reltol=1e-4, and a maximum step of 0.5 ns, as in adc_dc: with 1 ns the
* ff_cold run stopped with a collapsed step (doc/failures/trim_search_timestep.md)
.option reltol=1e-3 chgtol=1e-13 klu

.control
save outp outn a_top b_top avdd

* the analysis runs here only; a .tran line would repeat it in batch mode
tran 1n 2280n 0 0.5n
let vd = v(outp) - v(outn)

* schedule as above
let tclk = 167n
let t0 = 10n + 6*tclk
let t_end = 2280n

* each residue is read 2 ns before the sampling bank's top plate opens, where
* it has settled; the amplifying bank's summing switches open with that top
* plate and kick the output by about a millivolt within the edge, so a read on
* the edge itself moves with its timing. An edge found outside its window, or
* none at all, spoils the run
meas tran vdd_level find v(avdd) at=1n
let vhalf = vdd_level/2
let spoiled = 0

* transfer 1, bank B, bank A
let t_edge = t0 + 2*tclk
let t_from = t_edge - 20n
let t_x1 = 0
meas tran t_x1 when v(b_top)=$&vhalf fall=1 td=$&t_from
let spoiled = spoiled + (t_x1 lt t_edge) + (t_x1 gt t_edge + 15n)
let t_read = t_x1 - 2n
meas tran x1 find vd at=$&t_read
let t_edge = t0 + 2.5*tclk
let t_from = t_edge - 20n
let t_b1 = 0
meas tran t_b1 when v(a_top)=$&vhalf fall=1 td=$&t_from
let spoiled = spoiled + (t_b1 lt t_edge) + (t_b1 gt t_edge + 15n)
let t_read = t_b1 - 2n
meas tran b1 find vd at=$&t_read
let t_edge = t0 + 3*tclk
let t_from = t_edge - 20n
let t_a1 = 0
meas tran t_a1 when v(b_top)=$&vhalf fall=1 td=$&t_from
let spoiled = spoiled + (t_a1 lt t_edge) + (t_a1 gt t_edge + 15n)
let t_read = t_a1 - 2n
meas tran a1 find vd at=$&t_read

* transfer 2, bank B, bank A
let t_edge = t0 + 4*tclk
let t_from = t_edge - 20n
let t_x2 = 0
meas tran t_x2 when v(b_top)=$&vhalf fall=1 td=$&t_from
let spoiled = spoiled + (t_x2 lt t_edge) + (t_x2 gt t_edge + 15n)
let t_read = t_x2 - 2n
meas tran x2 find vd at=$&t_read
let t_edge = t0 + 4.5*tclk
let t_from = t_edge - 20n
let t_b2 = 0
meas tran t_b2 when v(a_top)=$&vhalf fall=1 td=$&t_from
let spoiled = spoiled + (t_b2 lt t_edge) + (t_b2 gt t_edge + 15n)
let t_read = t_b2 - 2n
meas tran b2 find vd at=$&t_read
let t_edge = t0 + 5*tclk
let t_from = t_edge - 20n
let t_a2 = 0
meas tran t_a2 when v(b_top)=$&vhalf fall=1 td=$&t_from
let spoiled = spoiled + (t_a2 lt t_edge) + (t_a2 gt t_edge + 15n)
let t_read = t_a2 - 2n
meas tran a2 find vd at=$&t_read

* transfer 3, bank B, bank A, bank B
let t_edge = t0 + 6.5*tclk
let t_from = t_edge - 20n
let t_b3 = 0
meas tran t_b3 when v(a_top)=$&vhalf fall=1 td=$&t_from
let spoiled = spoiled + (t_b3 lt t_edge) + (t_b3 gt t_edge + 15n)
let t_read = t_b3 - 2n
meas tran b3 find vd at=$&t_read
let t_edge = t0 + 7*tclk
let t_from = t_edge - 20n
let t_a3 = 0
meas tran t_a3 when v(b_top)=$&vhalf fall=1 td=$&t_from
let spoiled = spoiled + (t_a3 lt t_edge) + (t_a3 gt t_edge + 15n)
let t_read = t_a3 - 2n
meas tran a3 find vd at=$&t_read
let t_edge = t0 + 7.5*tclk
let t_from = t_edge - 20n
let t_b4 = 0
meas tran t_b4 when v(a_top)=$&vhalf fall=1 td=$&t_from
let spoiled = spoiled + (t_b4 lt t_edge) + (t_b4 gt t_edge + 15n)
let t_read = t_b4 - 2n
meas tran b4 find vd at=$&t_read

* gain of each end point against the centre, D = +1 throughout
* bank B: centre x1 -> b1, ends x2 -> b2 and a3 -> b4
* bank A: centre b3 -> a3, ends b2 -> a2 and b1 -> a1
let span_b_hi = x2 - x1
let span_b_lo = x1 - a3
let span_a_hi = b2 - b3
let span_a_lo = b3 - b1
let spoiled = spoiled + (abs(span_b_hi) lt 0.25) + (abs(span_b_lo) lt 0.25) + (abs(span_a_hi) lt 0.25) + (abs(span_a_lo) lt 0.25)
if spoiled gt 0
  echo mdac_gain: a residue or its top-plate edge is missing, so no gain is printed
  quit 1
end
let gain_b_hi = (b2 - b1)/span_b_hi
let gain_b_lo = (b1 - b4)/span_b_lo
let gain_a_hi = (a2 - a3)/span_a_hi
let gain_a_lo = (a3 - a1)/span_a_lo
let err_a_hi = abs(gain_a_hi/2 - 1)*100
let err_a_lo = abs(gain_a_lo/2 - 1)*100
let err_b_hi = abs(gain_b_hi/2 - 1)*100
let err_b_lo = abs(gain_b_lo/2 - 1)*100
let err_a_pct = (err_a_hi gt err_a_lo)*err_a_hi + (err_a_hi le err_a_lo)*err_a_lo
let err_b_pct = (err_b_hi gt err_b_lo)*err_b_hi + (err_b_hi le err_b_lo)*err_b_lo
let points_per_us = length(time)/(t_end*1e6)
print gain_a_hi gain_a_lo gain_b_hi gain_b_lo err_a_pct err_b_pct points_per_us
.endc
.end
