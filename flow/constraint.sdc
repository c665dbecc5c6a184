# ---------------------------------------------------------------------------
# constraint.sdc  timing constraints of the decoder
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clock
create_clock -name CLK -period 10.0 [get_ports CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- derates and limits
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------- port drive and load
set inputs  [get_ports {CLK RST_N D[*]}]
set outputs [get_ports {Q[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
# Budget for one driver's master latch and the wire to the driver row
set_load 0.05 $outputs

# ---------------------------------------------------------------- data input
# D comes from a flop on the same CLK tree, so its budget counts from the mean
# clock arrival at the decoder's registers.
set upstream [at_mean_arrival CLK]
# Upstream clock-to-output (0.28 ns at the slow corner) and up to 1.7 ns of wire and buffering
set_input_delay {*}$upstream -max 2.0 [get_ports {D[*]}]
# Below the fastest clock-to-output of a kit flop (0.11 ns at the fast corner), no wire credited
set_input_delay {*}$upstream -min 0.1 [get_ports {D[*]}]

# ---------------------------------------------------------------- outputs to the switch drivers
# The drivers' master latches close at the falling edge of CLK, half a period
# after the rising edge that launches Q.
# Budget for the drivers' master-latch setup and the Q wires across the driver row
set_output_delay -clock CLK -clock_fall -max 1.0 $outputs
# Budget for clkbuf latency to the drivers and their master-latch hold after the fall
set_output_delay -clock CLK -clock_fall -min -0.5 $outputs

# ---------------------------------------------------------------- asynchronous reset
# RST_N is released half a period clear of the rising edge, so its recovery path gets half a period
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
# Assertion is asynchronous and release is held clear of the edge, so there is no hold check
set_false_path -hold -from [get_ports RST_N]
