# ---------------------------------------------------------------
# synth_logic.tcl  test sequencer synthesis to sg13g2 cells
# ---------------------------------------------------------------
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     build/logic

# ---------------------------------------------------------------
# Read and elaborate
# ---------------------------------------------------------------
read_liberty -lib $liberty
read_slang rtl/test_sequencer.sv
hierarchy -check -top test_sequencer
synth -top test_sequencer -flatten
splitnets
yosys rename -wire t:*DFF*

# ---------------------------------------------------------------
# Map to the kit's cells
# ---------------------------------------------------------------
# Scan flops are kept out so that every register maps to a plain
# flop with an asynchronous active-low reset.
dfflibmap -liberty $liberty -dont_use *sdf*
abc -liberty $liberty -dont_use *sdf* -dont_use *dlygate* -dont_use sg13g2_sighold
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# ---------------------------------------------------------------
# Reports and netlists
# ---------------------------------------------------------------
tee -o $out/test_sequencer_stat.txt stat -liberty $liberty
check -assert
write_verilog -noattr $out/test_sequencer_synth.v
write_json $out/test_sequencer_synth.json
