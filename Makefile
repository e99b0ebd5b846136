# ------------------------------------------------------------------------------
# Makefile    build, benches and sign-off of the towstack link
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup build rtl-check training-plot prerequisites lane-inputs lane lane25 release r8 clock-edge lane-crossed model budget model-plots channel channel-size crossed plots channel-plot eye-tt eye-ss_hot flow flow-plot layout layout-plot extract pytest signoff test results lane-schematic clean $(addprefix layout-,$(DRAWN))

all: build

# ------------------------------------------------------------------------------
# Setup: Python packages the project imports
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Build: byte-compile the model and parse every circuit in ngspice
# ------------------------------------------------------------------------------
build: setup rtl-check
	$(PYTHON) -m compileall -q sim model tests
	$(PYTHON) -m sim.lane --check --dir build/check

# Bit-order package regenerated against the committed copy, both tops read by Yosys
rtl-check:
	$(PYTHON) -m sim.bitorder --sv rtl/towstack_bitorder_pkg.sv --check
	$(PYTHON) -m sim.logic --rtl-check

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# The lane at one corner as signoff runs it, on every drawn cell's extraction (make
# extract). It ends on signoff's line for each row against its limit, the leaves'
# netlists as the bench's log names them and a verdict from signoff's exit status.
# The bench's log and the eye diagram stay in the run's folder, apart from the
# standalone runs' build/lane and build/lane25, because signoff only writes into a
# folder of its own.
LANE_BENCHES := lane lane25 release
LANE_TOOLS   := pdk ngspice iverilog yosys klayout magic signoff

prerequisites:
	@$(PYTHON) -m sim.prerequisites $(LANE_TOOLS)

# The build and extraction start only once the tools are known to be there
lane-inputs: prerequisites
	@$(MAKE) --no-print-directory build extract

$(LANE_BENCHES): lane-inputs
	@out=build/bench/$@/$(CORNER); plot=$$out/eye_$(CORNER).png; \
	echo "== signoff sim signoff/towstack.toml $@ --corner $(CORNER) --out $$out"; \
	LANE_PLOT=$(CURDIR)/$$plot signoff sim signoff/towstack.toml $@ --corner $(CORNER) --out $$out; \
	status=$$?; log=$$out/spec/$@/$(CORNER)/command.log; \
	[ ! -f $$log ] || sed -n '/^leaf netlists:/,/^rails used:/{/^rails used:/!p}' $$log; \
	if [ $$status -eq 0 ]; then verdict="no row missed"; else verdict="FAILED, a row missed or was not measured, or the bench did not run"; fi; \
	echo "== $@ at $(CORNER): $$verdict (signoff sim exit $$status)"; \
	echo "== bench log $$log"; \
	[ ! -f $$plot ] || echo "== eye diagram $$plot"; \
	exit $$status

# The clock lane's code moved 4 LSB from the code found, at ss_hot, on the extracted
# front end; recorded, not judged
r8: setup build
	$(PYTHON) -m sim.lane --corner ss_hot --clock-code-offset 4 --extracted --dir build/lane/r8

# Clock lane's dout edge shift per mV of threshold at the five corners, on the extracted
# front end; about 5 CPU minutes, outside CI
clock-edge: setup build
	$(PYTHON) -m sim.clock_edge --dir build/clock_edge

# The lane at a crossed corner of sim/crossed.py on the extracted front end; about 12 CPU
# minutes, outside CI, and no crossing enters the sign-off corners
CROSSING ?= ff_wcs_hot
lane-crossed: setup build
	$(PYTHON) -m sim.lane --corner $(CROSSING) --extracted --dir build/lane_crossed/$(CROSSING)

# Block runs, the link model and the training run at one corner
model: build
	$(PYTHON) -m sim.model_bench --corner $(CORNER) --dir build/model/$(CORNER)

# Swing and reach budget from block runs at the five corners, one after another
budget: build
	$(PYTHON) -m model.budget --dir build/budget

# Bathtub of the link model at ss_hot
model-plots: build extract
	$(PYTHON) -m sim.model_plot --corner ss_hot --extracted --dir build/model_plot/ss_hot --plot doc/plots/bathtub_ss_hot.png

channel: build
	$(PYTHON) -m sim.channel_plot --corner $(CORNER) --plot build/channel/$(CORNER)/channel_loss.png

channel-size: build extract
	$(PYTHON) -m sim.channel_size 531.0 709.4

# Block benches at the crossed corners beside the locked ones; about three hours on one
# thread, outside CI
crossed: build
	$(PYTHON) -m sim.crossed

# Channel loss and the eyes at tt and ss_hot on the extracted front end (make -j2 plots
# runs both lanes at once)
EYES := eye-tt eye-ss_hot

