read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# parasitics
# Wires are estimated with the platform's layer RC from the global routes that
# the flow kept in the routed database, not extracted from the detailed wires.
source $::env(PLATFORM_DIR)/setRC.tcl
if {![grt::have_routes]} {
  error "no global routes in $::env(TIMING_ODB)"
}
estimate_parasitics -global_routing

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
