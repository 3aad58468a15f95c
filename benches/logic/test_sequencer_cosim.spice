* ---------------------------------------------------------------
* test_sequencer_cosim.spice  test sequencer run by Verilator
* ---------------------------------------------------------------
* Compile first with make logic_cosim (Verilator through vlnggen). signoff replaces
* $ROOT with the project root in every deck and included file, so the
* compiled file is found from any run folder. For plain ngspice runs,
* include build/logic/test_sequencer_cosim.spice instead, which the
* same target writes with the path filled in.

.subckt test_sequencer clk rst_n test cmp loop_close cmp_clk_en
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ done vddl vss

* ---------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------
* input loads of the cell netlist: 20 flop clock pins on clk, 20 reset
* pins on rst_n, a few gates on test and cmp, with their wiring
XCclk   clk   vss cparasitic c=100f
XCrst_n rst_n vss cparasitic c=60f
XCtest  test  vss cparasitic c=10f
XCcmp   cmp   vss cparasitic c=10f
Ain [clk rst_n test cmp] [clk_d rst_n_d test_d cmp_d] to_logic
.model to_logic adc_bridge in_low=0.5 in_high=0.7 rise_delay=100p fall_delay=100p

* ---------------------------------------------------------------
* Verilog model
* ---------------------------------------------------------------
* Verilator orders the inputs as the module declares them, and the
* outputs one-bit ports first, then the bus most significant bit first.
Aseq [clk_d rst_n_d test_d cmp_d]
+ [loop_close_d cmp_clk_en_d done_d count9_d count8_d count7_d count6_d
+  count5_d count4_d count3_d count2_d count1_d count0_d] sequencer
.model sequencer d_cosim simulation="$ROOT/build/logic/test_sequencer.so" delay=300p

* ---------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------
* Each output leaves through 2 kOhm, so the pin load shapes its edges
* as it would on a standard-cell driver.
Aout [loop_close_d cmp_clk_en_d count0_d count1_d count2_d count3_d count4_d
+ count5_d count6_d count7_d count8_d count9_d done_d]
+ [loop_close_o cmp_clk_en_o count0_o count1_o count2_o count3_o count4_o
+ count5_o count6_o count7_o count8_o count9_o done_o] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

Rloop_close loop_close_o loop_close 2k
Rcmp_clk_en cmp_clk_en_o cmp_clk_en 2k
Rcount0     count0_o     count0     2k
Rcount1     count1_o     count1     2k
Rcount2     count2_o     count2     2k
Rcount3     count3_o     count3     2k
Rcount4     count4_o     count4     2k
Rcount5     count5_o     count5     2k
Rcount6     count6_o     count6     2k
Rcount7     count7_o     count7     2k
Rcount8     count8_o     count8     2k
Rcount9     count9_o     count9     2k
Rdone       done_o       done       2k

* vddl and vss carry no current in this form.
Rvddl       vddl         vss        1g
.ends test_sequencer
