# ============================================================================
# Makefile   Almtic build, main job and tests
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON   ?= python3
BUILD    := build
KIT      := $(PDK_ROOT)/sky130A
XSCHEMRC := xschem/xschemrc
CELLS    := $(KIT)/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_V   := $(CELLS)/verilog/primitives.v $(CELLS)/verilog/sky130_fd_sc_hd.v
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
RTL      := rtl/sar_ctrl.sv rtl/almtic_logic.sv
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0

# Yosys's abc hangs on a long TMPDIR
export TMPDIR := /tmp

.PHONY: all setup netlists rtl synth gates full test unit logic signoff pending clean
.PHONY: full256 mismatch crossed layout

# ----------------------------------------------------------------------------
# Main job: the whole converter at typical
# ----------------------------------------------------------------------------

all: full

full: setup netlists layout rtl synth gates
	signoff sim signoff/almtic.toml full --corner tt | tee $(BUILD)/full_tt.log
	$(PYTHON) scripts/plot_spectrum.py $(BUILD)/signoff/almtic.sim.full doc/plots/spectrum_tt.png extracted

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in xschem ngspice iverilog vvp yosys magic signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d $(KIT) || { echo "missing kit: $(KIT)"; exit 1; }
	touch $@

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem wants a writable HOME with .xschem, and parallel runs share no undo file
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(CURDIR)/$(BUILD)/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(BUILD)/xschem $<
	@test -s $@

# ----------------------------------------------------------------------------
# Sampler layout
# ----------------------------------------------------------------------------

layout: $(BUILD)/layout/sampler.gds

# Magic waits at its prompt after a failed script, and an old GDS must not
# outlive a failed run.
$(BUILD)/layout/sampler.gds: layout/sampler.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/sky130A.magicrc layout/sampler.tcl < /dev/null
	@test -s $@
	$(PYTHON) layout/plot.py $@ doc/plots/sampler_layout.png

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl: $(BUILD)/rtl/almtic_cosim.vvp

$(BUILD)/rtl/almtic_cosim.vvp: rtl/almtic_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s almtic_cosim -o $@ $^ $(CELL_V)

synth: $(BUILD)/synth/almtic_logic.spice

$(BUILD)/synth/almtic_logic.json: flow/synth.tcl $(RTL)
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) OUT=$(@D) yosys -q -l $(@D)/yosys.log -c flow/synth.tcl

$(BUILD)/synth/almtic_logic.spice: $(BUILD)/synth/almtic_logic.json scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py spice $< almtic_logic $(CELLS)/spice/sky130_fd_sc_hd.spice $@

# the converter benches run the same RTL as XSPICE gates, with the delays of
# their own corner: sign-off takes almtic_logic_gates from the corner's file
GATE_CORNERS := tt ss_cold ff_hot

gates: $(BUILD)/xspice/almtic_logic.spice $(GATE_CORNERS:%=$(BUILD)/xspice/%/almtic_logic_gates.spice)

$(BUILD)/xspice/almtic_logic.json: flow/synth_gates.tcl $(RTL)
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) OUT=$(@D) yosys -q -l $(@D)/yosys.log -c flow/synth_gates.tcl

$(BUILD)/xspice/almtic_logic.spice: $(BUILD)/xspice/almtic_logic.json scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py wrapper $< almtic_logic $@

$(BUILD)/xspice/%/almtic_logic_gates.spice: $(BUILD)/xspice/almtic_logic.json scripts/logic_netlist.py flow/logic_delays.toml
	@mkdir -p $(@D)
	$(PYTHON) scripts/logic_netlist.py xspice $< almtic_logic flow/logic_delays.toml $* $@

# generated from the kit's Liberty corners and committed
flow/logic_delays.toml: scripts/logic_delays.py
	$(PYTHON) scripts/logic_delays.py $(CELLS)/lib $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: unit logic signoff pending

unit: setup rtl gates
	$(PYTHON) -m pytest -q tests

logic: $(BUILD)/rtl/tb_sar_ctrl.vvp
	vvp -n $< | tee $(BUILD)/rtl/tb_sar_ctrl.log
	@grep -q "^failures = 0$$" $(BUILD)/rtl/tb_sar_ctrl.log
	@grep -q "^reset_unknowns = 0$$" $(BUILD)/rtl/tb_sar_ctrl.log

$(BUILD)/rtl/tb_sar_ctrl.vvp: tests/rtl/tb_sar_ctrl.sv rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s tb_sar_ctrl -o $@ $^ $(CELL_V)

signoff: setup netlists layout rtl synth gates
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

CROSSINGS := ss_hot_low ff_hot_low ff_cold_high ss_cold_rc_low ff_hot_rc_high
SHORT     := comp fvf startup trimdc noise_sampler noise_comp gain full

full256: setup netlists layout rtl synth gates
	signoff sim signoff/extra/long.toml full256 --corner tt --at samples=256 | tee $(BUILD)/full256_tt.log
	$(PYTHON) scripts/plot_spectrum.py $(BUILD)/signoff/long.sim.full256 doc/plots/spectrum_256.png extracted

mismatch: setup netlists layout rtl synth gates
	signoff sim signoff/almtic.toml comp --corner tt --samples 30 --at vcm=0.03,0.3,0.6 | tee $(BUILD)/mismatch_comp.log
	signoff sim signoff/almtic.toml gain --corner tt --samples 30 | tee $(BUILD)/mismatch_gain.log

empty :=
comma := ,
crossed: setup netlists layout rtl synth gates $(CROSSINGS:%=$(BUILD)/xspice/%/almtic_logic_gates.spice)
	@for bench in $(SHORT); do \
	    signoff sim signoff/extra/crossed.toml $$bench --samples 0 -j 2 \
	        --corner $(subst $(empty) $(empty),$(comma),$(CROSSINGS)) \
	        --out $(BUILD)/signoff/crossed_$$bench | tee $(BUILD)/crossed_$$bench.log; done

clean:
	rm -rf $(BUILD)
