RX divide-by-two: resize, toggle bench and layout
=================================================

1. Design
---------

rx_div2 is the master-slave divide-by-two of each RX lane. The first instance divides
the tree leaf's 1 GHz clock to 500 MHz for the first demux stage, the second divides
that to 250 MHz. A low rstb holds the next state and the state at 0 whatever the clock
does, so q is low and qb high after one clock cycle in reset. The release takes effect
at a clk edge, and both instances share the lane's reset.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - clk
     - tree leaf, or the first divider's q; one 0.4/0.8 um inverter
   * - rstb
     - lane reset, low active
   * - q
     - next divider's clk and two demux clk pins
   * - qb
     - two demux clkb pins
   * - vdd, vss
     - supplies, wells tied inside the cell

The clock pin keeps its 0.4/0.8 um inverter (NMOS/PMOS), so the leaf's stand-ins in
rx_lane, rx_leafload and the window, block and skew benches are unchanged. The loop
runs from the slave through the state gate, the next-state gate and the master back to
the slave, and every stage of it was widened for the wiring of the drawing.

.. list-table::
   :header-rows: 1

   * - Stage (NMOS/PMOS um)
     - Before
     - Drawn
   * - clki inverter
     - 0.4/0.8
     - 1.2/2.4
   * - next-state gate, data side
     - 0.4/1.6 series
     - 1.2/2.4 series
   * - next-state and state gates, reset side
     - 0.4
     - 0.3
   * - master input stack
     - 1.0/0.8
     - 1.2/2.4
   * - master inverter
     - 0.4/0.8
     - 0.8/1.6
   * - slave input stack
     - 0.4/0.8
     - 1.2/2.4
   * - state gate, data side
     - 0.4/1.6 series
     - 1.2/2.4 series
   * - qb buffer
     - 0.8/1.6
     - 0.6/1.2

2. Toggle bench
---------------

``python3 -m sim.toggle --cell rx_div2`` (or ``tx_div2``) finds the highest input
clock in one ngspice session a corner. For rx_div2 a 50 % clock with 40 ps edges drives
an rx_clkbuf stage of m=2 through 200 Ohm, as the tree's leaf stage, into the leaf's 40
um wire, the leaf dummy, the fall clock inverter with its pin and dummy, and the rise
sampler's and latch's clock pins. q drives a second rx_div2 and the 500 MHz demux
stages' clk pins, qb their clkb pins, and the second divider's outputs carry the 250
MHz stages' pins and the word clock inverter. The demux pins are the gates of their
first inverters. The reset is low from the start and released 2.5 input periods in,
mid clock-low phase, through 200 Ohm. For tx_div2 the lane's 100 Ohm I pair drives a
tx_clkbuf whose outputs carry the divider, d3's final mux and eight tx_clkload pins
with 80 fF of row wire each; the divider's outputs carry the second divider and
eighteen mux clock pins with row wire, and both dividers start from the lane's state.

A trial passes when both outputs divide with full swing. From 3 input periods after the
release, four rising crossings of vdd/2 must follow each other 1.5 to 2.5 input periods
apart, and between each pair the output must reach 90 % of vdd above and 10 % below.
The rx trial also needs q low and qb high at the release. The bracket's ends, 1.0 and
5.0 GHz, must pass and fail, then seven bisection steps leave 31 MHz. ngspice steers
the bisection on its own verdict, and the bench reads every trial's waveform, judges it
again and fails if the two disagree. The figure is the highest passing clock.

3. Drawing
----------

``layout/rx_div2.py`` draws 18 columns on a 1.02 um pitch, each a single-finger PMOS
over a single-finger NMOS on one gate line, from the kit's sg13_lv_nmos and
sg13_lv_pmos PCells. From the left they hold the reset inverter, the next-state gate,
the master latch and its inverter, the two clock inverters, the slave latch, the state
gate and the output buffers. Series nodes join the neighbouring column's strip on
Metal1 outside the rows, and two NMOS series nodes three columns apart cross on
Metal2. Six Metal1 rows between the NMOS and PMOS rows carry the gate contacts and the
other nets, and each strip reaches its row on a Metal2 line. The taps sit left of the
rows, the rails run along the top and bottom, and every port is on Metal1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Extracted wiring (fF)
   * - rx_div2
     - 20.17 x 8.50
     - 171.4
     - 35.5

