# ilcm_ctrl constraints

# reference clock
# Every register runs on the falling edge, 10 ns after the reference edge.
create_clock -name clk_ctrl -period 20 -waveform {0 10} [get_ports clk_ctrl]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ctrl]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ctrl]
set_input_transition 0.2 [get_ports clk_ctrl]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_ctrl]
}

# derates on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# analog inputs
# tdc, count and bb are stable from 5 ns after the reference edge up to the
# next reference edge, so they may change right at that edge.
set analog_inputs [get_ports {tdc[*] count[*] bb}]
set_input_delay -clock clk_ctrl -max 5 $analog_inputs
set_input_delay -clock clk_ctrl -min 0 $analog_inputs

# register port and reset
# The host is taken to drive the port from the reference edge, with the same
# 5 ns as the analog blocks, which leaves the logic 5 ns before the falling
# edge. The logic has no reset synchroniser, so the release of rst_n is timed
# the same way.
set host_inputs [get_ports {addr[*] wdata[*] we rst_n}]
set_input_delay -clock clk_ctrl -max 5 $host_inputs
set_input_delay -clock clk_ctrl -min 0 $host_inputs

# input drive
# The analog outputs reach the logic through about 100 um of wire.
set_input_transition 0.3 [concat $analog_inputs $host_inputs]

# codes and enables
# They must be at the analog blocks 1 ns before the next reference edge,
# which leaves the minimum DAC and pulse generator input inverters and the
# switch gates behind them at least twice their slow-corner delay to settle
# before the injection.
set analog_outputs [get_ports {coarse[*] fine[*] trk_trim[*] bias_en ring_en inj_en out_en}]
set_output_delay -clock clk_ctrl -max 1 $analog_outputs
set_output_delay -clock clk_ctrl -min 0 $analog_outputs

# read data
# The host samples rdata at the next reference edge, and 2 ns covers its
# setup time and wire.
set_output_delay -clock clk_ctrl -max 2 [get_ports {rdata[*]}]
set_output_delay -clock clk_ctrl -min 0 [get_ports {rdata[*]}]

# output load
# Every output drives about 100 um of wire (12 fF) and one minimum inverter.
set_load 0.015 [all_outputs]
