SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/caurb.toml
CROSSINGS := signoff/crossings.toml
CORNERS := tt slow fast

.PHONY: all test pytest signoff crossings unit ref clean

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

# reference current, divider, start-up and offset sink
ref:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) ref --corner $$corner; done

clean:
	rm -rf build .pytest_cache
