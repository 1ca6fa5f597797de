# Control logic: co-simulation stalled with Icarus

## Symptom

The whole-converter deck loaded rajca_ctrl through d_cosim with simulation="ivlng". ngspice stopped advancing
at the first CLK edge on which an output of the logic changed (1.51 us into the run), and used no CPU after
that. A small counter module with a single always block ran through the same deck without trouble.

## Cause

A backtrace showed ngspice waiting inside ivlng's step function while the vvp thread waited in its
next-advance callback, so the two simulators deadlocked. The module, its outputs and the bridges were ruled
out one by one, and no change to the RTL removed the stall. The cause lies in ivlng and was not traced further.

## Fix

The logic is verilated instead, with ngspice's own vlnggen script, and d_cosim loads the shared library
(`make rtl`). The Icarus testbench of the logic (`make logic`) is unaffected. Verilator evaluates no
asynchronous reset at time zero, so every output of rajca_ctrl is low in reset (the track modes are active
low) and the operating point of the converter starts in tracking.

A second fault showed once the converter ran: the 34-bit output vector reached ngspice with its bits out of
order (the mode bits landed on other outputs), because Verilator splits a port wider than 32 bits into words.
The co-simulation wrapper now carries only the modes, DOUT and DVALID in 16 bits, and leaves RAW out.
