Rajca whole converter, one DC input
.include $ROOT/spice/rajca.sp
.include $ROOT/spice/trim_held.sp

.param vin=0.1289
.param lsb={1.0/512}
.param tclk=166.667n

* supplies and reference, 10 ohm source
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp_src refp_src 0 2.15
vrefn_src refn_src 0 1.15
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10

* input through 1 kohm a side
vinp_src inp_src 0 {1.65 + vin/2}
vinn_src inn_src 0 {1.65 - vin/2}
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

* the operating point of the whole converter has nodes that hang on switch
* junctions alone; 1 Gohm of leakage a node lets it converge
.option rshunt=1e9

* reltol of 1e-3 and chgtol of 0.1 fC keep a conversion to a few CPU-minutes;
* looser charge tolerances ran faster but some runs stopped with a collapsed
* time step, and 1e-3 with 1 fC moved the gain of mdac_gain by under 0.002 %
.option reltol=1e-3 chgtol=1e-13 klu

.control
save avdd dvdd refp_src refn_src inp_src inn_src clk_src dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vavdd#branch vdvdd#branch vrefp_src#branch vrefn_src#branch vinp_src#branch vinn_src#branch vclk_src#branch
* for the strobe shift at the end
save xadc.outp xadc.outn xadc.p1e xadc.p2e xadc.strobe

* 15 clock cycles from reset to the DVALID of the first whole conversion;
* a .tran line would run the analysis a second time in batch mode
* ngspice retries a step rejected for its error from that step's own solution,
* on which the psp models can diverge to nan; a 0.5 ns step limit keeps it
* from taking the large steps across fast edges that get rejected (0.7 ns
* still stopped three ff_cold inputs, doc/failures/adc_timestep.md)
* ngspice cuts trtol from 7 to 1 for the whole circuit when XSPICE devices are
* present; 3, still below the 7 of the MDAC benches that set the gains, takes a
* quarter fewer time points and gave the codes of trtol 1 in every run tried,
* where 7 stopped tt inputs (doc/failures/adc_timestep.md)
set xtrtol=3
tran 5n 2540n 0 0.5n

* power of every source over one whole conversion, cycle 0 to cycle 0
let supplied = -v(avdd)*i(vavdd) - v(dvdd)*i(vdvdd) - v(refp_src)*i(vrefp_src) - v(refn_src)*i(vrefn_src) - v(inp_src)*i(vinp_src) - v(inn_src)*i(vinn_src) - v(clk_src)*i(vclk_src)
meas tran power_w avg supplied from=510n to=2510n
let power_mw = power_w*1e3
meas tran vinp_applied find v(inp_src) at=50n
meas tran vinn_applied find v(inn_src) at=50n

* code read 20 ns after DVALID rises
meas tran t_valid when v(dvalid)=0.5 rise=1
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
let high = 0.5
let code = 512*(b9 gt high) + 256*(b8 gt high) + 128*(b7 gt high) + 64*(b6 gt high) + 32*(b5 gt high) + 16*(b4 gt high) + 8*(b3 gt high) + 4*(b2 gt high) + 2*(b1 gt high) + (b0 gt high)
let vin = vinp_applied - vinn_applied
let err_lsb = abs(code - 512 - vin*512)
let points_per_us = length(time) / 2.54
print code err_lsb power_mw points_per_us t_valid

* largest move of the differential OTA output from the early edge to the strobe, over every
* strobe of the conversion that DVALID reports: each strobe rising through mid-swing pairs with
* the last early edge (p1e or p2e falling through mid-swing) since the strobe before it, which
* must lie less than 10 ns before it, or the figure fails
let shift_vd = v(xadc.outp) - v(xadc.outn)
let shift_strobe = v(xadc.strobe)
let shift_e1 = v(xadc.p1e)
let shift_e2 = v(xadc.p2e)
let shift_mid = v(avdd)[0] / 2
let shift_t_early = -1
let shift_v_early = 0
let shift_max = 0
let shift_pairs = 0
let shift_unpaired = 0
let shift_k = 1
while shift_k lt length(time)
  let shift_j = shift_k - 1
  if time[shift_k] gt 500e-9 and time[shift_j] le t_valid
    let shift_a = shift_e1[shift_j]
    let shift_b = shift_e1[shift_k]
    if shift_e2[shift_j] gt shift_mid and shift_e2[shift_k] le shift_mid
      let shift_a = shift_e2[shift_j]
      let shift_b = shift_e2[shift_k]
    end
    if shift_a gt shift_mid and shift_b le shift_mid
      let shift_f = (shift_a - shift_mid) / (shift_a - shift_b)
      let shift_t_early = time[shift_j] + shift_f * (time[shift_k] - time[shift_j])
      let shift_v_early = shift_vd[shift_j] + shift_f * (shift_vd[shift_k] - shift_vd[shift_j])
    end
    let shift_a = shift_strobe[shift_j]
    let shift_b = shift_strobe[shift_k]
    if shift_a lt shift_mid and shift_b ge shift_mid
      let shift_f = (shift_mid - shift_a) / (shift_b - shift_a)
      let shift_t = time[shift_j] + shift_f * (time[shift_k] - time[shift_j])
      let shift_v = shift_vd[shift_j] + shift_f * (shift_vd[shift_k] - shift_vd[shift_j])
      if shift_t gt 510e-9
        if shift_t_early gt 0 and shift_t - shift_t_early lt 10e-9
          let shift_pairs = shift_pairs + 1
          if abs(shift_v - shift_v_early) gt shift_max
            let shift_max = abs(shift_v - shift_v_early)
          end
        else
          let shift_unpaired = shift_unpaired + 1
        end
      end
      let shift_t_early = -1
    end
  end
  let shift_k = shift_k + 1
end
if shift_unpaired gt 0 or shift_pairs lt 1
  echo "strobe_shift_mv = failed"
else
  let strobe_shift_mv = 1e3 * shift_max
  let strobe_pairs = shift_pairs
  print strobe_shift_mv strobe_pairs
end
.endc
.end
