Rajca whole converter, DC inputs converted back to back, one a conversion
.include $ROOT/spice/rajca.sp
.include $ROOT/spice/trim_held.sp

.param vfirst=0.9548 vin=-0.9613
.param tclk=166.667n

* each input steps mid-phase 10.1 of the conversion before it, after bank A has
* sampled (end of 7.1, 1594 ns in the first) and before it tracks again (0.1,
* 2344 ns); what couples through the open input switches lands on residue 5,
* worth 1/32 at the input, and the edge keeps clear of the CLK edges and of the
* strobe's fall, across which the time step collapses
.param tchange=2050n

* supplies and reference, 10 ohm source
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp_src refp_src 0 2.15
vrefn_src refn_src 0 1.15
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10

* input through 1 kohm a side, a level a conversion; model_match.py writes
* these two lines for its runs
vinp_src inp_src 0 pwl(0 {1.65 + vfirst/2} {tchange} {1.65 + vfirst/2} {tchange + 1n} {1.65 + vin/2})
vinn_src inn_src 0 pwl(0 {1.65 - vfirst/2} {tchange} {1.65 - vfirst/2} {tchange + 1n} {1.65 - vin/2})
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* clock and reset with 1 ns edges
vclk_src clk_src 0 pulse(0 {dvdd} 10n 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 50
vrst_src rst_n 0 pwl(0 0 100n 0 101n {dvdd})

* held trim codes
vta0 ta0 0 {dvdd*(floor(trim_a/1) - 2*floor(trim_a/2))}
vta1 ta1 0 {dvdd*(floor(trim_a/2) - 2*floor(trim_a/4))}
vta2 ta2 0 {dvdd*(floor(trim_a/4) - 2*floor(trim_a/8))}
vta3 ta3 0 {dvdd*(floor(trim_a/8) - 2*floor(trim_a/16))}
vtb0 tb0 0 {dvdd*(floor(trim_b/1) - 2*floor(trim_b/2))}
vtb1 tb1 0 {dvdd*(floor(trim_b/2) - 2*floor(trim_b/4))}
vtb2 tb2 0 {dvdd*(floor(trim_b/4) - 2*floor(trim_b/8))}
vtb3 tb3 0 {dvdd*(floor(trim_b/8) - 2*floor(trim_b/16))}

* second channel's bias input
xmload2 ibias2 ibias2 0 0 sg13_hv_nmos w=4u l=2u

xadc vinp vinn vrefp vrefn clk track1_n track2_n xfer2 conv1 conv2 dh dl
+ ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 ibias2 avdd dvdd 0 rajca

* control logic, co-simulated
abridge_in [clk rst_n dh dl] [d_clk d_rst_n d_dh d_dl] to_logic
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p
actl [d_clk d_rst_n d_dh d_dl] [d_track1_n d_track2_n d_xfer2 d_conv1 d_conv2
+ d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid] rajca_ctrl
.model rajca_ctrl d_cosim simulation="$ROOT/build/rtl/rajca_ctrl_cosim.so" delay=200p
abridge_out [d_track1_n d_track2_n d_xfer2 d_conv1 d_conv2 d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid]
+ [track1_n track2_n xfer2 conv1 conv2 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid] from_logic
.model from_logic dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=300p t_fall=300p input_load=2f

* leakage, tolerances and the step limit as in adc_dc, whose comments give the reasons
.option rshunt=1e9
.option reltol=1e-3 chgtol=1e-13 klu

.control
save inp_src inn_src dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0

* reset to the DVALID of the last conversion, 12 cycles apart
let conversions = 2
let tstop = 2540e-9 + (conversions - 1) * 12 * 166.667e-9
* trtol 3 in place of the 1 that the XSPICE devices impose, as in adc_dc
set xtrtol=3
tran 5n $&tstop 0 0.5n
let points_per_us = length(time) / (1e6 * tstop)
print points_per_us

* each code read 20 ns after its DVALID rises; a measure that fails keeps its
* old value, so every DVALID time is cleared first and a missing one prints nothing
let high = 0.5
let k = 1
while k le conversions
  let t_valid = -1
  meas tran t_valid when v(dvalid)=0.5 rise=$&k
  if t_valid gt 0
    let t_read = t_valid + 20e-9
    meas tran b9 find v(dout9) at=$&t_read
    meas tran b8 find v(dout8) at=$&t_read
    meas tran b7 find v(dout7) at=$&t_read
    meas tran b6 find v(dout6) at=$&t_read
    meas tran b5 find v(dout5) at=$&t_read
    meas tran b4 find v(dout4) at=$&t_read
    meas tran b3 find v(dout3) at=$&t_read
    meas tran b2 find v(dout2) at=$&t_read
    meas tran b1 find v(dout1) at=$&t_read
    meas tran b0 find v(dout0) at=$&t_read
    let code = 512*(b9 gt high) + 256*(b8 gt high) + 128*(b7 gt high) + 64*(b6 gt high) + 32*(b5 gt high) + 16*(b4 gt high) + 8*(b3 gt high) + 4*(b2 gt high) + 2*(b1 gt high) + (b0 gt high)
    let t_sample = 1594e-9 + (k - 1) * 12 * 166.667e-9
    meas tran vinp_k find v(inp_src) at=$&t_sample
    meas tran vinn_k find v(inn_src) at=$&t_sample
    let vin_k = vinp_k - vinn_k
    echo "vin_$&k = $&vin_k"
    echo "t_valid_$&k = $&t_valid"
    echo "code_$&k = $&code"
  end
  let k = k + 1
end
.endc
.end
