# ---------------------------------------------------------------
# shift_cell.tcl  final layout with one cell moved off its wires
# ---------------------------------------------------------------
# Writes shifted_drc.rpt, and its log to standard output, from the
# final layout of a flow run with cell _157_ moved by two sites, so
# that check_drc reports real markers. The odb file is not written.
#   FLOW_RESULTS=RUN/results/ihp-sg13g2/test_sequencer/base \
#     openroad -no_splash -exit shift_cell.tcl > shifted_drc.log
read_db $::env(FLOW_RESULTS)/6_final.odb

set block [ord::get_db_block]
set cell  [$block findInst _157_]
lassign [$cell getLocation] x y
$cell setLocation [expr {$x + 960}] $y

drt::check_drc -output_file shifted_drc.rpt
puts "check_drc markers = [[$block findMarkerCategory DRC] getMarkerCount]"
