# towstack

towstack is a 2 Gb/s-per-lane vertical link IP for a logic die carrying stacked memory
dies, in IHP SG13G2 1.2 V CMOS. Eight data lanes and a spare cross the tiers in one
through-silicon via (TSV) each, beside a tenth lane that forwards a 1 GHz half-rate
clock. The clock lane and the data lanes pass through the same driver, routing, TSV,
amplifier, converter and buffer depth, and each data lane reaches its samplers through
a replica of the clock tree. The sampling point therefore follows process, supply and
temperature without retraining. The circuits are hand-written SPICE on the kit's
transistors, resistors and capacitors. The logic of both tiers is SystemVerilog: it
calibrates the front ends' offset once at bring-up, aligns the words, checks each lane
with PRBS7 and repairs one dead lane onto the spare. The datasheet is
`doc/datasheet.rst`.

The block diagram of one data lane and the clock lane is given below.

```
 lower tier                                                   upper tier
 d[7:0] @250M -> tx_mux2 x4 (250M) -> x2 (500M) -> x1 (1G, I) -> tx_driver (0.4 V)
              -> route -> pad -> TSV -> pad -> route -> rx_frontend -> rx_replica
              -> rx_flop x2 (rise, fall) -> rx_latch -> rx_demux2 x2 (500M) -> x4 (250M) -> q[7:0]
 clock lane:  tx_mux2 (1G, Q, 1 and 0) -> tx_driver -> same channel -> rx_frontend
              -> rx_clock_tree (1 -> 3 -> 9) -> samplers and demux clocks of nine lanes
 shared:      I/Q buffers (tx_clkbuf) and the divider chain (tx_div2: 1G -> 500M -> 250M)
```

## Results

The table gives the figures of data lane d3 and the clock lane on transistors, with
both neighbours toggling, from the clean-clone run of `.ci/run` on commit 140b838 (the
lane bench `python3 -m sim.lane` and the others named in the run column). Every one of
the ten leaves in every lane of the deck is its extracted layout (Magic's capacitance,
`make extract`); the wires between leaves are estimated loads in the upper-level
netlists, which are never drawn. All figures of that run are in `doc/results.rst`,
which `make results` writes from it, with a table of how far each lane figure moved from
the lane on every leaf's schematic (`make lane-schematic` on the same commit).

