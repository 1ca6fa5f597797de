adc_dc known answer: sources with resistive loads and a fixed DOUT and DVALID pattern
.param vdd=3.3 dvdd=1.2
.param vin=0.25 code=641 valid=1

* supplies, reference, input and clock with resistive loads of known power
vavdd avdd 0 {vdd}
ravdd avdd 0 3.3k
vdvdd dvdd 0 {dvdd}
rdvdd dvdd 0 1.2k
vrefp_src refp_src 0 2.15
rrefp refp_src 0 2.15k
vrefn_src refn_src 0 1.15
rrefn refn_src 0 1.15k
vinp_src inp_src 0 {1.65 + vin/2}
rinp inp_src 0 1meg
vinn_src inn_src 0 {1.65 - vin/2}
rinn inn_src 0 1meg
vclk_src clk_src 0 pulse(0 {dvdd} 10n 1n 1n 82.333n 166.667n)
rclk clk_src 0 1meg

* DVALID pulses once, 2.5 us into the run, with the code already on DOUT
vvalid dvalid 0 pwl(0 0 2500n 0 2501n {valid*dvdd} 2666n {valid*dvdd} 2667n 0)
vdout9 dout9 0 {dvdd*(floor(code/512) - 2*floor(code/1024))}
vdout8 dout8 0 {dvdd*(floor(code/256) - 2*floor(code/512))}
vdout7 dout7 0 {dvdd*(floor(code/128) - 2*floor(code/256))}
vdout6 dout6 0 {dvdd*(floor(code/64) - 2*floor(code/128))}
vdout5 dout5 0 {dvdd*(floor(code/32) - 2*floor(code/64))}
vdout4 dout4 0 {dvdd*(floor(code/16) - 2*floor(code/32))}
vdout3 dout3 0 {dvdd*(floor(code/8) - 2*floor(code/16))}
vdout2 dout2 0 {dvdd*(floor(code/4) - 2*floor(code/8))}
vdout1 dout1 0 {dvdd*(floor(code/2) - 2*floor(code/4))}
vdout0 dout0 0 {dvdd*(code - 2*floor(code/2))}
rdout dout0 0 1meg

.end
