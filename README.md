# towstack

towstack is a 2 Gb/s-per-lane vertical link IP for a logic die carrying stacked memory
dies, in IHP SG13G2 1.2 V CMOS. Eight data lanes and a spare cross the tiers in one
through-silicon via (TSV) each, beside a tenth lane that forwards a 1 GHz half-rate
clock. The clock lane and the data lanes pass through the same driver, routing, TSV,
amplifier, converter and buffer depth, and each data lane reaches its samplers through
a replica of the clock tree. The sampling point therefore follows process, supply and
temperature without retraining. The circuits are hand-written SPICE on the kit's
transistors, resistors and capacitors.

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
both neighbours toggling, from `python3 -m sim.lane --corner CORNER` (the lane bench
that `signoff` runs) on the schematic with estimated wire loads. No block is drawn yet,
so no figure comes from an extracted layout. The channel figures come from
`signoff sim signoff/towstack.toml channel --corner tt`.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|--------|-------|----|--------|---------|--------|---------|
| PRBS7 bit errors / bits compared | 0 / at least 127 | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| eye height at the amplifier output (mV) | at least 120 | 769 | 502 | 839 | 581 | 917 |
| eye width at the amplifier output (ps) | at least 250 | 470 | 426 | 464 | 454 | 480 |
| sampling margin, rising / falling sampler (ps) | at least 0 | 207 / 199 | 152 / 175 | 186 / 200 | 204 / 193 | 225 / 213 |
| sampling place, rising / falling sampler (ps) | drift at most 60 | -9.0 / -14.2 | -34.4 / -16.0 | -16.4 / -6.6 | -11.6 / -20.9 | -1.3 / -10.3 |
| worst latch and demux slack, setup / hold (ps) | at least 0 | 492 / 219 | 466 / 245 | 478 / 241 | 499 / 164 | 500 / 156 |
| energy (pJ/bit) | at most 6 at tt | 0.93 | 0.79 | 0.78 | 1.15 | 1.11 |
| channel loss at 1 GHz (dB) | 3.0 to 3.1 at tt | 3.05 | 4.90 | 2.21 | 4.28 | 1.85 |
| lengthened channel loss at 1 GHz (dB) | 5.0 to 5.1 at tt (stretch) | 5.05 | 7.51 | 3.84 | 6.67 | 3.27 |

The sampling place is the sampler's clock edge against the centre of the data eye at
its input; a negative value is early. The largest drift from tt is 25.5 ps (rising
sampler at ss_hot). The energy counts the driver rail, predriver, 8:1 tree, front end,
replica, samplers, demux and RX dividers of d3, and one eighth of the shared TX clocks
and of the clock lane with its tree; the 16:8 RTL serialiser is not built, so its share
is not included. The trim codes come from the lane's own 5-step search at typical (code
15 for both front ends at every corner), not yet from the logic. The eye at tt and the
channel's loss are plotted in `doc/plots/` (made by `make plots`).

A short run proves no low error rate: each corner compares 128 bits of PRBS7 after a
warm-up of 40 bits. The bit error rate of the link is not estimated yet (no model).

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its PSP models
compiled for ngspice), Python 3 with numpy, matplotlib and pytest (`requirements.txt`),
GNU make, and the sign-off command `signoff`. `signoff run signoff/towstack.toml` judges
the project against the specification's locked limits, and its last line is the
verdict. Only SIGNOFF PASS is signed off. Today the verdict is SIGNOFF OPEN: what fails
is on `signoff/pending`, which lists every row, cell and fault of the specification not
met or not built, each with its reason.

## Use

| command | what it does |
|---------|--------------|
| `make lane` | the lane at tt (`CORNER=ss_hot` for another corner), prints its figures and writes the eye diagram to `build/lane/` |
| `make test` | builds the lane deck and solves its operating point, runs the pytest tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |
| `make channel` | the channel's insertion loss against frequency |
| `make channel-size` | sizes the routes for 3 dB and 5 dB at 1 GHz after a change of the front end's input |
| `make plots` | remakes `doc/plots/channel_loss.png` and `doc/plots/eye_tt.png` |

`.ci/run` installs the Python packages and calls `make test`.

## Tests

`python3 -m pytest -q tests` runs the tests of the measurement code (PRBS7, alignment
and comparison, eye height and width, delay search, sampling margin, energy), the raw
file reader, the lane bench's trim search and stimulus, and the channel's pulse
response against the inverse FFT of its ac response. Each works on a signal with a
known answer and on missing or garbled input, which must fail. One case is a listed
miss (an expected failure that does not fail CI): an inverted PRBS7 stream is not
counted as all errors by the free alignment search, because an inverted PRBS7 agrees
with another shift of PRBS7 on about half its bits. The search reports about 43 %
errors for it, and a case with the true alignment held counts every bit.

## Cost

The lane deck holds d3, the clock lane with its tree and the other lanes' loads, two
aggressor drivers, four front ends and four channel paths, about 1,330 MOS devices. It
simulates 103 ns (206 bits) at a largest step of 5 ps on one ngspice thread. The cost
was measured in the CI run of `.ci/run` on a clean clone, on this 8-core machine, with
the five corners side by side:

| corner | CPU seconds a bit | whole lane bench (CPU seconds) |
|--------|-------------------|--------------------------------|
| tt | 6.3 | 1357 |
| ss_cold | 11.0 | 2329 |

Both are above the 4 CPU seconds a bit planned before the first run, so the lane
bench's time-out is 90 minutes. The ss_cold run sets the length of `signoff run`, whose
spec check took 2332 s. The whole `.ci/run` took 39 minutes 18 seconds.

## Files

| folder | contents |
|--------|----------|
| `circuits/tx`, `circuits/rx` | leaf cells (one subcircuit a file) and the upper levels that benches include |
| `circuits/channel` | the channel model, `tsv_path` and the four-path row `tsv_row4` |
| `benches` | the channel deck and block benches |
| `model` | the lane bench, the measurement code, raw-file reader and channel scripts |
| `signoff` | the configuration, the copy of the locked limits and the pending list |
| `tests` | pytest tests of the measurement code, the lane bench's trim search and stimulus, and the channel |
| `doc` | the datasheet, the design review, design notes and plots |