| figure | limit | run | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|--------|-------|-----|----|--------|---------|--------|---------|
| PRBS7 bit errors / bits compared | 0 / at least 127 | lane bench, every leaf extracted | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| eye height at the amplifier output (mV) | at least 120 | lane bench | 757 | 512 | 815 | 532 | 885 |
| eye width at the amplifier output (ps) | at least 250 | lane bench | 470 | 428 | 464 | 459 | 485 |
| sampling margin, rising / falling sampler (ps) | at least 0 | lane bench | 149 / 168 | 82 / 120 | 91 / 139 | 174 / 160 | 189 / 195 |
| sampling place, rising / falling sampler (ps) | drift at most 60 | lane bench | -20.0 / -0.4 | -43.0 / -3.1 | -32.8 / 15.5 | -7.3 / -21.1 | -8.1 / -1.8 |
| tree to leaf less converter through replica (ps) | within 10 | lane bench | 4.2 | 6.0 | 5.9 | 3.1 | 2.3 |
| I buffer less Q buffer delay (ps) | within 5 | lane bench | -0.10 | -0.13 | -0.11 | -0.33 | -0.36 |
| worst latch and demux slack, setup / hold (ps) | at least 0 | lane bench | 450 / 196 | 418 / 283 | 408 / 280 | 488 / 144 | 471 / 138 |
| final TX mux's input setup / hold (ps) | at least 220 / 0 | lane bench | 625 / 357 | 467 / 512 | 477 / 503 | 716 / 272 | 734 / 254 |
| energy (pJ/bit) | at most 6 at tt | lane bench | 1.30 | | | | |
| model against transistors, eye height / worse margin (% off) | at most 20 | lane bench and link model | 5.3 / 3.5 | 6.2 / 7.3 | 5.1 / 6.3 | 3.7 / 1.8 | 5.1 / 2.4 |
| channel loss at 1 GHz, 3 dB / 5 dB routes (dB) | 3.0 to 3.1 / 5.0 to 5.1 (stretch) at tt | channel deck, extracted front end | 3.05 / 5.05 | | | | |
| offset after trim, worst of 30 samples (mV) | at most 10 | frontend bench, extracted layout | 2.98 | 4.13 | 3.13 | 4.63 | 5.38 |
| offset before trim, worst of 30 samples (mV) | reported | frontend bench, extracted layout | 7.41 | 9.13 | 8.13 | 9.53 | 6.18 |
| pad to dout duty distortion (ps) | at most 15 (project row, open) | delay deck, extracted layout | 2.8 | 10.7 | 22.4 | 50.5 | 12.3 |
| tree against replica, drawn stage (ps) | within 10 | skew bench of rx_clkbuf, extracted | 4.2 | 6.1 | 5.9 | 3.0 | 2.8 |
| sampler setup plus hold (ps) | at most 100 | window bench of rx_flop, extracted | 60.5 | 85.5 | 76.4 | 51.0 | 41.4 |
| retiming latch setup plus hold (ps) | at most 100 | window bench of rx_latch, extracted | 8.1 | 11.1 | 12.6 | 4.0 | 3.6 |
| demux setup plus hold, worse capture edge (ps) | at most 150 | window bench of rx_demux2, extracted | 75.6 | 117.5 | 120.6 | 60.6 | 50.6 |
| RX divider's highest clock after reset (GHz) | at least 1.5 | toggle bench of rx_div2, extracted | 2.75 | 1.91 | 1.94 | 3.69 | 3.91 |
| pad swing after four equal bits (mV) | at least 360 | swing bench of tx_driver, extracted | 400.1 | 380.0 | 380.0 | 420.3 | 420.1 |
| I less Q buffer delay at their loads (ps) | at most 5 | skew bench of tx_clkbuf, extracted | 0.71 | 0.87 | 0.84 | 0.74 | 0.54 |
| final mux setup plus hold, worse input (ps) | at most 150 | window bench of tx_mux2, extracted | 46.0 | 69.5 | 66.3 | 40.2 | 32.6 |
| TX divider's highest clock (GHz) | at least 1.5 | toggle bench of tx_div2, extracted | 2.69 | 1.84 | 1.88 | 3.66 | 3.88 |
| eye height (mV) / sampling margin, worse sampler (ps) | at least 120 / at least 0 | model bench, link model | 797 / 143 | 543 / 77 | 856 / 85 | 551 / 157 | 930 / 185 |
| training with one dead lane repaired (us) | at most 20 | model bench, logic on the SystemVerilog model | 13.91 | 13.91 | 13.91 | 13.91 | 13.91 |
| log10 of the BER estimate, routes lengthened to 5 dB | below -12 (stretch) | model bench, 1.0 mV rms noise and 3.0 ps rms jitter assumed | -1189 | -334 | -1244 | -813 | -2540 |
| PRBS7 bit errors / bits compared at 2.5 Gb/s | 0 / at least 127 (open) | lane25 bench, every leaf extracted | 0 / 128 | 10 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| eye height / width at 2.5 Gb/s (mV, ps) | at least 120 / 200 | lane25 bench | 657 / 360 | 357 / 299 | 708 / 354 | 432 / 341 | 830 / 378 |
| sampling margin at 2.5 Gb/s, rising / falling (ps) | at least 0 (open) | lane25 bench | 86 / 107 | -25 / 2 | 28 / 78 | 109 / 99 | 132 / 139 |
| lanes whose RX dividers start apart, worst release instant | 0 at tt, ss_hot and ff_cold | release bench, rx_div2 and rx_clkbuf extracted, mismatch seed 1 | 0 | 0 | | | 0 |
| logic bench failures / cases run | 0 / at least 4 | logic bench, RTL on the SystemVerilog model, no corners | 0 / 46 | | | | |
| unknown output bits during and after reset | 0 | logic bench, Icarus, no corners | 0 | | | | |
| worst setup / hold slack, both tiers, slow and fast Liberty corners (ns) | at least 0 | flow bench, routed logic with extracted parasitics, 5 % derate | 0.303 / 0.078 | | | | |
| detailed-route violations, both tiers / derate (%) | 0 / at least 5 | flow bench | 0 / 5 | | | | |

