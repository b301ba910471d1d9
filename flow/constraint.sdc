# rhotick_ctrl constraints for the stock flow (flow/config.mk). Units: ns and pF, as in the kit's Liberty.
current_design rhotick_ctrl

# clk is rhotick's own clock: 2 MHz (500 ns) once locked, but while the loop locks it may run up to about
# 5 MHz, and the reset synchroniser and the lock counter count through that time. The logic is therefore
# timed at the fastest clock it can see: 200 ns.
set clk_period 200.0
create_clock -name clk -period $clk_period [get_ports clk]
# Jitter and margin on the edge: 0.2 ns for setup, 0.05 ns for hold.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# clk_gated is clk through the output AND gate, a clock for the SoC: a combinational copy of clk, so that the
# SoC's timing counts from this port and the gate's enable register adds no latency of its own.
create_generated_clock -name clk_gated -source [get_ports clk] -combinational [get_ports clk_gated]

# Ports: every input from a buf_4 (IHP's fanout limit of 8 holds on clocks too), every output into 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# ready is taken by the SoC in the clk domain: it must be there 20 % of the period before the next edge;
# the SoC's register needs no hold past the edge (-min 0).
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

# rst_n is asynchronous from the SoC: it clears the two-stage synchroniser at once, and its release is
# re-timed by that synchroniser, so it has no clock. Its wire to the clear pins keeps a bound of a tenth of
# the period, and no hold check (an asynchronous release has no edge to hold against).
set_max_delay [expr {0.1 * $clk_period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The output gate clk_gated = clk & gate_en passes whole pulses only if gate_en changes while clk is low at
# the gate: after clk falls there (hold) and before it rises again (setup). The timer infers no clock-gating
# check on a gate that drives no register, so the check is a data check on the gate's own pins, found from
# the enable's net (the gate is the only load of gate_en). A data check is zero-cycle by default; the
# multicycle exceptions right below move its setup to the next rising edge and its hold to the falling edge
# that launches gate_en, which is the pairing above.
set gate_en_pin [get_pins -of_objects [get_nets gate_en] -filter "direction == input"]
if { [llength $gate_en_pin] != 1 } { error "constraint.sdc: gate_en has [llength $gate_en_pin] loads, not one" }
set gate_clk_pin [get_pins -of_objects [get_cells -of_objects $gate_en_pin] \
  -filter "direction == input && name != [get_property $gate_en_pin name]"]
if { [llength $gate_clk_pin] != 1 } { error "constraint.sdc: the clock gate has no single clock input" }
set_data_check -rise_from $gate_clk_pin -to $gate_en_pin -setup 0.0
set_data_check -fall_from $gate_clk_pin -to $gate_en_pin -hold 0.0
# Setup of the gate's enable against the next rising edge of clk at the gate, not the zero-cycle one.
set_multicycle_path -setup 1 -to $gate_en_pin
# Hold of the gate's enable against the falling edge of clk that launches it.
set_multicycle_path -hold -1 -to $gate_en_pin

# On-chip variation: every cell and net delay 5 % slower on late paths and 5 % faster on early ones, at
# both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
