# ------------------------------------------------------------------------------
# Makefile
# Build, benches and sign-off of crudac
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/crudac.toml
COSIM   := build/cosim/crudac_cosim.so
RTL     := rtl/crudac_cosim.sv rtl/crudac_logic.sv
SEQUENCES := benches/typ.vec benches/typ.json benches/step.vec benches/step.json
TYP_RUN := build/signoff/crudac.sim.typ/spec/typ/tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS := build/gds/crudac_core.gds

.PHONY: all cosim sequences typ gds core layout-png corners mc crossed offset-budget model trim logic flow \
	datasheet test pytest signoff clean

all: cosim $(CORE_GDS) model

# ------------------------------------------------------------------------------
# Logic for d_cosim
# ------------------------------------------------------------------------------
cosim: $(COSIM)

# vlnggen names its library after a .v argument only, so the .sv build
# leaves a hidden .so that is renamed here.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# ------------------------------------------------------------------------------
# Bench stimulus
# ------------------------------------------------------------------------------
sequences: $(SEQUENCES)

$(SEQUENCES) &: benches/sequence.py
	$(PYTHON) benches/sequence.py typ step

# ------------------------------------------------------------------------------
# Whole circuit at typical
# ------------------------------------------------------------------------------
typ: $(COSIM) $(SEQUENCES) $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) typ --corner tt
	$(PYTHON) doc/plot_vout.py $(TYP_RUN)/vout.txt benches/typ.json build/typ_vout.png

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# gds always draws, so a patched layout script is rebuilt by it alone; the
# benches and the sign-off take the file, drawn once after a script changes.
define draw_core
	rm -f $(CORE_GDS) && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/core_gds.log 2>&1
	@test -s $(CORE_GDS) || { tail -n 20 build/core_gds.log; exit 1; }
endef

gds:
	$(draw_core)

$(CORE_GDS): layout/core.tcl layout/tapbuf.tcl
	$(draw_core)

core: gds
	$(SIGNOFF) run signoff/core.toml -j 2 | tee build/core.signoff.log
	@cat build/signoff/core/spec/table.md
	@tail -n 1 build/core.signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

layout-png: $(CORE_GDS)
	$$PYTHON_EXE doc/plot_layout.py $(CORE_GDS) doc/core_layout.png

# Corners and mismatch
# ------------------------------------------------------------------------------
# signoff sim --samples N draws seeds 1 to N, so make mc uses seeds 1 to
# $(SEEDS) at tt and seeds 1 to 5 at each other locked corner. signoff takes
# no single sample, so SEEDS must be 2 or more.
CORES       ?= 2
SEEDS       ?= 20
MC_BENCHES  := part buffer_offset cal_step
MC_PARTS    := build/mc/part.tt/spec/part/tt_sample_*/part.json

SWEEP       := $(PYTHON) benches/sweep.py
CROSSED     := benches/crossed.toml

# $(call sweep,FOLDER,CONFIG,CORNER LIST,BENCH LIST) runs each bench at
# every corner of the list through signoff sim and prints one table
define sweep
	@mkdir -p build/$(1)
	@corners=$$($(3)) && benches=$$($(4)) || exit 1; \
	failed=""; \
	for bench in $$benches; do \
		echo "== $$bench at $$corners"; \
		$(SIGNOFF) sim $(2) $$bench --corner $$corners -j $(CORES) \
			--out build/$(1)/$$bench > build/$(1)/$$bench.log 2>&1 || failed="$$failed $$bench"; \
		cat build/$(1)/$$bench.log; \
	done; \
	$(SWEEP) table $$corners $$(for bench in $$benches; do echo build/$(1)/$$bench.log; done) \
		| tee build/$(1)/table.txt; \
	if [ -n "$$failed" ]; then echo "$(1): signoff sim failed for$$failed"; exit 1; fi
endef

# every deck bench at every locked corner
corners: $(COSIM) $(SEQUENCES) $(CORE_GDS)
	$(call sweep,corners,$(CONFIG),$(SWEEP) corners $(CONFIG),$(SWEEP) benches $(CONFIG))

# each block's shortest bench at the crossings of the specification's ranges
CROSSED_BENCHES := step cal_step buffer_offset powerup tapbuf_loop outamp_loop vtoi_loop

crossed: $(COSIM) $(SEQUENCES) $(CORE_GDS)
	$(call sweep,crossed,$(CROSSED),$(SWEEP) corners $(CROSSED) --own,echo $(CROSSED_BENCHES))

# budget of the tap buffer by device at every locked and crossed corner, set
# against buffer_offset's row at the locked corners
BUDGET_DIR := build/offset_budget

