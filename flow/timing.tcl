# ---------------------------------------------------------------
# timing.tcl  derated slack of the routed sequencer, one corner
# ---------------------------------------------------------------
set corner  $::env(TIMING_CORNER)
set results $::env(FLOW_RESULTS)
set out     $::env(TIMING_OUT)

# ---------------------------------------------------------------
# Routed design at one corner
# ---------------------------------------------------------------
foreach library $::env(TIMING_LIBS) {
    read_liberty $library
}
read_db   $results/6_final.odb
read_sdc  $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ---------------------------------------------------------------
# Derates
# ---------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---------------------------------------------------------------
# Worst path of each group
# ---------------------------------------------------------------
# Recovery and removal of the asynchronous reset count with setup and hold.
set sta_recovery_removal_checks_enabled 1
report_checks -path_delay max -digits 4 -fields {slew cap fanout} > $out/setup_$corner.rpt
report_checks -path_delay min -digits 4 -fields {slew cap fanout} > $out/hold_$corner.rpt
