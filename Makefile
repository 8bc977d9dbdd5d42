SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/caurb.toml
CROSSINGS := signoff/crossings.toml
CORE := signoff/core.toml
TRIM := signoff/trim.toml
CORNERS := tt slow fast
MISMATCH_SAMPLES ?= 500
# The kit's PCell library writes its preprocessed modules to fixed names in the temporary
# folder, so klayout runs side by side (the fault builds) get a folder each.
KLAYOUT ?= TMPDIR=$$(mktemp -d) klayout
CORE_GDS := build/gds/caurb_core.gds
LEAF_GDS := $(CORE_GDS) $(patsubst %,build/gds/caurb_%.gds,ref ota switch feed scale trim)
TOP_GDS := build/gds/caurb.gds
TOP_LEF := build/lef/caurb.lef
TRIM_GDS := build/trim/flow/results/ihp-sg13g2/trim/base/6_final.gds
# the kit's PCell library, found by klayout on this path
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BREAKDOWN_SAMPLES ?= 200
PLOT_RUNS := build/plots
PLOT_CORES ?= 2
MODEL_RUNS ?= build/model

.PHONY: all gds plots tracking-plot test pytest signoff lane core crossings unit ref mismatch \
	crossings-mismatch trim-mismatch model datasheet breakdown clean

all: gds
	$(SIGNOFF) sim $(CONFIG) dc --corner tt --samples 0

test: pytest signoff

# every drawn leaf, the top and its LEF; the core prints its source-path report
gds: $(LEAF_GDS) $(TOP_GDS) $(TOP_LEF) build/trim/caurb_trim.sp

$(CORE_GDS): layout/core.py layout/draw.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -zz -r layout/core.py -rd out=$@

# the other leaves, each drawn by its own script (layout/ref.py draws caurb_ref)
build/gds/caurb_%.gds: layout/%.py layout/draw.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -zz -r $< -rd out=$@

# the top, placed from the six drawn leaves and the routed trim register, and its LEF
$(TOP_GDS): layout/caurb.py layout/draw.py $(LEAF_GDS) $(TRIM_GDS)
	$(KLAYOUT) -zz -r layout/caurb.py -rd out=$@

$(TOP_LEF): layout/lef.py $(TOP_GDS)
	mkdir -p $(dir $@)
	$(KLAYOUT) -zz -r layout/lef.py -rd gds=$(TOP_GDS) -rd out=$@

# The committed PNGs in doc/, made from what the project builds. doc/tracking.png is
# not among them: it needs the model's Monte Carlo, so it has a target of its own.
plots: doc/layout.png doc/caurb.png doc/toggle.png doc/powerup.png doc/loop.png doc/temperature.png \
	doc/trim.png

doc/layout.png: $(CORE_GDS) layout/plot.py
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=$(CORE_GDS) -rd out=$@

doc/caurb.png: $(TOP_GDS) layout/plot.py
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=$(TOP_GDS) -rd out=$@

# bench and options of each plot's runs
PLOT_BENCH_toggle := toggle --corner tt,slow,fast
PLOT_BENCH_powerup := ramp --corner tt,slow,fast
PLOT_BENCH_loop := stb --corner tt,slow,fast
PLOT_BENCH_temperature := dc --corner tt,slow,fast --samples 0 --at temp=-40,-15,10,35,60,85
PLOT_SIM = $(SIGNOFF) sim $(CONFIG) $(PLOT_BENCH_$*) -j $(PLOT_CORES) --out $(PLOT_RUNS)/$*

# the trim steps, codes 0 to 15 loaded through the register (signoff/trim.toml)
doc/trim.png: $(CORE_GDS) caurb/plots.py caurb/post.py benches/trim_step.sp $(TRIM)
	$(SIGNOFF) sim $(TRIM) step --corner tt,slow,fast -j $(PLOT_CORES) --out $(PLOT_RUNS)/trim
	$(PYTHON) -m caurb.plots trim $@ --runs $(PLOT_RUNS)/trim \
	  --command "$(SIGNOFF) sim $(TRIM) step --corner tt,slow,fast"