offset-budget: $(CORE_GDS)
	@mkdir -p $(BUDGET_DIR)
	@locked=$$($(SWEEP) corners $(CONFIG)) && crossed=$$($(SWEEP) corners $(CROSSED) --own) || exit 1; \
	$(SIGNOFF) sim $(CONFIG) offset_budget --corner $$locked -j $(CORES) \
		--out $(BUDGET_DIR)/locked > $(BUDGET_DIR)/locked.log 2>&1 || { cat $(BUDGET_DIR)/locked.log; exit 1; }; \
	$(SIGNOFF) sim $(CROSSED) offset_budget --corner $$crossed -j $(CORES) \
		--out $(BUDGET_DIR)/crossed > $(BUDGET_DIR)/crossed.log 2>&1 || { cat $(BUDGET_DIR)/crossed.log; exit 1; }; \
	$(SIGNOFF) sim $(CONFIG) buffer_offset --corner $$locked -j $(CORES) \
		--out $(BUDGET_DIR)/measured > $(BUDGET_DIR)/measured.log 2>&1 || { cat $(BUDGET_DIR)/measured.log; exit 1; }; \
	cat $(BUDGET_DIR)/locked.log $(BUDGET_DIR)/crossed.log $(BUDGET_DIR)/measured.log
	$(PYTHON) doc/budget.py --run $(RUN) --from $(BUDGET_DIR) --out doc/offset_budget.rst

mc: $(CORE_GDS)
	@mkdir -p build/mc
	@others=$$($(SWEEP) corners $(CONFIG) --others) || exit 1; \
	failed=""; \
	for bench in $(MC_BENCHES); do \
		echo "== $$bench at tt, seeds 1 to $(SEEDS)"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples $(SEEDS) -j $(CORES) \
			--out build/mc/$$bench.tt > build/mc/$$bench.tt.log 2>&1 || failed="$$failed $$bench.tt"; \
		cat build/mc/$$bench.tt.log; \
		echo "== $$bench at $$others, seeds 1 to 5"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $$others --samples 5 -j $(CORES) \
			--out build/mc/$$bench.corners > build/mc/$$bench.corners.log 2>&1 || failed="$$failed $$bench.corners"; \
		cat build/mc/$$bench.corners.log; \
	done; \
	$(SWEEP) seeds build/mc | tee build/mc/seeds.txt; \
	$(PYTHON) doc/plot_mc.py doc/mc_inl.png $(MC_PARTS) || failed="$$failed plot"; \
	if [ -n "$$failed" ]; then echo "mc: failed$$failed"; exit 1; fi

# ------------------------------------------------------------------------------
# Model, trim, logic and flow
# ------------------------------------------------------------------------------
MODEL_OSDI := build/model/crudac_model.osdi
SEED       ?= 7
TRIM_RUN   := build/trim/spec/model/tt_sample_$(SEED)

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/crudac_model.va
	mkdir -p build/model
	openvaf $< -o $@

# signoff draws seeds 1 to N, so the part of seed SEED comes with those below
# it. The agreement rows read seeds 1 to 5 only, so signoff sim reports them
# unmeasured above 5 and exits 1; the part of seed SEED is judged by its own
# run, which writes model.json only when every simulation and check passed.
trim: $(CORE_GDS) $(MODEL_OSDI)
	@mkdir -p build
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --samples $(SEED) -j $(CORES) --out build/trim \
		> build/trim.log 2>&1
	@cat build/trim.log
	@test -s $(TRIM_RUN)/model.json || { echo "trim: seed $(SEED) gave no model.json, see $(TRIM_RUN)"; exit 1; }
	$(PYTHON) doc/plot_trim.py $(TRIM_RUN)/model.json build/trim_seed$(SEED).png

logic:
	bash benches/logic.sh build/logic

flow:
	bash flow/run.sh build/flow_run

# ------------------------------------------------------------------------------
# Datasheet from a named run
# ------------------------------------------------------------------------------
# RUN names the run in the datasheet. Without a run folder of its own the
# datasheet waits for a whole sign-off of both configurations.
RUN     ?= local
RUN_DIR ?= build/signoff/crudac

datasheet: $(RUN_DIR)/spec/values.csv
	$(PYTHON) doc/datasheet.py --run $(RUN) --from $(RUN_DIR) --out doc

build/signoff/crudac/spec/values.csv:
	$(MAKE) signoff

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, each to its own log, printed when all end.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: $(COSIM) $(SEQUENCES) $(CORE_GDS) $(MODEL_OSDI)
	@for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; wait
	@failed=""; for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		echo "== signoff run $$config"; cat $$log; \
		tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed for$$failed"; exit 1; fi

clean:
	rm -rf build spec
