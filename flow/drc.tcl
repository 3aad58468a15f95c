# ---------------------------------------------------------------
# drc.tcl  detailed router's rule check of the final layout
# ---------------------------------------------------------------
read_db $::env(FLOW_RESULTS)/6_final.odb

# The fill cells are placed after routing, so the final layout is
# checked again rather than trusting the router's last count.
drt::check_drc -output_file $::env(DRC_REPORT)
set category [[ord::get_db_block] findMarkerCategory DRC]
puts "check_drc markers = [$category getMarkerCount]"
