SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/caurb.toml
CROSSINGS := signoff/crossings.toml
CORNERS := tt slow fast
MISMATCH_SAMPLES ?= 500
BREAKDOWN_SAMPLES ?= 200

.PHONY: all test pytest signoff crossings unit ref mismatch breakdown clean

all:
	$(SIGNOFF) sim $(CONFIG) dc --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# both configurations run, and either verdict failing fails the target
signoff:
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CROSSINGS) || status=1; \
	exit $$status

# supply, temperature and passive crossings, PA supply and choke cases
crossings:
	$(SIGNOFF) run $(CROSSINGS)

# gds/Id and DIBL of the driver unit at both range densities
unit:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) unit --corner $$corner; done

# reference current, divider and start-up
ref:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) ref --corner $$corner; done

# Longer fixed-seed mismatch runs of the dc bench than CI makes, written into
# doc/mismatch.md. signoff sim exits 1 when a row misses at a corner where it
# is not locked (idrv_typ away from tt), so only other codes stop the target.
mismatch:
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) dc --corner $$corner --samples $(MISMATCH_SAMPLES) \
	    --out build/mismatch/$$corner || [ $$? -eq 1 ] || exit 1; \
	done
	$(PYTHON) -m caurb.mismatch table $(MISMATCH_SAMPLES) doc/mismatch.md \
	  $(addprefix build/mismatch/,$(CORNERS))

# low-range sigma at slow split into its sources, in scratch copies under build/
breakdown:
	$(PYTHON) -m caurb.mismatch sensitivity doc/mismatch.md build/breakdown/sensitivity slow 0
	$(PYTHON) -m caurb.mismatch breakdown doc/mismatch.md build/breakdown/groups slow \
	  $(BREAKDOWN_SAMPLES) 0

clean:
	rm -rf build .pytest_cache
