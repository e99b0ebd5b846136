# ------------------------------------------------------------------------------
# Makefile    build, benches and sign-off of the towstack link
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup build lane channel channel-size plots pytest signoff test clean

all: build

# ------------------------------------------------------------------------------
# Setup: Python packages the project imports
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Build: byte-compile the model and parse every circuit in ngspice
# ------------------------------------------------------------------------------
build: setup
	$(PYTHON) -m compileall -q sim model tests
	$(PYTHON) -m sim.lane --check --dir build/check

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
lane: build
	$(PYTHON) -m sim.lane --corner $(CORNER) --plot build/lane/$(CORNER)/eye_$(CORNER).png

channel: build
	$(PYTHON) -m sim.channel_plot --corner $(CORNER) --plot build/channel/$(CORNER)/channel_loss.png

channel-size: build
	$(PYTHON) -m sim.channel_size 524.4 702.3

plots: build
	$(PYTHON) -m sim.channel_plot --corner tt --plot doc/plots/channel_loss.png
	$(PYTHON) -m sim.lane --corner tt --plot doc/plots/eye_tt.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: setup build pytest signoff

clean:
	rm -rf build
