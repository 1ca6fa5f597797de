model_match known answer: fixed inputs and two DVALID pulses with their codes on DOUT
.param dvdd=1.2
* one pulse leaves out the second DVALID
.param vfirst=0.9548 vin=-0.9613 first=1001 second=20 pulses=2

vinp_src inp_src 0 pwl(0 {1.65 + vfirst/2} 2050n {1.65 + vfirst/2} 2051n {1.65 + vin/2})
rinp inp_src 0 1meg
vinn_src inn_src 0 pwl(0 {1.65 - vfirst/2} 2050n {1.65 - vfirst/2} 2051n {1.65 - vin/2})
rinn inn_src 0 1meg

* DVALID at 2510.5 and 4510.5 ns, each 166.667 ns long, the code changing between them
vvalid dvalid 0 pwl(0 0 2510n 0 2511n {dvdd} 2676n {dvdd} 2677n 0 4510n 0 4511n {(pulses - 1)*dvdd} 4539n {(pulses - 1)*dvdd})
rvalid dvalid 0 1meg
vdout9 dout9 0 pwl(0 {dvdd*(floor(first/512) - 2*floor(first/1024))} 3000n {dvdd*(floor(first/512) - 2*floor(first/1024))} 3001n {dvdd*(floor(second/512) - 2*floor(second/1024))})
rdout9 dout9 0 1meg
vdout8 dout8 0 pwl(0 {dvdd*(floor(first/256) - 2*floor(first/512))} 3000n {dvdd*(floor(first/256) - 2*floor(first/512))} 3001n {dvdd*(floor(second/256) - 2*floor(second/512))})
rdout8 dout8 0 1meg
vdout7 dout7 0 pwl(0 {dvdd*(floor(first/128) - 2*floor(first/256))} 3000n {dvdd*(floor(first/128) - 2*floor(first/256))} 3001n {dvdd*(floor(second/128) - 2*floor(second/256))})
rdout7 dout7 0 1meg
vdout6 dout6 0 pwl(0 {dvdd*(floor(first/64) - 2*floor(first/128))} 3000n {dvdd*(floor(first/64) - 2*floor(first/128))} 3001n {dvdd*(floor(second/64) - 2*floor(second/128))})
rdout6 dout6 0 1meg
vdout5 dout5 0 pwl(0 {dvdd*(floor(first/32) - 2*floor(first/64))} 3000n {dvdd*(floor(first/32) - 2*floor(first/64))} 3001n {dvdd*(floor(second/32) - 2*floor(second/64))})
rdout5 dout5 0 1meg
vdout4 dout4 0 pwl(0 {dvdd*(floor(first/16) - 2*floor(first/32))} 3000n {dvdd*(floor(first/16) - 2*floor(first/32))} 3001n {dvdd*(floor(second/16) - 2*floor(second/32))})
rdout4 dout4 0 1meg
vdout3 dout3 0 pwl(0 {dvdd*(floor(first/8) - 2*floor(first/16))} 3000n {dvdd*(floor(first/8) - 2*floor(first/16))} 3001n {dvdd*(floor(second/8) - 2*floor(second/16))})
rdout3 dout3 0 1meg
vdout2 dout2 0 pwl(0 {dvdd*(floor(first/4) - 2*floor(first/8))} 3000n {dvdd*(floor(first/4) - 2*floor(first/8))} 3001n {dvdd*(floor(second/4) - 2*floor(second/8))})
rdout2 dout2 0 1meg
vdout1 dout1 0 pwl(0 {dvdd*(floor(first/2) - 2*floor(first/4))} 3000n {dvdd*(floor(first/2) - 2*floor(first/4))} 3001n {dvdd*(floor(second/2) - 2*floor(second/4))})
rdout1 dout1 0 1meg
vdout0 dout0 0 pwl(0 {dvdd*(floor(first/1) - 2*floor(first/2))} 3000n {dvdd*(floor(first/1) - 2*floor(first/2))} 3001n {dvdd*(floor(second/1) - 2*floor(second/2))})
rdout0 dout0 0 1meg

.end
