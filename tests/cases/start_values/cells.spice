* two own cells and one kit subcircuit, for the start-value tests
.subckt inner a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=1u
XR1 b mid vss rppd w=1u l=10u
XC1 mid vss cap_cmim w=5u l=5u
.ends inner
.subckt top_cell in out vdd vss
Xone in out
+ vdd vss inner
R2 out vss 1k
.ends top_cell