The largest loads, each with its coupling to every other net, are state (7.9 fF),
clki (7.2 fF), rst (6.7 fF, static after the release), master (5.1 fF), slaveb (4.6
fF), clkb (4.0 fF), masterb (3.4 fF) and next (2.9 fF). The state row runs from the
next-state gate to the qb buffer across 15 columns, which closes the loop.

4. Results
----------

``signoff run signoff/rx_div2.toml`` on commit 86228fe ended SIGNOFF PASS: DRC, LVS,
extraction, abstract and the row at five corners on the extraction, clocked by the
extracted rx_clkbuf. tx_div2 is on its schematic, from ``python3 -m sim.toggle --cell
tx_div2 --corner CORNER`` with the bench of commit c5e8a3c, which that commit
leaves unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - rx_div2, extraction (GHz)
     - tx_div2, schematic (GHz)
   * - tt
     - 2.750
     - 3.031
   * - ss_hot
     - 1.906
     - 2.094
   * - ss_cold
     - 1.938
     - 2.156
   * - ff_hot
     - 3.688
     - 4.000
   * - ff_cold
     - 3.906
     - 4.281

The bench took 6.3 to 7.2 CPU seconds a corner for rx_div2 in that run, 10.2 to 10.8
in an earlier run with DRC beside it, and 7.5 to 11.0 for tx_div2 run one corner at a
time beside other runs.

The skew bench of rx_clkbuf now loads d3's leaf with the drawn rx_div2, its reset
released at 0.9 ns and its outputs loaded with the next divider's and the demux stages'
clock pins. ``signoff sim signoff/rx_clkbuf.toml skew --corner tt`` gave a
tree_replica_ps of 3.313 ps on commit 3383edc against 3.315 ps with the gate load.
``signoff run signoff/rx_clkbuf.toml`` on commit 86228fe ended SIGNOFF PASS with 3.533
ps at tt and 2.5 to 5.1 ps at the five corners; the clock pin of that drawing sits in
the middle of the cell, on the row nearest the PMOS.

5. Failures met
---------------

Bench cost. The first bench took 124.5 CPU seconds at tt. Each alterparam with its
reset read the kit's model deck again (0.57 CPU s a step), a step of a fortieth of the
period took 3,700 time points, and two rx_demux2 instances on the outputs cost 2.2 CPU s
a step against 0.6 s with their clock-pin gates alone. The sources are now changed by
alter, the step is a tenth of the period and the demux pins are gate loads, which
brought it to 6 to 11 CPU seconds a corner.

Straddled crossing. At ss_cold on the first resized schematic, ngspice and the reading
disagreed at 2.0 GHz: meas counted from the judging start placed the first rising
crossing 270 ps before that start when the crossing's two points straddled it. Both
now judge a crossing by its later point, and ngspice counts the crossings before the
start and measures by index from time zero.

Drawing, DRC. Strips of devices below 0.6 um that reach their rows on Metal2 were below
Metal1's least area with their via pad; they now run 0.6 um toward the rows.

First extraction. The first resize (next-state and state NMOS 1.2 um, series PMOS 2.4
um, master PMOS 1.6 um, slave 0.8/1.6 um) gave 2.094 GHz at ss_hot and 2.125 at ss_cold
on the schematic, and 1.500 GHz at ss_hot once drawn. On the extraction the clock
phases took 222 ps from the clk pin to clki, and each stage of the loop 85 to 140 ps,
so the master was still falling when it closed. A 0.8/1.6 um clki inverter gave 1.562
GHz; widening the master and slave stacks and the master inverter as in section 1
gave 1.719 GHz, within the cell's height, which the 2.4 um PMOS and 1.2 um NMOS set
(commit 3383edc, 37.5 fF of wiring). The clock inverters then sat at the left end, so
clkb and clki ran across ten and eleven columns; moving them between the latches, and
the next-state gate beside the master's input, gave 1.906 GHz. A Metal2 crossing under
a 0.3 um NMOS strip's via then came 0.175 um from it, and that via moved 0.3 um up.
