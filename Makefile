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

.PHONY: all cosim sequences typ corners mc test pytest signoff clean

all: cosim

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
# Corners and mismatch
# ------------------------------------------------------------------------------
# signoff sim --samples N draws seeds 1 to N, so make mc uses seeds 1 to
# $(SEEDS) at tt and seeds 1 to 5 at each other locked corner. signoff takes
# no single sample, so SEEDS must be 2 or more.
CORES       ?= 2
SEEDS       ?= 20
MC_BENCHES  := part buffer_offset cal_step
MC_PARTS    := build/mc/part.tt/spec/part/tt_sample_*/part.json

define TRANSISTOR_BENCHES
import sys, tomllib
config = tomllib.load(open(sys.argv[1], "rb"))
for bench in config.get("bench", []):
    if "deck" in bench:
        print(bench["name"])
    else:
        print(f"corners: skipped {bench['name']}, a command bench", file=sys.stderr)
endef

define LOCKED_CORNERS
import sys, tomllib
config = tomllib.load(open(sys.argv[1], "rb"))
includes = config.get("include", [])
corners = []
for path in [includes] if isinstance(includes, str) else includes:
    corners += [corner["name"] for corner in tomllib.load(open(path, "rb")).get("corner", [])]
names = [name for name in corners if sys.argv[2:] != ["others"] or name != "tt"]
print(",".join(names))
endef

# printed figures, 'BENCH RUN: name=value ...', collected from signoff sim logs
define FIGURE_LINES
import re, sys
from collections import defaultdict
def figures(paths):
    found = defaultdict(dict)
    for path in paths:
        for line in open(path):
            match = re.match(r"(\w+) (\w+): ((?:\w+=\S+ ?)+)$$", line.strip())
            if match:
                bench, run, pairs = match.groups()
                for pair in pairs.split():
                    name, value = pair.split("=", 1)
                    found[(bench, name)][run] = value
    return found
endef

define FIGURE_TABLE
$(FIGURE_LINES)
found = figures(sys.argv[2:])
corners = sys.argv[1].split(",")
print(f"{'bench':<16}{'figure':<26}" + "".join(f"{corner:>12}" for corner in corners))
for (bench, name), runs in sorted(found.items()):
    print(f"{bench:<16}{name:<26}" + "".join(f"{runs.get(corner, '-'):>12}" for corner in corners))
endef

# per-seed figures, 'name = value' in each sample's run.log and post.log
define SEED_TABLE
import re, statistics, sys
from collections import defaultdict
from pathlib import Path
found = defaultdict(lambda: defaultdict(dict))
for log in sorted(Path(sys.argv[1]).glob("*/spec/*/*_sample_*/*.log")):
    bench = log.parents[1].name
    corner, seed = re.match(r"(\w+?)_sample_(\d+)$$", log.parent.name).groups()
    for line in log.read_text().splitlines():
        match = re.match(r"(\w+) = (\S+)$$", line.strip())
        if match:
            found[(bench, match.group(1))][corner][int(seed)] = float(match.group(2))
for (bench, name), corners in sorted(found.items()):
    for corner, seeds in corners.items():
        values = [seeds[seed] for seed in sorted(seeds)]
        sigma = statistics.stdev(values) if len(values) > 1 else float("nan")
        print(f"{bench}.{name} at {corner}: mean {statistics.mean(values):.4g}, "
              f"sigma {sigma:.3g}, {len(values)} seeds")
        print("    " + "  ".join(f"{seed}: {seeds[seed]:.4g}" for seed in sorted(seeds)))
endef

export TRANSISTOR_BENCHES LOCKED_CORNERS FIGURE_TABLE SEED_TABLE

corners: $(COSIM) $(SEQUENCES)
	@mkdir -p build/corners
	@corners=$$($(PYTHON) -c "$$LOCKED_CORNERS" $(CONFIG)) && \
	benches=$$($(PYTHON) -c "$$TRANSISTOR_BENCHES" $(CONFIG)) || exit 1; \
	failed=""; \
	for bench in $$benches; do \
		echo "== $$bench at $$corners"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corners -j $(CORES) \
			--out build/corners/$$bench > build/corners/$$bench.log 2>&1 || failed="$$failed $$bench"; \
		cat build/corners/$$bench.log; \
	done; \
	$(PYTHON) -c "$$FIGURE_TABLE" $$corners $$(for bench in $$benches; do echo build/corners/$$bench.log; done) \
		| tee build/corners/table.txt; \
	if [ -n "$$failed" ]; then echo "corners: signoff sim failed for$$failed"; exit 1; fi

mc:
	@mkdir -p build/mc
	@others=$$($(PYTHON) -c "$$LOCKED_CORNERS" $(CONFIG) others) || exit 1; \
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
	$(PYTHON) -c "$$SEED_TABLE" build/mc | tee build/mc/seeds.txt; \
	$(PYTHON) doc/plot_mc.py doc/mc_inl.png $(MC_PARTS) || failed="$$failed plot"; \
	if [ -n "$$failed" ]; then echo "mc: failed$$failed"; exit 1; fi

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
