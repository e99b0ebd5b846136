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
both neighbours toggling, from the sign-off run of `.ci/run` on commit 7e8e976 (the
lane bench, `python3 -m sim.lane`), printed again by the run on commit eff4708. The front end in every lane of the deck is its
extracted layout (Magic's capacitance, `make extract`), and the other blocks are
schematics with estimated wire loads. The other rows name their run: the channel deck
(`signoff sim signoff/towstack.toml channel --corner CORNER`, into the extracted front
end), the frontend bench of `signoff/frontend.toml` (`python3 -m sim.frontend`, 30
fixed-seed mismatch samples a corner on the extraction), the model bench
(`python3 -m sim.model_bench`, the link model on block runs with the extracted front end
and the logic's training on the SystemVerilog model) and the logic bench
(`python3 -m sim.logic`, both tiers' RTL on the SystemVerilog model in Icarus).

| figure | limit | run | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|--------|-------|-----|----|--------|---------|--------|---------|
| PRBS7 bit errors / bits compared | 0 / at least 127 | lane bench, extracted front end | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| eye height at the amplifier output (mV) | at least 120 | lane bench, extracted front end | 756 | 507 | 814 | 529 | 884 |
| eye width at the amplifier output (ps) | at least 250 | lane bench, extracted front end | 473 | 429 | 465 | 460 | 485 |
| sampling margin, rising / falling sampler (ps) | at least 0 | lane bench, extracted front end | 188 / 185 | 151 / 149 | 148 / 166 | 201 / 159 | 213 / 209 |
| sampling place, rising / falling sampler (ps) | drift at most 60 | lane bench, extracted front end | -14.5 / -19.6 | -31.6 / -36.0 | -27.8 / -12.4 | 1.3 / -38.9 | -5.9 / -11.7 |
| worst latch and demux slack, setup / hold (ps) | at least 0 | lane bench, extracted front end | 489 / 219 | 489 / 224 | 472 / 248 | 527 / 166 | 495 / 158 |
| energy (pJ/bit) | at most 6 at tt | lane bench, extracted front end | 1.01 | 0.86 | 0.81 | 1.32 | 1.21 |
| model against transistors, eye height (% off) | at most 20 | lane bench and link model, extracted front end | 5.4 | 6.9 | 4.9 | 3.8 | 5.0 |
| model against transistors, worse sampler's margin (% off) | at most 20 | lane bench and link model, extracted front end | 1.7 | 8.0 | 16.8 | 3.6 | 2.4 |
| channel loss at 1 GHz (dB) | 3.0 to 3.1 at tt | channel deck, extracted front end | 3.05 | 4.90 | 2.20 | 4.30 | 1.85 |
| lengthened channel loss at 1 GHz (dB) | 5.0 to 5.1 at tt (stretch) | channel deck, extracted front end | 5.05 | 7.51 | 3.84 | 6.69 | 3.27 |
| offset after trim, worst of 30 samples (mV) | at most 10 | frontend bench, extracted layout | 3.70 | 4.36 | 2.37 | 6.13 | 4.87 |
| offset before trim, worst of 30 samples (mV) | reported | frontend bench, extracted layout | 9.84 | 12.28 | 11.11 | 8.29 | 7.99 |
| pad to dout delay, rising / falling (ps) | reported | delay deck, extracted layout | 331 / 324 | 429 / 421 | 413 / 386 | 265 / 309 | 255 / 258 |
| eye height at the amplifier output (mV) | at least 120 | model bench, link model | 797 | 542 | 854 | 549 | 928 |
| sampling margin, rising / falling sampler (ps) | at least 0 | model bench, link model | 184 / 188 | 155 / 161 | 123 / 150 | 204 / 164 | 208 / 210 |
| training with one dead lane repaired (us) | at most 20 | model bench, logic on the SystemVerilog model | 13.91 | 13.91 | 13.91 | 13.91 | 13.91 |
| log10 of the BER estimate, routes lengthened to 5 dB | below -12 (stretch) | model bench of the run on eff4708, link model with the new duty-cycle term, 1.0 mV rms noise and 3.0 ps rms jitter assumed | -1266 | -440 | -1084 | -681 | -2547 |
| PRBS7 bit errors / bits compared at 2.5 Gb/s | 0 / at least 127 (stretch) | lane25 bench, extracted front end | 0 / 128 | | | | |
| eye height / width at 2.5 Gb/s (mV, ps) | reported | lane25 bench, extracted front end | 655 / 363 | | | | |
| sampling margin at 2.5 Gb/s, rising / falling sampler (ps) | reported | lane25 bench, extracted front end | 129 / 124 | | | | |
| logic bench failures / cases run | 0 / at least 4 | logic bench, RTL on the SystemVerilog model, no corners | 0 / 46 | | | | |
| unknown output bits during and after reset | 0 | logic bench, Icarus, no corners | 0 | | | | |
| worst setup / hold slack, both tiers, slow and fast Liberty corners (ns) | at least 0 | flow bench, routed logic with extracted parasitics, 5 % derate | 0.303 / 0.078 | | | | |
| detailed-route violations, both tiers | 0 | flow bench | 0 | | | | |
| derate on cells and nets (%) | at least 5 | flow bench | 5 | | | | |
| energy of the 16:8 serialiser and 8:16 deserialiser (pJ/bit) | reported | flow bench, typical Liberty, routed, PRBS activity | 1.67 | | | | |

The front end is drawn by `layout/rx_frontend.py` in 105.0 by 136.0 um (14,279 um2) with
867 fF of extracted wiring, and `signoff run signoff/frontend.toml` passes DRC, LVS,
extraction, its abstract (LEF), every row and its planted layout fault (SIGNOFF PASS in
the same run). Its plot is `doc/plots/rx_frontend_layout.png`.

The sampling place is the sampler's clock edge against the centre of the data eye at
its input, and a negative value is early. The largest drift from tt is 19.2 ps (falling
sampler at ff_hot), against 60 ps allowed. The model agrees with the transistors within
6.9 % on the eye height (ss_hot) and 16.8 % on the sampling margin (rising sampler at
ss_cold), against the specification's 20 %. Against the front end's schematic on the
same deck (at the former routes), the extraction moves no tt figure by 2 % or more, and
the margins at the slow corners by up to 4.1 % (datasheet, section 6.5).

The energy counts the driver rail, predriver, 8:1 tree, front end and its reference,
replica, samplers, demux and RX dividers of d3, and one eighth of the shared TX clocks
and of the clock lane with its tree. The 16:8 serialiser and the 8:16 deserialiser with
the word alignment add 1.67 pJ/bit from the flow's power report at the typical Liberty corner
(0.33 pJ/bit for the serialiser and 1.33 for the deserialiser), so a lane costs about 2.68 pJ/bit against the specification's 6.
Each lane run characterises the front end at typical and takes its trim codes from the
logic's calibration on the model: code 15 for all four front ends at every corner. The
channel loss, the eyes at tt and ss_hot and the bathtub at ss_hot in `doc/plots/` are
remade on the extracted front end (`make plots`, `make model-plots`), beside one
bring-up with d3 dead (`make training-plot`) and both layouts.

Both tiers' logic goes through the kit's stock OpenROAD flow (`python3 flow/run.py`):
both tiers route with no violation, with at least 0.303 ns of setup slack and 0.078 ns of hold slack at the slow and the fast Liberty corner under a 5 % derate. The flow bench takes 35 CPU minutes and 24 minutes of wall time, one thread a tier, down from 100 CPU minutes but over the 20 it is allotted, and stands on the pending list with its attempts (design note on the logic through the stock flow). The flow, training and 2.5 Gb/s figures of the table come from the run of `.ci/run` on commit eff4708 that the cost section names, and the flow's energy and CPU time from one run of the flow bench alone on the same commit (`signoff sim signoff/towstack.toml flow --out build/signoff-flow -j 1`), whose slack, violations and derate equal the CI run's. That CI run's lane and model benches printed the other figures of the table again.

A short run proves no low error rate: each corner compares 128 bits of PRBS7 after a
warm-up of 16 bits. The bit error rate is only estimated, by the link model from block
runs with the extracted front end, with an assumed 1.0 mV rms of noise at the pad
(input-referred) and 3.0 ps rms of jitter between the sampling clock and the data. Its
log10 is -440 at ss_hot on the routes lengthened to 5 dB, the worst of the five corners.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its PSP models
compiled for ngspice), Icarus Verilog 13 for the logic bench and the SystemVerilog
models (Icarus 12 cannot compile the models), Yosys with its built-in `read_slang` for
`make rtl-check`, KLayout with the kit's PCells for `make layout`, Magic and Netgen for
the extraction and LVS that `signoff` runs, Python 3 with numpy, matplotlib and pytest
(`requirements.txt`), GNU make, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (the kit's stock flow for platform ihp-sg13g2, whose Yosys has `read_slang` built in) for the logic of both tiers, and the sign-off command `signoff`. `signoff run signoff/towstack.toml` (the lane,
the lane at 2.5 Gb/s, model, logic, flow and channel) and `signoff run signoff/frontend.toml` (the drawn front end's
DRC, LVS, extraction, abstract, offset, headroom and delay) judge the project against the specification's locked limits. The
last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on `signoff/pending`, which lists every row,
cell and fault of the specification not met or not built, each with its reason.

## Use

| command | what it does |
|---------|--------------|
| `make setup` | installs the Python packages of `requirements.txt` |
| `make lane` | the lane at tt (`CORNER=ss_hot` for another corner), standalone on the front end's schematic: front end at typical, the logic's calibration on the model, block runs, the transistor lane and its comparison with the model; prints its figures and writes the eye diagram to `build/lane/` (`python3 -m sim.lane --extracted` takes the extraction) |
| `make test` | reads both RTL tops into Yosys, builds the lane deck and solves its operating point, runs the pytest tests, draws and extracts the front end, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |
| `make model` | the model bench at tt (`CORNER=ss_hot` for another corner): block runs, link model, training on the SystemVerilog model |
| `make budget` | the swing and reach budget from block runs at the five corners |
| `make model-plots` | remakes `doc/plots/bathtub_ss_hot.png`, the link model's bathtub at ss_hot on block runs with the extracted front end |
| `make training-plot` | remakes `doc/plots/training_trace.png`, one bring-up of the logic on the model with d3 dead |
| `make lane25` | the lane at 2.5 Gb/s (1.25 GHz I and Q), tt by default, standalone on the front end's schematic; CI runs it as the lane25 bench on the extraction |
| `make r8` | the lane at ss_hot on the extracted front end with the clock lane's code moved 4 LSB from the code found, against the model (recorded in `doc/notes/r8_clock_offset.rst`, not a CI bench) |
| `make clock-edge` | the clock lane's dout edge shift per mV of threshold at the five corners on the extracted front end (about 5 CPU minutes, not a CI bench) |
| `make lane-crossed` | the lane at a crossed corner of `sim/crossed.py` (`CROSSING=ff_wcs_hot` by default) on the extracted front end (not a CI bench; recorded in `doc/notes/crossed_corners.rst`) |
| `make crossed` | the channel, TX lane, flop and RX lane block benches at ten crossed corners beside the five locked ones, with a table of their figures (about three hours, not a CI bench; recorded in `doc/notes/crossed_corners.rst`) |
| `make channel` | the channel's insertion loss against frequency |
| `make channel-size` | sizes the routes for 3 dB and 5 dB at 1 GHz after a change of the front end's input |
| `make plots` | remakes `doc/plots/channel_loss.png`, `doc/plots/eye_tt.png` and `doc/plots/eye_ss_hot.png` on the extracted front end (`make -j2 plots` runs both lanes at once) |
| `make layout` | draws the front end from the kit's PCells (`layout/rx_frontend.py`) into `build/gds/rx_frontend.gds`, with its abstract `build/lef/rx_frontend.lef` |
| `make extract` | Magic's extraction of the front end through the kit's match (`signoff extract`), then its fingers merged for simulation into `build/extracted/rx_frontend_merged.spice`, which every configuration simulates |
| `make layout-plot` | remakes `doc/plots/rx_frontend_layout.png` from the GDS |
| `make flow` | both tiers' RTL through the stock OpenROAD flow into `build/flow`, then slack at the slow and the fast corner one corner at a time, route violations, derate and the serialisers' power at typical |
| `make flow-plot` | remakes `doc/plots/logic_tx_layout.png`, the lower tier's routed layout, after `make flow` |

`.ci/run` installs the Python packages and calls `make test`.

## Tests

`python3 -m pytest -q tests` runs the tests of the measurement code (PRBS7, alignment
and comparison, eye height and width, delay search, sampling margin, energy), the raw
file reader, the lane bench's front-end parameters, codes from the logic's calibration,
model comparison and stimulus, the frontend bench's search and offset reading, the link
model, the SystemVerilog models in Icarus, the logic bench's log reading and bit-order
package, the crossed-corner tables, the finger merge of the extracted netlist, the front end's
delay measures, and the channel's pulse response against the inverse FFT of its ac
response. Each works on a signal with a
known answer and on missing or garbled input, which must fail. One case is a listed
miss (an expected failure that does not fail CI): an inverted PRBS7 stream is not
counted as all errors by the free alignment search, because an inverted PRBS7 agrees
with another shift of PRBS7 on about half its bits. The search reports about 43 %
errors for it, and a case with the true alignment held counts every bit.

## Cost

The lane deck holds d3, the clock lane with its tree and the other lanes' loads, two
aggressor drivers with their front ends and replica loads, four extracted front ends and
four channel paths. It simulates 91 ns (182 bits) at a largest step of 20 ps on one
ngspice thread with KLU. Each lane run also characterises the front end at typical,
runs the logic's calibration on the model and makes the block runs of its corner. The
costs below were measured in two runs of `.ci/run` on clean clones of commit eff4708
with `../shared` beside each, with an empty HOME and CI=true
(`/usr/bin/time -v bash .ci/run`, the benches' cost lines), side by side on this 8-core
machine: one held to two cores (`taskset -c 0,1`) and one to the other six. Both passed
with the figures of the Results.

| corner | transistor lane, CPU s a bit | whole lane bench (CPU s) |
|--------|------------------------------|--------------------------|
| tt | 2.85 | 765 |
| ss_hot | 2.68 | 724 |
| ss_cold | 2.59 | 711 |
| ff_hot | 2.89 | 770 |
| ff_cold | 3.15 | 824 |

The other benches of the six-core run took 681 CPU s (lane25 at tt), 162 to 172 CPU s
a corner (model), 616 CPU s (logic, 46 cases) and 1,459 s of wall time (flow, one
thread a tier). The whole runs are given in the next table.

| run | wall time | CPU s (user and system) | CPU minutes |
|-----|-----------|-------------------------|-------------|
| two cores | 1:48:36 | 11,434 | 191 |
| six cores | 53:21 | 11,326 | 189 |

The whole run is held to 200 CPU minutes and to 120 minutes of wall time on two cores.
On two cores the flow bench started last, after the lanes, and for about its last 13
minutes the upper tier's detailed routing ran alone on one core. The flow bench is
still over the 20 CPU minutes it is allotted and stands on `signoff/pending` with the
attempts made to cut it.

## Files

| folder | contents |
|--------|----------|
| `circuits/tx`, `circuits/rx` | leaf cells (one subcircuit a file) and the upper levels that benches include |
| `circuits/channel` | the channel model, `tsv_path` and the four-path row `tsv_row4` |
| `benches` | the channel deck, the front end's headroom and delay decks and block benches |
| `sim` | the bench Python: lane, model, frontend, logic and crossed benches, block runs, corner headers and ngspice runs, measurement code, raw-file reader, the bit-order table, the extracted netlist's finger merge, channel and plot scripts |
| `model` | the link model (`link.py`) and the swing and reach budget (`budget.py`) |
| `model/sv` | the SystemVerilog real-number models of the lane blocks and the channel, with their procedural checks |
| `rtl` | the SystemVerilog logic of both tiers and the generated bit-order package |
| `tb` | the logic bench's top and the SystemVerilog models' own bench |
| `signoff` | the configurations, the copies of the locked limits and the pending list |
| `signoff/frontend.toml` | the front end's configuration (kind analog): its layout and abstract, the offset rows, the project's headroom rows and the printed delay rows |
| `flow` | the stock OpenROAD flow's design folders of both tiers (`towstack_tx`, `towstack_rx`: config.mk and constraint.sdc, and the upper tier's pin order io.tcl), their shared settings, the flow script `run.py` and its timing and power reports |
| `layout` | the front end's layout script and its plot script |
| `tests` | pytest tests of the measurement code, the benches' readers and searches, the link model, the SystemVerilog models and the channel, with test inputs in `tests/cases` |
| `tests/faults` | the planted faults, patches that the fault check applies to a copy |
| `doc` | the datasheet, the design review, design notes and plots |
