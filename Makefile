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

# Sign-off runs at most four simulations at once, and after the benches it
# splits them evenly over the three planted faults. On this eight-core
# machine a run takes about a third more CPU time with six to eight at once
# than alone (a gain seed 74 CPU-seconds against 55), and CI has 180
# CPU-minutes.
JOBS     := $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
RTL      := rtl/sar_ctrl.sv rtl/almtic_logic.sv
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0

# Yosys's abc hangs on a long TMPDIR
export TMPDIR := /tmp

.PHONY: all setup netlists rtl synth gates routed full test unit logic signoff pending clean
.PHONY: full256 mismatch crossed layout skew32 skew_kick skew_groups plots floating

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

# generated from the kit's Liberty corners and the routed design, and committed
flow/logic_delays.toml: scripts/logic_delays.py flow/routed_delays.toml
	$(PYTHON) scripts/logic_delays.py $(CELLS)/lib $@ flow/routed_delays.toml

# runs the OpenROAD flow and times its routed design at every converter
# corner, then the delays above
ROUTED := $(BUILD)/flow/orfs/results/sky130hd/almtic_logic/base

routed:
	bash flow/run.sh $(BUILD)/flow
	$(PYTHON) scripts/routed_delays.py $(CELLS)/lib $(ROUTED) flow/routed_delays.toml
	$(MAKE) flow/logic_delays.toml

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: unit logic routine signoff pending

unit: setup rtl synth gates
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
	    signoff run -j $(JOBS) $$config || status=1; done; exit $$status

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

# comparator offset behind the extracted sampler with its top plates
# floating, over the 30 seeds of the comp bench
floating: setup netlists layout
	signoff sim signoff/extra/floating.toml comp_float --corner tt --samples 30 -j 2 \
	    --out $(BUILD)/signoff/floating.sim.comp_float | tee $(BUILD)/floating_tt.log

# channel 2 against channel 1 at code 32 over 30 seeds, extracted sampler
skew32: setup netlists layout
	signoff sim signoff/extra/long.toml skew32 --corner tt --samples 30 --out $(BUILD)/signoff/long.sim.skew32 | tee $(BUILD)/skew32_tt.log

# the same with the other channel sampling 50 ns before each measured edge
skew_kick: setup netlists layout
	signoff sim signoff/extra/long.toml skew_kick --corner tt --samples 30 -j $(JOBS) \
	    --out $(BUILD)/signoff/long.sim.skew_kick | tee $(BUILD)/skew_kick_tt.log

# the same 30 seeds with the mismatch of one device group at a time
SKEW_GROUPS := reference clock buffers enable gate discharge switch boost
skew_groups: setup netlists layout
	@mkdir -p $(BUILD)/skew_groups
	@for group in all $(SKEW_GROUPS); do \
	    signoff sim signoff/extra/long.toml skew32 --corner tt --samples 30 -j $(JOBS) -D group=$$group \
	        --out $(BUILD)/skew_groups/$$group > $(BUILD)/skew_groups/$$group.log || exit 1; \
	    head -n 1 $(BUILD)/skew_groups/$$group.log; done
	$(PYTHON) scripts/skew_groups.py $(BUILD)/skew_groups $(SKEW_GROUPS) | tee $(BUILD)/skew_groups.log

# datasheet plots from the sign-off run of make test
plots:
	$(PYTHON) scripts/plot_trim.py $(BUILD)/signoff/almtic doc/plots/trim_curves.png
	$(PYTHON) scripts/plot_model.py $(BUILD)/signoff/almtic/spec/model/tt doc/plots/model_tt.png

empty :=
comma := ,
crossed: setup netlists layout rtl synth gates $(CROSSINGS:%=$(BUILD)/xspice/%/almtic_logic_gates.spice)
	@for bench in $(SHORT); do \
	    signoff sim signoff/extra/crossed.toml $$bench --samples 0 -j 2 \
	        --corner $(subst $(empty) $(empty),$(comma),$(CROSSINGS)) \
	        --out $(BUILD)/signoff/crossed_$$bench | tee $(BUILD)/crossed_$$bench.log; done

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Real-number model, trim routine and model records
# ----------------------------------------------------------------------------

# The records read the parameters of a model bench run at CORNER, by
# default the sign-off run's. MODEL_RUN can name the --out folder of a
# signoff sim run of the model bench instead.
CORNER     ?= tt
MODEL_RUN  ?= $(BUILD)/signoff/almtic
PARAMS     := $(MODEL_RUN)/spec/model/$(CORNER)/model.params
MODEL_SV   := model/plusargs_pkg.sv model/trim_search.sv model/almtic_model.sv model/almtic_clocks.sv
MODEL_VVP  := $(BUILD)/model/search_top.vvp $(BUILD)/model/image_top.vvp
ROUTINE    := $(BUILD)/model/tb_trim_search.vvp

.PHONY: model routine density model_spectrum params

model: $(MODEL_VVP)

$(BUILD)/model/%_top.vvp: model/%_top.sv $(MODEL_SV)
	@mkdir -p $(@D)
	iverilog -g2012 -s $*_top -o $@ $(MODEL_SV) $<

$(ROUTINE): tests/model/tb_trim_search.sv $(MODEL_SV)
	@mkdir -p $(@D)
	iverilog -g2012 -s tb_trim_search -o $@ $(MODEL_SV) $<

# fails on a case that does not run through, lists the cases that miss
routine: $(ROUTINE)
	$(PYTHON) scripts/routine_cases.py $(ROUTINE) tests/cases/model_linear.txt

# a file of another corner, or none, stops the record
params:
	@test -s $(PARAMS) || { echo "no model bench run at $(CORNER): $(PARAMS) is missing;" \
	    "run signoff sim signoff/almtic.toml model --corner $(CORNER) --out DIR and give MODEL_RUN=DIR"; exit 1; }
	@grep -q "^# Almtic model parameters at $(CORNER)," $(PARAMS) || \
	    { echo "$(PARAMS) is not a model bench run at $(CORNER)"; exit 1; }

density: model params
	@echo "Code density of the model, not of transistors, parameters $(PARAMS)"
	vvp -n $(BUILD)/model/image_top.vvp +params=$(PARAMS) +samples=1048576 +tone_hz=1.1e6 \
	    +level_dbfs=0.5 +out=$(BUILD)/model/density_codes.txt
	$(PYTHON) scripts/code_density.py $(BUILD)/model/density_codes.txt doc/plots/model_density.png

# the routine sets the code at a bench skew of +50 ps, then the record runs there
model_spectrum: model params
	@echo "Spectrum of the model, not of transistors, parameters $(PARAMS)"
	vvp -n $(BUILD)/model/search_top.vvp +params=$(PARAMS) +skew_ps=50 > $(BUILD)/model/spectrum_search.log
	@cat $(BUILD)/model/spectrum_search.log
	@grep -q "^status = ok$$" $(BUILD)/model/spectrum_search.log
	vvp -n $(BUILD)/model/image_top.vvp +params=$(PARAMS) +skew_ps=50 \
	    +code=$$(sed -n 's/^code = //p' $(BUILD)/model/spectrum_search.log) \
	    +out=$(BUILD)/model/spectrum_codes.txt
	$(PYTHON) scripts/model_spectrum.py $(BUILD)/model/spectrum_codes.txt doc/plots/model_spectrum.png \
	    "9.70 MHz at -1 dBFS, bench skew +50 ps, code $$(sed -n 's/^code = //p' $(BUILD)/model/spectrum_search.log), shift $$(sed -n 's/^shift_ps = //p' $(BUILD)/model/spectrum_search.log) ps"
