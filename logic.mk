# ---------------------------------------------------------------
# logic.mk  test sequencer netlists and bench under build/logic
# ---------------------------------------------------------------
LOGIC_DIR     := build/logic
LOGIC_RTL     := rtl/test_sequencer.sv
LOGIC_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_PORTS   := clk rst_n test cmp loop_close cmp_clk_en \
                 count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 \
                 done vddl vss
LOGIC_ROOT    := $(abspath .)

.PHONY: logic logic_synth logic_cosim counter

logic: $(LOGIC_DIR)/test_sequencer.spice $(LOGIC_DIR)/test_sequencer.so $(LOGIC_DIR)/test_sequencer_cosim.spice

logic_synth: $(LOGIC_DIR)/test_sequencer.spice

logic_cosim: $(LOGIC_DIR)/test_sequencer.so $(LOGIC_DIR)/test_sequencer_cosim.spice

# ---------------------------------------------------------------
# Transistor form
# ---------------------------------------------------------------
$(LOGIC_DIR)/test_sequencer_synth.json: $(LOGIC_RTL) scripts/synth_logic.tcl
	@mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/synth.log -c scripts/synth_logic.tcl

$(LOGIC_DIR)/test_sequencer.spice: $(LOGIC_DIR)/test_sequencer_synth.json scripts/logic_spice.py
	python3 scripts/logic_spice.py $< $(LOGIC_CELLS) $@ --ports "$(LOGIC_PORTS)"

# ---------------------------------------------------------------
# Self-checking bench and reset test in Icarus
# ---------------------------------------------------------------
counter:
	scripts/counter_sim.sh $(LOGIC_DIR)/counter

# ---------------------------------------------------------------
# Co-simulation form
# ---------------------------------------------------------------
# Verilator through ngspice's vlnggen script. Icarus (ivlng) is not used:
# it lets one ngspice process run only one analysis, and test_mode runs
# an .ac and a transient. vlnggen names its output after the source, so
# the source is copied to a .v of the module's name first.
VLNGGEN := $(shell ngspice_root=$$(dirname $$(dirname $$(command -v ngspice))); echo $$ngspice_root/share/ngspice/scripts/vlnggen)

$(LOGIC_DIR)/test_sequencer.so: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_DIR)
	cp $< $(LOGIC_DIR)/test_sequencer.v
	cd $(LOGIC_DIR) && rm -rf test_sequencer_obj_dir && \
	  ngspice -b -p $(VLNGGEN) test_sequencer.v > vlnggen.log 2>&1 </dev/null
	@test -s $@ || { echo "logic.mk: vlnggen made no $@ (see $(LOGIC_DIR)/vlnggen.log)"; exit 1; }

# The committed subcircuit names its compiled file under $$ROOT, which
# signoff replaces. This copy has the path filled in for plain ngspice.
$(LOGIC_DIR)/test_sequencer_cosim.spice: benches/logic/test_sequencer_cosim.spice
	@mkdir -p $(LOGIC_DIR)
	sed 's|$$ROOT|$(LOGIC_ROOT)|g' $< > $@
