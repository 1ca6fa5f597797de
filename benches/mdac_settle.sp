mdac_settle: full-scale residue step of bank A, from -1 V to +1 V
.include $ROOT/spice/trim_held.sp

* clock schedule: bank A tracks from the operating point for six cycles, as
* long as the output common mode and vcm take to recover from it, and the
* sequence starts at t0; a mode edge follows the CLK edge by 1 ns, as out of
* the logic. Every source corner lies on a 0.5 ns grid, so the clock period is
* 167 ns, because a run at ff_cold stopped with a collapsed time step at the
* first CLK fall of a 166.667 ns clock
.param tclk=167n t0={10n+6*tclk}
.param r1={t0+tclk+1n} r2={t0+2*tclk+1n} f1={t0+1.5*tclk+1n}
.param t_flip={t0+3*tclk+1n} t_end={t0+3*tclk+300n}

* supplies and reference, 10 ohm source
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp_src refp_src 0 2.15
vrefn_src refn_src 0 1.15
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10

* input of 0.5 V through 1 kohm a side
vinp_src inp_src 0 1.9
vinn_src inn_src 0 1.4
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* clock with 1 ns edges, held low from the start of bank A's amplify phase
vclk_src clk_src 0 pulse(0 {dvdd} 10n 1n 1n {tclk/2 - 1n} {tclk} 9)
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

* modes: track, transfer into bank B, bank B amplifies, bank A amplifies
vtrack1_n track1_n 0 pwl(0 0 {f1} 0 {f1+1n} {dvdd})
vconv1 conv1 0 pwl(0 0 {f1} 0 {f1+1n} {dvdd})
vtrack2_n track2_n 0 pwl(0 0 {r1} 0 {r1+1n} {dvdd})
vxfer2 xfer2 0 pwl(0 0 {r1} 0 {r1+1n} {dvdd} {r2} {dvdd} {r2+1n} 0)
vconv2 conv2 0 pwl(0 0 {r2} 0 {r2+1n} {dvdd})

* decisions forced, because the step needs decisions that the comparators
* would not take: D = +1 takes the sampled 0.5 V to 0 in bank B and to -1 V
* in bank A, then D = -1 midway through bank A's long phase steps the output
* by 2 V to +1 V. switch_ctrl idles the outputs whenever bank A tracks, so a
* phase start can step the output by 1 V at most; the flip applies the full
* step in bank A's amplify loop. The comparators below are strobed as load only
vdh_force dh_force 0 pwl(0 {dvdd} {t_flip} {dvdd} {t_flip+1n} 0)
vdl_force dl_force 0 pwl(0 {dvdd} {t_flip} {dvdd} {t_flip+1n} 0)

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
save outp outn a_dn avdd

* the analysis runs here only; a .tran line would repeat it in batch mode
tran 1n 1814n 0 0.5n
let vd = v(outp) - v(outn)

* schedule as above: the decisions flip at t_flip, the phase ends at t_end
let t_flip = 1514n
let t_end = 1813n
let t_stop = 1814n

* the step starts where bank A's vrefn switch closes; 70 ns later the output
* is compared with its value at the end of the long phase
meas tran vdd_level find v(avdd) at=1n
let vhalf = vdd_level/2
let t_step = 0
meas tran t_step when v(a_dn)=$&vhalf rise=1 td=$&t_flip
let spoiled = (t_step lt t_flip) + (t_step gt t_flip + 10n)
let t_early = t_step + 70n
if spoiled gt 0
  echo mdac_settle: bank A's vrefn switch did not close after the decisions flipped, so no error is printed
  quit 1
end
meas tran held find vd at=$&t_flip
meas tran early find vd at=$&t_early
meas tran final find vd at=$&t_end
let err_mv = abs(early - final)*1000
let step_v = final - held
let points_per_us = length(time)/(t_stop*1e6)
print err_mv step_v points_per_us
.endc
.end
