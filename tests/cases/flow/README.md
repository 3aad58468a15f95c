# Flow reports for the figure tests

These files were written by `flow/run_flow.sh` in the run
`signoff sim signoff/biquad.toml counter_flow --out build/signoff/flow_sim`
(route.log is the flow's 5_2_route.log). shifted_drc.rpt and
shifted_drc.log were written by shift_cell.tcl from the final layout of
the same run.