# signoff sim exits 1 when a row misses at a corner where it is not locked
# (idrv_typ away from tt), so caurb/plots.py judges each run by what it wrote.
doc/toggle.png doc/powerup.png doc/loop.png doc/temperature.png: doc/%.png: $(CORE_GDS) \
		caurb/plots.py caurb/measure.py $(wildcard ip/*.sp benches/*.sp) $(CONFIG)
	$(PLOT_SIM) || [ $$? -eq 1 ]
	$(PYTHON) -m caurb.plots $* $@ --runs $(PLOT_RUNS)/$* --command "$(PLOT_SIM)"

# Histograms of the tracking figures, transistors against the model. It reads the runs
# that make mismatch leaves in build/mismatch and the model's Monte Carlo in
# $(MODEL_RUNS), starts neither, and stops when either is missing.
tracking-plot:
	$(PYTHON) -m caurb.plots tracking doc/tracking.png --runs build/mismatch \
	  --model $(MODEL_RUNS) --samples $(MISMATCH_SAMPLES) \
	  --command "$(SIGNOFF) sim $(CONFIG) dc --corner CORNER --samples $(MISMATCH_SAMPLES) --out build/mismatch/CORNER (make mismatch)"

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, in two lanes side by side on an explicit split of the cores: the
# whole circuit alone in one, the leaves, the register, the top, the crossings and the trimmed
# range in turn in the other. One signoff run at a time left cores idle in each run's tail.
# A rectification job starts two ngspice processes, so a lane holds one core more than it was
# given for each such job that it runs. Any verdict failing fails the target.
CORES ?= $(shell nproc)
MAIN_CORES := $(shell echo $$(( ($(CORES) + 1) / 2 )))
SIDE_CORES := $(shell echo $$(( $(CORES) / 2 > 0 ? $(CORES) / 2 : 1 )))
LEAF_CONFIGS := $(CORE) signoff/ref.toml signoff/ota.toml signoff/switch.toml signoff/feed.toml \
	signoff/scale.toml
MAIN_CONFIGS := $(CONFIG)
SIDE_CONFIGS := $(LEAF_CONFIGS) signoff/register.toml signoff/top.toml $(CROSSINGS) $(TRIM)
LANES := build/lanes
signoff: gds
	mkdir -p $(LANES)
	$(MAKE) --no-print-directory lane LANE_CORES=$(MAIN_CORES) LANE_CONFIGS="$(MAIN_CONFIGS)" \
	  > $(LANES)/main.log 2>&1 & main=$$!; \
	$(MAKE) --no-print-directory lane LANE_CORES=$(SIDE_CORES) LANE_CONFIGS="$(SIDE_CONFIGS)" \
	  > $(LANES)/side.log 2>&1; side=$$?; \
	wait $$main; main=$$?; \
	cat $(LANES)/side.log $(LANES)/main.log; \
	test $$main -eq 0 && test $$side -eq 0

# one lane's configurations in turn, each with its wall and CPU time (user plus system)
lane:
	status=0; \
	for config in $(LANE_CONFIGS); do \
	  start=$$(date +%s); \
	  /usr/bin/time -f "cpu: $$config took %U s user and %S s system" \
	    $(SIGNOFF) run -j $(LANE_CORES) $$config || status=1; \
	  echo "time: $$config took $$(( $$(date +%s) - start )) s on $(LANE_CORES) cores"; \
	done; \
	exit $$status

# DRC, LVS and extraction of the drawn core, and its ratio bench
core: gds
	$(SIGNOFF) run $(CORE)

# supply, temperature and passive crossings, PA supply and choke cases
crossings: gds
	$(SIGNOFF) run $(CROSSINGS)

# gds/Id and DIBL of the driver unit at both range densities
unit: gds
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) unit --corner $$corner; done

# reference current, divider and start-up
ref: gds
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) ref --corner $$corner; done

# Longer fixed-seed mismatch runs of the dc bench than CI makes, written into
# doc/mismatch.md. signoff sim exits 1 when a row misses at a corner where it
# is not locked (idrv_typ away from tt), so only other codes stop the target.
mismatch: gds
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) dc --corner $$corner --samples $(MISMATCH_SAMPLES) \
	    --out build/mismatch/$$corner || [ $$? -eq 1 ] || exit 1; \
	done
	$(PYTHON) -m caurb.mismatch table $(MISMATCH_SAMPLES) doc/mismatch.md \
	  $(addprefix build/mismatch/,$(CORNERS))

# 100 fixed-seed samples of the dc bench at the four supply-temperature crossings,
# into doc/mismatch.md. As in make mismatch, only exit codes other than 1 stop it.
CROSSING_CORNERS := ss_highv_cold ff_highv_cold ss_lowv_hot ff_lowv_hot
CROSSING_SAMPLES ?= 100
crossings-mismatch: gds
	for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim $(CROSSINGS) dc --corner $$corner --samples $(CROSSING_SAMPLES) \
	    --out build/crossings-mismatch/$$corner || [ $$? -eq 1 ] || exit 1; \
	done
	$(PYTHON) -m caurb.mismatch crossings $(CROSSING_SAMPLES) doc/mismatch.md \
	  $(addprefix build/crossings-mismatch/,$(CROSSING_CORNERS))

# The model bench at each corner, then 100,000 samples of the model's Monte Carlo a
# corner against the 500-sample table that `make mismatch` wrote in doc/mismatch.md
model: gds
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/model/$$corner || exit 1; \
	done
	$(PYTHON) -m caurb.montecarlo doc/mismatch.md build/model build/model

# the electrical table of doc/datasheet.md, from the logs of the last `make signoff`
datasheet:
	$(PYTHON) -m caurb.datasheet doc/datasheet.md build/signoff/caurb \
	  "\`signoff run signoff/caurb.toml\` (make signoff)" build/signoff/trim \
	  "\`signoff run signoff/trim.toml\` (make signoff)"

# 100 fixed-seed samples of the trim steps at each corner, into doc/mismatch.md: a DC sweep
# over the 16 codes, sources standing in for the register (benches/trim_codes.sp). It runs on
# the leaves' schematics: no wiring capacitance bears on a DC sweep, the drawn devices match
# them (LVS), and one sample takes about 30 s at tt against 3.6 min with every leaf extracted.
# As in make mismatch, only exit codes other than 1 stop it.
TRIM_SAMPLES ?= 100
trim-mismatch: build/trim/caurb_trim.sp
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(TRIM) codes --corner $$corner --samples $(TRIM_SAMPLES) --schematic \
	    --out build/trim-mismatch/$$corner || [ $$? -eq 1 ] || exit 1; \
	done
	$(PYTHON) -m caurb.mismatch trim $(TRIM_SAMPLES) doc/mismatch.md \
	  $(addprefix build/trim-mismatch/,$(CORNERS))

# low-range sigma at slow split into its sources, in scratch copies under build/
breakdown:
	$(PYTHON) -m caurb.mismatch sensitivity doc/mismatch.md build/breakdown/sensitivity slow 0
	$(PYTHON) -m caurb.mismatch breakdown doc/mismatch.md build/breakdown/groups slow \
	  $(BREAKDOWN_SAMPLES) 0

clean:
	rm -rf build .pytest_cache

# TRIM REGISTER
# RTL benches, the stock OpenROAD flow on rtl/caurb_trim.sv with its figures, and the
# routed netlist as kit cell instances for ngspice and LVS. The flow starts afresh
# whenever a source changes, because ORFS does not rerun a stage when a script that
# config.mk names has changed.
TRIM_ODB := build/trim/flow/results/ihp-sg13g2/trim/base/6_final.odb
TRIM_FLOW_SOURCES := rtl/caurb_trim.sv flow/trim/run.sh flow/trim/config.mk \
	flow/trim/constraint.sdc $(filter-out flow/trim/figures.tcl,$(wildcard flow/trim/*.tcl))

.PHONY: rtl-test trim-flow

rtl-test:
	$(PYTHON) tests/rtl/run_trim.py

$(TRIM_ODB): $(TRIM_FLOW_SOURCES)
	rm -rf build/trim/flow
	flow/trim/run.sh

# the flow's merged GDS comes out of the same run
$(TRIM_GDS): $(TRIM_ODB)
	test -f $@

# the routed register with its ports labelled as in its netlist
build/gds/caurb_trim.gds: layout/trim.py $(TRIM_GDS)
	mkdir -p $(dir $@)
	$(KLAYOUT) -zz -r layout/trim.py -rd source=$(TRIM_GDS) -rd out=$@

trim-flow: $(TRIM_ODB)
	$(PYTHON) flow/trim/figures.py

build/trim/caurb_trim.sp: $(TRIM_ODB) flow/trim/spice.py
	$(PYTHON) flow/trim/spice.py $@
