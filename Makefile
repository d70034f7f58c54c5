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

.PHONY: all cosim sequences typ gds core layout-png test pytest signoff clean

all: cosim gds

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
typ: $(COSIM) $(SEQUENCES)
	$(SIGNOFF) sim $(CONFIG) typ --corner tt
	$(PYTHON) doc/plot_vout.py $(TYP_RUN)/vout.txt benches/typ.json build/typ_vout.png

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# gds only draws, so a patched layout script is rebuilt by it alone.
gds:
	rm -f $(CORE_GDS) && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/core_gds.log 2>&1
	@test -s $(CORE_GDS) || { tail -n 20 build/core_gds.log; exit 1; }

core: gds
	$(SIGNOFF) run signoff/core.toml -j 2 | tee build/core.signoff.log
	@cat build/signoff/core/spec/table.md
	@tail -n 1 build/core.signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

layout-png: gds
	$$PYTHON_EXE doc/plot_layout.py $(CORE_GDS) doc/core_layout.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM) $(SEQUENCES)
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.log; \
		tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'; \
	done

clean:
	rm -rf build spec
