# ----------------------------------------------------------------------
# pipeline.tcl
# OpenSTA checks of the domino pipeline at one clock.
# ----------------------------------------------------------------------

# Libraries and design
read_liberty $env(KIT_LIBERTY)
read_liberty $env(DOMINO_LIBERTY)
read_verilog $env(PIPELINE)
link_design pipeline

# Clock of 2 ns with the given high phase
create_clock -name clk -period 2.0 -waveform [list 0 $env(HIGH_NS)] [get_ports clk]
set_input_delay  0.1 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.1 -clock clk [all_outputs]

# Extra load on the first stage's output
if {$env(Y1_LOAD_PF) > 0} {
  set_load $env(Y1_LOAD_PF) [get_nets y1]
}

puts "== pulse width"
report_check_types -min_pulse_width -violators -verbose
puts "== electrical"
report_check_types -max_capacitance -max_slew -violators
puts "== clock pins"
foreach pin [get_pins {stage_*/CLK stage_*/Y stage_2/A stage_3/A}] {
  puts "[get_full_name $pin] is_clock [get_property $pin is_clock]"
}
puts "== end"