plots: channel-plot $(EYES)

channel-plot: build extract
	$(PYTHON) -m sim.channel_plot --corner tt --plot doc/plots/channel_loss.png

$(EYES): eye-%: build extract
	$(PYTHON) -m sim.lane --corner $* --extracted --dir build/plots/eye_$* --plot doc/plots/eye_$*.png

# One bring-up of the logic on the model with lane d3 dead, traced
training-plot: build
	$(PYTHON) -m sim.training_plot --plot doc/plots/training_trace.png

# Both tiers' logic through the stock OpenROAD flow into build/flow, with slack,
# route violations, derate and the serialisers' energy
flow: build
	$(PYTHON) flow/run.py --dir build/flow

# The lower tier's routed layout from the flow's own picture, after make flow
flow-plot:
	$(PYTHON) flow/plot.py --dir build/flow --plot doc/plots/logic_tx_layout.png

# ------------------------------------------------------------------------------
# Layout: the drawn cells and their abstracts from the kit's PCells, never committed
# ------------------------------------------------------------------------------
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# Drawn leaves besides the front end, each with its output pins for the abstract
LEAVES := rx_clkbuf rx_flop rx_latch rx_demux2 rx_div2 tx_driver tx_clkbuf tx_mux2 tx_div2
DRAWN  := rx_frontend $(LEAVES)

OUTPUTS_rx_clkbuf := out
OUTPUTS_rx_flop   := q
OUTPUTS_rx_latch  := q
OUTPUTS_rx_demux2 := q0,q1
OUTPUTS_rx_div2   := q,qb
OUTPUTS_tx_driver := pad
OUTPUTS_tx_clkbuf := out,outb
OUTPUTS_tx_mux2   := y
OUTPUTS_tx_div2   := q,qb

layout: $(addprefix layout-,$(DRAWN))

# The front end's script writes its own abstract
layout-rx_frontend:
	$(KLAYOUT) -r layout/rx_frontend.py

$(addprefix layout-,$(LEAVES)): layout-%:
	$(KLAYOUT) -r layout/$*.py
	$(PYTHON) layout/abstract.py build/gds/$*.gds build/lef/$*.lef --outputs $(OUTPUTS_$*)

# The front end alone, and the sampling path's leaves side by side
layout-plot: layout
	$(KLAYOUT) -r layout/plot.py
	PLOT_CELLS="rx_clkbuf rx_flop rx_latch" PLOT_FILE=doc/plots/rx_leaves_layout.png PLOT_SIZE="900 420" $(KLAYOUT) -r layout/plot.py
	PLOT_CELLS="tx_driver tx_clkbuf tx_mux2 tx_div2 rx_demux2 rx_div2" PLOT_FILE=doc/plots/leaves_layout.png PLOT_SIZE="1300 260" $(KLAYOUT) -r layout/plot.py

# Magic's extraction through the kit's match, then the fingers merged for simulation.
# The front end's configuration keeps its former name.
extract: layout
	@set -e; for cell in $(DRAWN); do \
	    config=signoff/$$cell.toml; [ $$cell != rx_frontend ] || config=signoff/frontend.toml; \
	    signoff extract $$config $$cell -D extracted=; \
	    $(PYTHON) -m sim.extracted build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice; \
	done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build extract
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: setup build pytest signoff

# The lane on every leaf's schematic at the five corners, for the results' table of
# how far the extractions move each figure (make -j5 lane-schematic runs the corners
# at once); about 50 CPU minutes, outside CI
SCHEMATIC_LANE    := build/lane_schematic
SCHEMATIC_CORNERS := tt ss_hot ss_cold ff_hot ff_cold

lane-schematic: $(addprefix lane-schematic-,$(SCHEMATIC_CORNERS))

$(addprefix lane-schematic-,$(SCHEMATIC_CORNERS)): lane-schematic-%: build
	@mkdir -p $(SCHEMATIC_LANE)/$*
	$(PYTHON) -m sim.lane --corner $* --dir $(SCHEMATIC_LANE)/$* > $(SCHEMATIC_LANE)/$*/command.log

# Tables of the last sign-off run's figures for the datasheet, and the lane's moves
# from its runs on schematics (make lane-schematic) to the sign-off run's
COMMIT           ?= $(shell git rev-parse --short HEAD)
SCHEMATIC_COMMIT ?= $(COMMIT)
results:
	$(PYTHON) doc/results.py --commit $(COMMIT) --schematic-lane $(SCHEMATIC_LANE) \
	    --schematic-commit $(SCHEMATIC_COMMIT) --out doc/results.rst

clean:
	rm -rf build
