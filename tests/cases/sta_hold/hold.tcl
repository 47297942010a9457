# ----------------------------------------------------------------------
# hold.tcl
# OpenSTA's library hold of the OA21's A at given slews.
# ----------------------------------------------------------------------

# Library and design
read_liberty $env(DOMINO_LIBERTY)
read_verilog $env(DESIGN)
link_design hold

# Ideal clock and input edges of the given slews
create_clock -name clk -period 4.0 -waveform {0 2.0} [get_ports clk]
set_clock_transition $env(CLOCK_SLEW_NS) [get_clocks clk]
set_input_transition $env(DATA_SLEW_NS) [get_ports {a b c}]
set_input_delay 0 -clock clk -clock_fall [get_ports {a b c}]

puts "== hold"
report_checks -path_delay min -to [get_pins slice/A] -fall_to [get_pins slice/A] -format full -digits 6
puts "== end"
