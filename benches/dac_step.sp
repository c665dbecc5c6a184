dac_step whole circuit through the decoder
* ---------------------------------------------------------------------------
* dac_step.sp  carry, plain step and handoff on each pair
* ---------------------------------------------------------------------------

.param code=512 trim_code=16 iref=100u
.param vdd=1.2 dvdd=1.2

.include ../spice/qsdac.spice
.include fixture.inc
.include decoder.inc
.include stimulus_step.inc

* ---------------------------------------------------------------- start state
* The decoder holds code 512 on pair A in reset, and the latches start there too.
.include latch_ic.inc

* ---------------------------------------------------------------- clock
* VCLK comes with the stimulus, whose timing it sets.
RCLK CLKS CLK 50

.options reltol=1e-5 method=gear klu xtrtol=7
.tran 50p {stop_ns*1n} 0 200p
.save i(vsensep) i(vsensen) v(clk)

.control
run
wrdata levels.dat i(vsensep) i(vsensen) v(clk)
.endc

.end
