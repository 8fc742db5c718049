# Decoder timing at one corner

# Load one corner and the routed parasitics
read_liberty $env(TIMING_LIBERTY)
read_verilog $env(TIMING_NETLIST)
link_design mode_decoder
read_sdc $env(TIMING_SDC)
read_spef $env(TIMING_SPEF)

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Stop on an unconstrained endpoint or another constraint fault
if {![check_setup -verbose]} {
    puts "error: check_setup found faults in the constraints"
    exit 1
}

# Report the worst setup and hold paths
puts "Corner: $env(TIMING_CORNER)"
report_parasitic_annotation
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
