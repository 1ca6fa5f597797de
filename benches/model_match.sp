Rajca whole converter, two DC inputs converted back to back
.include $ROOT/spice/rajca.sp
.include $ROOT/spice/trim_held.sp

.param vfirst=0.9548 vin=-0.9613
.param tclk=166.667n

* the input steps mid-phase 10.1, after bank A has sampled the first input (end of 7.1, 1594 ns)
* and before it tracks the second (0.1, 2344 ns); what couples through the open input switches
* lands on residue 5, worth 1/32 at the input, and the edge keeps clear of the CLK edges and of
* the strobe's fall, across which the time step collapses
.param tchange=2050n

* supplies and reference, 10 ohm source
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp_src refp_src 0 2.15
vrefn_src refn_src 0 1.15
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10

* input through 1 kohm a side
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

* leakage, tolerances, xtrtol and the step limit as in adc_dc, whose comments give the reasons
.option rshunt=1e9
.option reltol=1e-3 chgtol=1e-13 klu

.control
save inp_src inn_src dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0

* reset to the DVALID of the second conversion, 12 cycles after the first
set xtrtol=7
tran 5n 4540n 0 0.5n

meas tran vinp_first find v(inp_src) at=50n
meas tran vinn_first find v(inn_src) at=50n
meas tran vinp_second find v(inp_src) at=4000n
meas tran vinn_second find v(inn_src) at=4000n
let vin_first = vinp_first - vinn_first
let vin_second = vinp_second - vinn_second
let points_per_us = length(time) / 4.54
print vin_first vin_second points_per_us

* each code read 20 ns after its DVALID rises
let high = 0.5
meas tran t_first when v(dvalid)=0.5 rise=1
let t_read_first = t_first + 20e-9
meas tran first_b9 find v(dout9) at=$&t_read_first
meas tran first_b8 find v(dout8) at=$&t_read_first
meas tran first_b7 find v(dout7) at=$&t_read_first
meas tran first_b6 find v(dout6) at=$&t_read_first
meas tran first_b5 find v(dout5) at=$&t_read_first
meas tran first_b4 find v(dout4) at=$&t_read_first
meas tran first_b3 find v(dout3) at=$&t_read_first
meas tran first_b2 find v(dout2) at=$&t_read_first
meas tran first_b1 find v(dout1) at=$&t_read_first
meas tran first_b0 find v(dout0) at=$&t_read_first
let first_code = 512*(first_b9 gt high) + 256*(first_b8 gt high) + 128*(first_b7 gt high) + 64*(first_b6 gt high) + 32*(first_b5 gt high) + 16*(first_b4 gt high) + 8*(first_b3 gt high) + 4*(first_b2 gt high) + 2*(first_b1 gt high) + (first_b0 gt high)
print t_first first_code

* own names for the second read, because a failed measure keeps the value it had
meas tran t_second when v(dvalid)=0.5 rise=2
let t_read_second = t_second + 20e-9
meas tran second_b9 find v(dout9) at=$&t_read_second
meas tran second_b8 find v(dout8) at=$&t_read_second
meas tran second_b7 find v(dout7) at=$&t_read_second
meas tran second_b6 find v(dout6) at=$&t_read_second
meas tran second_b5 find v(dout5) at=$&t_read_second
meas tran second_b4 find v(dout4) at=$&t_read_second
meas tran second_b3 find v(dout3) at=$&t_read_second
meas tran second_b2 find v(dout2) at=$&t_read_second
meas tran second_b1 find v(dout1) at=$&t_read_second
meas tran second_b0 find v(dout0) at=$&t_read_second
let second_code = 512*(second_b9 gt high) + 256*(second_b8 gt high) + 128*(second_b7 gt high) + 64*(second_b6 gt high) + 32*(second_b5 gt high) + 16*(second_b4 gt high) + 8*(second_b3 gt high) + 4*(second_b2 gt high) + 2*(second_b1 gt high) + (second_b0 gt high)
print t_second second_code
.endc
.end