The sampling place is the sampler's clock edge against the centre of the data eye at
its input, and a negative value is early. The largest drift from tt is 23.0 ps (rising
sampler at ss_hot) against 60 ps allowed. The model agrees with the transistors within
6.2 % on the eye height and 7.3 % on the sampling margin (both at ss_hot), against the
specification's 20 %. The model takes the converter's delay of each data edge from a
block run that measures it after runs of one to seven bits (design note on the model's
margin per edge).

Every leaf is drawn by its own script from the kit's PCells (`layout/CELL.py`), and
every leaf's configuration ends SIGNOFF PASS but the front end's. The front end is
drawn in 117.5 by 136.0 um (15,978 um2) with 881 fF of extracted wiring; `signoff run
signoff/frontend.toml` passes DRC, LVS, extraction, its abstract, the offset and
headroom rows and its planted layout fault, and ends SIGNOFF OPEN on two project rows
that stand on the pending list: the duty distortion (50.5 ps at ff_hot against 15) and
the 5 mV residual goal (5.38 mV at ff_cold). The datasheet lists every leaf's size and
extracted wiring, and the plots are `doc/plots/rx_frontend_layout.png`,
`doc/plots/rx_leaves_layout.png` and `doc/plots/leaves_layout.png`.

The energy counts the driver rail, predriver, 8:1 tree, front end and its reference,
replica, samplers, demux and RX dividers of d3, and one eighth of the shared TX clocks
(with the Q buffer's dummy divider) and of the clock lane with its tree. The 16:8
serialiser and the 8:16 deserialiser with the word alignment add 1.67 pJ/bit from the
flow's power report at the typical Liberty corner (flow bench of the same run), so a
lane costs about 2.97 pJ/bit against the specification's 6. Each lane run characterises
the front end at typical and takes its trim codes from the logic's calibration on the
model.

The nine lanes' RX dividers start on the same leaf edge wherever rx_div_rstb is
released. Two flops at the tree root retime the release, and the release bench finds
it at every lane's dividers 193 to 397 ps after a leaf rising edge, at least 297 ps
clear of the dividers' decision points (datasheet, section 6.9).

At 2.5 Gb/s the lane errs at ss_hot (10 bits in 128), where lone ones after runs of zeros
are narrowed by the converter and the replica until the rising sampler misses them. The
mode's rows stand on the pending list.

A short run proves no low error rate: each corner compares 128 bits of PRBS7 after a
warm-up of 16 bits. The bit error rate is only estimated, by the link model from block
runs with every leaf extracted, with an assumed 1.0 mV rms of noise at the pad
(input-referred) and 3.0 ps rms of jitter between the sampling clock and the data. Its
log10 is -334 at ss_hot on the routes lengthened to 5 dB, the worst of the five corners.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its PSP models
compiled for ngspice), Icarus Verilog 13 for the logic bench and the SystemVerilog
models (Icarus 12 cannot compile the models), Yosys with its built-in `read_slang` for
`make rtl-check`, KLayout with the kit's PCells for `make layout`, Magic and Netgen for
the extraction and LVS that `signoff` runs, Python 3 with numpy, matplotlib and pytest
(`requirements.txt`), GNU make, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (the kit's stock flow for platform ihp-sg13g2, whose Yosys has `read_slang` built in) for the logic of both tiers, and the sign-off command `signoff`, which the project needs and does not contain.
`signoff run signoff/towstack.toml` (the lane, the lane at 2.5 Gb/s, the dividers'
release, model, logic, flow and channel), `signoff run signoff/frontend.toml` (the drawn front end's DRC, LVS,
extraction, abstract, offset, headroom and delay) and `signoff run signoff/CELL.toml`
for each of the nine other leaves (DRC, LVS, extraction, abstract and the leaf's own row
at five corners) judge the project against the specification's locked limits. The
last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on `signoff/pending`, which lists every row,
cell and fault of the specification not met or not built, each with its reason.

## Use

The targets below need the tools of the previous section. `make setup` needs only
Python and pip. Every simulation target checks its tools first (`make prerequisites`)
and names what is missing: `$PDK_ROOT` with ihp-sg13g2, ngspice 45, Icarus Verilog 13
(Icarus 12, which some systems put first on PATH, is refused), Yosys, KLayout, Magic and
`signoff`. The flow targets also need OpenROAD and `$FLOW_HOME`. The CPU times are those
of one run on one ngspice thread. Figures marked CI come from the benches of the
clean-clone run of `.ci/run` that the cost section names, with no other work on the
machine; the others name their own run in the design note cited.

| command | what it does | CPU time |
|---------|--------------|----------|
| `make setup` | installs the Python packages of `requirements.txt` | seconds |
| `make lane` | the lane at tt (`CORNER=ss_hot` for another corner) through `signoff sim`, on the extractions of every drawn cell, which it builds first: front end at typical, the logic's calibration on the model, block runs, the transistor lane and its comparison with the model. It ends with one line per row against its limit, the netlist of each of the ten leaves and a verdict from signoff's exit status, and writes the eye diagram to `build/bench/lane/CORNER/` | 338 to 395 CPU s a corner (CI), and about 40 CPU s of build and extraction |
| `make lane25` | the same lane at 2.5 Gb/s (1.25 GHz I and Q) | 263 to 303 CPU s a corner (CI) |
| `make release` | the release bench at tt (`CORNER=ss_hot` for another) through `signoff sim`: nine lanes' extracted rx_div2 pairs on the clock tree at mismatch seed 1, rx_div_rstb swept over one leaf period, and the lanes that start apart | 382 to 394 CPU s a corner (CI) |
| `make test` | reads both RTL tops into Yosys, builds the lane deck and solves its operating point, runs the pytest tests, draws and extracts every drawn cell, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` | the whole CI run |
| `make model` | the model bench at tt (`CORNER=ss_hot` for another corner), on the schematics: block runs, link model, training on the SystemVerilog model | 57 to 65 CPU s a corner (CI, on the extractions) |
| `make budget` | the swing and reach budget from block runs at the five corners | about five model benches |
| `make model-plots` | remakes `doc/plots/bathtub_ss_hot.png`, the link model's bathtub at ss_hot on block runs with the extracted front end | about one model bench |
| `make training-plot` | remakes `doc/plots/training_trace.png`, one bring-up of the logic on the model with d3 dead | under a minute |
| `make r8` | the lane at ss_hot on the extracted front end with the clock lane's code moved 4 LSB from the code found, against the model (recorded in `doc/notes/r8_clock_offset.rst`, not a CI bench) | about one lane |
| `make clock-edge` | the clock lane's dout edge shift per mV of threshold at the five corners on the extracted front end (not a CI bench) | about 5 CPU minutes |
| `make lane-crossed` | the lane at a crossed corner of `sim/crossed.py` (`CROSSING=ff_wcs_hot` by default) on the extracted front end (not a CI bench; recorded in `doc/notes/crossed_corners.rst`) | about one lane |
| `make crossed` | the channel, TX lane, flop and RX lane block benches at ten crossed corners beside the five locked ones, with a table of their figures (not a CI bench; recorded in `doc/notes/crossed_corners.rst`) | about three hours |
| `make channel` | the channel's insertion loss against frequency | about 35 CPU s |
| `make channel-size` | sizes the routes for 3 dB and 5 dB at 1 GHz after a change of the front end's input | a few channel decks |
| `make plots` | remakes `doc/plots/channel_loss.png`, `doc/plots/eye_tt.png` and `doc/plots/eye_ss_hot.png` on the extracted front end (`make -j2 plots` runs both lanes at once) | two lanes |
| `make layout` | draws the front end and the nine other leaves from the kit's PCells (`layout/CELL.py`) into `build/gds/`, with their abstracts in `build/lef/` | seconds |
| `make extract` | Magic's extraction of every drawn cell through the kit's match (`signoff extract`), then its fingers merged for simulation into `build/extracted/CELL_merged.spice`, which every configuration simulates; it prints the extracted capacitances of the front end's outp and outn and fails if they differ by more than 5 % | seconds |
| `make layout-plot` | remakes `doc/plots/rx_frontend_layout.png`, `doc/plots/rx_leaves_layout.png` (the sampling path) and `doc/plots/leaves_layout.png` (the six other leaves) from the GDS | seconds |
| `make lane-schematic` | the lane on every leaf's schematic at the five corners into `build/lane_schematic/` (`make -j5 lane-schematic` runs them at once), for the results' table of how far the extractions move each figure (not a CI bench) | 313 to 352 CPU s a corner (five at once, commit 140b838) |
| `make results` | writes `doc/results.rst`, the tables of the last sign-off run's figures in `build/signoff/` for the commit given as `COMMIT`, and the lane's figures on schematics (`make lane-schematic`, commit `SCHEMATIC_COMMIT`) against the sign-off run's | seconds |
| `make flow` | both tiers' RTL through the stock OpenROAD flow into `build/flow`, then slack at the slow and the fast corner one corner at a time, route violations, derate and the serialisers' power at typical | about 1,440 CPU s, one thread a tier (CI, the flow steps' own CPU figures) |
| `make flow-plot` | remakes `doc/plots/logic_tx_layout.png`, the lower tier's routed layout, after `make flow` | seconds |

`.ci/run` installs the Python packages and calls `make test`.

## Tests

`python3 -m pytest -q tests` runs the tests of the measurement code (PRBS7, alignment
and comparison, eye height and width, delay search, sampling margin, energy), the raw
file reader, the lane bench's front-end parameters, codes from the logic's calibration,
model comparison and stimulus, the frontend bench's search and offset reading, the link
model, the SystemVerilog models in Icarus, the logic bench's log reading and bit-order
package, the crossed-corner tables, the finger merge of the extracted netlist and the
front end's output balance check, the front end's delay measures, the window searches of
the sampler, latch, demux and final mux, the dividers' toggle search, the driver's swing,
the tree against replica and I against Q delays, the converter's delay by run length,
the TX dividers' delay that sets the lane's launch, the RX dividers' release and the
leaf edge they start on, the release bench's count of lanes started apart, the lane's leaf netlist log and its prerequisite check, the
results tables of `doc/results.py` with the lane's moves from
the schematics,
and the channel's pulse response against the inverse FFT of its ac response. Each works on a signal with a
known answer and on missing or garbled input, which must fail. One case is a listed
miss (an expected failure that does not fail CI): an inverted PRBS7 stream is not
counted as all errors by the free alignment search, because an inverted PRBS7 agrees
with another shift of PRBS7 on about half its bits. The search reports about 43 %
errors for it, and a case with the true alignment held counts every bit.

## Cost

The lane deck holds d3, the clock tree with its release flops and the other lanes'
loads, two aggressor drivers with their front ends and replica loads, four front ends
and four channel paths, every leaf on its extraction. It simulates 190 bits at a
largest step of 20 ps on one ngspice thread with KLU. Each lane run also characterises
the front end at typical, runs the logic's calibration on the model, makes the block
runs of its corner and times the TX dividers' first edge. The costs below come from one
run of `.ci/run` on a clean clone of commit 140b838 with `../shared` beside it, an empty
HOME and CI=true, on this 8-core machine with no other work on it (`/usr/bin/time -v
bash .ci/run` for the whole run, and each bench's own cost line, or the flow steps' own
CPU figures, for its part). It passed in 22 minutes 42 seconds of wall time. The front
end's and the nine leaves' configurations print no cost line of their own; their
figures are `/usr/bin/time signoff run` of each, one after another, on the same machine
with no other work on it and the same commit.

| part | CPU s | CPU minutes | cap (CPU minutes) |
|------|-------|-------------|-------------------|
| lane at 2 Gb/s, five corners (1.43 to 1.72 CPU s a bit) | 1,846 | 30.8 | 45 |
| lane at 2.5 Gb/s, five corners (1.23 to 1.44 CPU s a bit) | 1,397 | 23.3 | 40 |
| release bench, three corners | 1,168 | 19.5 | none of its own |
| model bench, five corners | 301 | 5.0 | 12 |
| logic bench | 210 | 3.5 | 6 |
| flow, both tiers | 1,436 | 23.9 | 35 |
| front end (offset, headroom, delay, its layout fault) | 358 | 6.0 | 12 |
| nine leaves, five corners each | 524 | 8.7 | 10 |
| faults on towstack.toml (logic bench and channel deck) | about 250 | 4.2 | 15 |
| channel, tests, layout and extraction | about 160 | 2.7 | 5 |

The parts add up to about 7,650 CPU s (128 CPU minutes), more than the 7,096 CPU s of
user and system time that `time` reports for the whole run, because processes that no
parent waits for are left out of the latter. The larger figure is within the 180 CPU
minutes allowed for the whole run, which also bounds the release bench, so a 2-core
machine needs about 64 minutes of simulation, and somewhat more where the flow's
single-threaded routing runs alone at the end, within its 120 minutes.

Each lane run at 2 Gb/s spends 65 to 68 CPU s on the front end at typical (8 to 12),
the calibration, the block runs of its corner (51 to 54) and the TX dividers' first edge
(4), within the 90 allotted. A lane at 2.5 Gb/s makes only the search at typical and
the sampler's block run, and spends 25 to 32 CPU s on them. The same runs took 93 to 109
CPU s on the machine of the run on 565c18f (design note "Lane deck over its CPU
budget").

## Files

| folder | contents |
|--------|----------|
| `circuits/tx`, `circuits/rx` | leaf cells (one subcircuit a file) and the upper levels that benches include |
| `circuits/channel` | the channel model, `tsv_path` and the four-path row `tsv_row4` |
| `benches` | the channel deck, the front end's headroom and delay decks and block benches |
| `sim` | the bench Python: lane, release, model, frontend, logic and crossed benches, block runs, corner headers and ngspice runs, measurement code, raw-file reader, the bit-order table, the extracted netlist's finger merge, channel and plot scripts |
| `model` | the link model (`link.py`) and the swing and reach budget (`budget.py`) |
| `model/sv` | the SystemVerilog real-number models of the lane blocks and the channel, with their procedural checks |
| `rtl` | the SystemVerilog logic of both tiers and the generated bit-order package |
| `tb` | the logic bench's top and the SystemVerilog models' own bench |
| `signoff` | the configurations, the copies of the locked limits and the pending list |
| `signoff/frontend.toml` | the front end's configuration (kind analog): its layout and abstract, the offset rows, the project's headroom, 5 mV and duty rows and the printed delay rows |
| `signoff/CELL.toml` | one configuration (kind analog) for each other leaf, with its layout, abstract, extraction, locked row and bench, and the drawn leaves that drive and load it in the bench |
| `flow` | the stock OpenROAD flow's design folders of both tiers (`towstack_tx`, `towstack_rx`: config.mk and constraint.sdc, and the upper tier's pin order io.tcl), their shared settings, the flow script `run.py` and its timing and power reports |
| `layout` | one layout script for each of the ten leaves (`CELL.py`), the kit's layer table, rules and via stack (`kit.py`), the abstract writer (`abstract.py`) and the plot script |
| `tests` | pytest tests of the measurement code, the benches' readers and searches, the link model, the SystemVerilog models and the channel, with test inputs in `tests/cases` |
| `tests/faults` | the planted faults, patches that the fault check applies to a copy |
| `doc` | the datasheet, the design review, design notes and plots, and `results.py`, which writes the tables of a sign-off run's figures (`doc/results.rst`) |
