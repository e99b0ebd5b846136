Sampler and retiming latch: resize and layout
==============================================

1. Design
---------

rx_flop is the rising-edge master-slave sampler of each RX lane, and rx_latch the latch,
transparent while clk is low, that retimes the rise sampler's stream. Both are clocked
CMOS latches with a clocked keeper. The ports are unchanged.

.. list-table::
   :header-rows: 1

   * - Port
     - rx_flop
     - rx_latch
   * - d
     - data from the replica's leaf
     - rise stream through the polarity inverter
   * - clk
     - tree leaf
     - tree leaf
   * - q
     - polarity inverter, then rx_latch
     - 500 MHz demux input
   * - vdd, vss
     - supplies, wells tied inside the cell
     - as rx_flop

The sampler's master pulls masterb through a 1.6 um PMOS stack (data, then the clki
switch) and a 0.6 um NMOS stack (data, then the clkb switch), with a 0.3 um clocked
keeper. Its slave takes master through a 1.2 um PMOS and a 0.8 um NMOS stack, and the
output inverter is 1.6/0.8 um. The clock pin drives one 0.8/0.4 um inverter, and clki
comes from a 1.6/0.8 um inverter after it. The latch's input stage has the master's
sizes, its keeper 0.3 um and its output 0.8/0.8 um, on 0.8/0.4 um clock inverters.

The falling data edge sets the sampler's window. Its master PMOS switch closes on clki,
one inverter after the slave's PMOS switch opens on clkb, so a falling edge that comes
shortly after the clock edge still reaches masterb and passes on. The overlap lasts as
long as the clki stage, which the drawn cell keeps short with little wire on clkb and
clki.

.. list-table::
   :header-rows: 1

   * - Pin gate width (um), NMOS and PMOS
     - First schematic
     - First drawing
     - rx_flop now
     - rx_latch now
   * - clk
     - 0.4 and 0.8
     - 0.4 and 2.0
     - 0.4 and 0.8
     - 0.4 and 0.8
   * - d
     - 1.0 and 0.8
     - 0.6 and 1.6
     - 0.6 and 1.6
     - 0.6 and 1.6

The loads around the samplers follow these pins. Every leaf's clock pins are the rise
sampler's, the latch's and the divider's at 0.4/0.8 um and the fall clock inverter at
0.5/1 um, 1.7/3.4 um in all. The replica's one-unit leaf drives the rise sampler's
data pin and a copy of that inverter, 1.1/2.6 um, against half the leaf's 0.85/1.7 um,
so each tree leaf carries a dummy of twice the difference, 0.5/1.8 um (rx_lane,
rx_leafload and the leaf of d3 in the block and skew benches). The fall clock inverter
drives the fall sampler's clock pin and a 0.2/0.8 um dummy, the data pin less the
clock pin, as its copy in the replica drives the data pin. The replica's data pins in
the block runs are 0.6/1.6 um gate loads, and its two dummy leaves' capacitor grew from
18 to 19 fF for the larger leaf dummy. The pins' own wiring in the drawn sampler is
0.62 fF on clk and 0.63 fF on d.

2. Window bench
---------------

``python3 -m sim.window --cell rx_flop`` (or ``rx_latch``) measures the window in one
ngspice session a corner. A 1 GHz source with 40 ps edges drives an rx_clkbuf stage of
m=2 through 200 Ohm, as the tree's leaf stage, into the leaf's 40 um wire and the lane's
clock pins: the cell, the fall sampler's clock inverter with its pin and dummy, the
divider's pin and the leaf dummy as gate loads. The data come from a second 200 Ohm
source through an rx_clkbuf stage. rx_clkbuf is a listed cell of both configurations,
so the leaf and data stages are its extraction. The sampler drives the polarity
inverter and a drawn rx_latch on the same leaf; the latch drives a schematic rx_demux2
input with its clocks held.

For each data edge the search runs once on the setup side and once on the hold side: a
settled run 300 ps from the clock edge, then seven bisection steps between a passing and
a failing offset. The data source is changed with alter, so the deck is read once. A
rising data edge on the hold side comes after the clock edge, so the cell holds 0. The
sampler's delay is clock-to-q. The latch's q does not move at its closing edge, so its
setup side uses the data-to-q delay and its hold side the q edge at the next opening,
which a leak through the closing latch moves early. A trial whose data edge came so
early that q moved before the closing edge counts as failing there. An edge is where
the delay leaves 10 % of its settled value, placed within 3 ps; a search that never
brackets it fails.

3. Drawing
----------

``layout/rx_flop.py`` and ``layout/rx_latch.py`` draw each cell in two rows, NMOS below
and PMOS above, from the kit's sg13_lv_nmos and sg13_lv_pmos PCells. Devices in series
share one active of several gates, and gates sit on a 0.51 um pitch. Where finger
widths change, the next active starts one empty slot on. The internal nodes of every
stack are shared diffusion and carry no wire.

Between the rows lie four Metal1 rows, clkb, then clk, d, masterb and slaveb, then
clki, then master and q. A gate shared by both rows is one poly line with its contact
on its net's row. Where the two rows' gates differ, the NMOS gate's contact lies two
rows below the PMOS gate's, or the PMOS gate turns into the empty slot beside it and
runs down there. A net with strips in both rows has one Metal2 line from its PMOS strip
to its NMOS strip with a via onto its row. The taps sit left of the rows, and the
rails run along the top and bottom. Every port is on Metal1.

``layout/rx_flop.py`` and ``layout/rx_latch.py`` were first written from tables of
strips, gates and rows through one wiring loop, the latch's a copy of the flop's. Both
are now written out net by net, each device at its own x and each poly line, gate
contact, strip, Metal2 drop and row at its own coordinates. Each draws the same
geometry as its former script, as an XOR of every layer against the former drawing is
empty. The sampler's script draws none of the former Metal1 joins that lay wholly
inside a via pad, and its extraction is unchanged.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Extracted wiring (fF)
     - First drawing
   * - rx_flop
     - 11.50 x 6.22
     - 71.5
     - 15.1
     - 136.2 um2, 36.4 fF
   * - rx_latch
     - 7.42 x 6.22
     - 46.2
     - 8.2
     - 74.5 um2, 18.2 fF

The sampler's largest wire loads are clkb (4.5 fF), clki (3.9 fF), masterb (2.9 fF),
master (2.4 fF) and slaveb (2.2 fF), counted with their coupling to every other net,
against 9.2, 7.4, 4.9 and 4.5 fF for the first four in the first drawing. The Metal2
lines between the rows span the 1.6 um PMOS row and most of the remainder; a shorter
PMOS row would cut them further.

4. Results
----------

``signoff run signoff/rx_flop.toml``, ``signoff run signoff/rx_latch.toml`` and ``signoff
run signoff/rx_clkbuf.toml`` on commit 959a667 each ended SIGNOFF PASS: DRC, LVS,
extraction, abstracts and each row at five corners on the cells' extractions. The
figures in ps are below, setup and hold of the worse data edge and the window. The
sampler's worse edge is now the falling one at every corner, the latch's the rising one.

.. list-table::
   :header-rows: 1

   * - Corner
     - rx_flop setup, hold
     - rx_flop window
     - rx_latch setup, hold
     - rx_latch window
   * - tt
     - 7.3, 53.3
     - 60.5
     - 55.1, -51.3
     - 5.5
   * - ss_hot
     - 4.2, 81.4
     - 85.5
     - 80.1, -73.9
     - 10.8
   * - ss_cold
     - -3.9, 80.3
     - 76.4
     - 73.6, -64.0
     - 12.6
   * - ff_hot
     - 10.7, 40.2
     - 51.0
     - 48.9, -47.7
     - 4.0
   * - ff_cold
     - 6.3, 35.1
     - 41.4
     - 41.2, -41.4
     - 5.7

The sampler's rising data edge has a window of 22 ps at ss_hot (setup 62.5, hold
-40.4 ps). The sampler's clock-to-q, the bench's settled delay, is 199 to 209 ps at
tt and 289 to 304 ps at ss_hot, against 290 and about 420 ps in the first drawing and
165 to 184 ps on the schematic at tt before it was drawn. The skew row of rx_clkbuf,
with the new leaf dummies, is 2.4 to 4.6 ps.

``signoff run signoff/rx_flop.toml`` on commit f78ff99, with the sampler's script
written out, again ended SIGNOFF PASS with the same figures.

The window bench took 16.5 to 19.0 CPU seconds a corner for rx_flop and 21.4 to 22.9
for rx_latch inside these sign-off runs, the five corners at once with other work on
the machine.

The lane, ``python3 -m sim.lane --corner CORNER --extracted --dir build/lane_CORNER``,
simulated the redrawn cells' extractions with the front end's on commit 959a667 at
tt, ss_hot and ss_cold. The first drawing's figures at tt and ss_hot come from commits
8783a7b and 7e46b5a; at ss_cold the first drawing was run for this comparison from
commit 8d2c05e.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ss_hot, first drawing
     - ss_cold, first drawing
   * - bit_errors (of 128)
     - 0
     - 0
     - 0
     - 0
     - 4
   * - eye_height_mv, eye_width_ps
     - 755.7, 473.1
     - 506.7, 428.9
     - 814.4, 464.8
     - 506.7, 428.9
     - 814.4, 464.8
   * - sampling_margin_ps, rise and fall samplers
     - 164.0, 171.0
     - 108.3, 122.7
     - 105.9, 140.9
     - 44.2, 58.7
     - 22.7, 72.8
   * - sample_place_ps, sample_place_fall_ps
     - -14.4, -7.8
     - -34.4, -18.0
     - -29.5, 5.4
     - -26.6, -13.7
     - -29.4, 19.2
   * - demux_setup_slack_ps, demux_hold_slack_ps
     - 445.4, 194.5
     - 410.4, 225.9
     - 393.2, 251.5
     - 188.3, 398.0
     - 109.8, 445.1
   * - tree_replica_ps
     - 3.0
     - 4.8
     - 4.9
     -
     - 7.1
   * - energy_pj_per_bit
     - 1.083
     - 0.929
     - 0.878
     -
     - 0.898
   * - model_eye_error_pct
     - 5.4
     - 6.9
     - 4.9
     -
     - 4.9
   * - model_margin_error_pct
     - 2.9
     - 6.7
     - 23.8
     - 17.3
     - 117.2

The model's margin error at ss_cold, 23.8 %, is above the lane's 20 % row. The model
takes the sampler's setup and hold from the lane's block run, the larger of the two
data edges on each side: 63.8 ps of setup from rising data and 51.4 ps of hold from
falling data at ss_cold. No one edge has both, so the model's rising sampler margin,
80.7 ps, falls short of the transistors' 105.9 ps. The first drawing missed the same
row by far more at ss_cold, with four bit errors. Closing the gap needs the falling
edge's aperture moved toward the rising one's, which the master's PMOS switch on the
clock pin gave at 1.2 um more pin gate, or the block run's setup and hold taken per
data edge.

Each lane took 408 to 422 CPU seconds at ss_hot and ss_cold, of which the transistor
lane was 268 and 288.

5. Failures met
---------------

Schematic resize. On the former sampler the bench gave 106.9 ps at ss_hot and 103.9 ps at
ss_cold. Wider series PMOS alone (1.6 um) gave 96.3 ps, and 2.4 um 91.8 ps, as the gain
in setup came back as hold: the PMOS switch closed on clki, late, against a stronger
stack. A 0.8 um master inverter NMOS and 0.6 um NMOS data stack brought it to 69.1 ps at
ss_hot on the schematic (commit 58a738a).

First extraction. The same sampler drawn failed its hold search at tt and ss_hot: clkb
and clki ran on adjacent tracks across the cell and coupled 3.0 fF, and each carried
7 to 9 fF of wire on a 0.8/0.4 um inverter, so clki rose 170 ps after the pin and a
falling data edge 100 ps after the clock still reached masterb. Moving the two tracks
apart and widening clki's inverter did not bring the edge into the search.

Four-inverter clock. Deriving both latches' phases through four inverters, so that the
master closed before the slave opened, gave 40.8 ps at ss_hot on the schematic. On the
extraction at tt the rising edge's hold grew to 76 ps, and at ss_hot clock-to-q passed
the bench's 450 ps span while data 60 ps after the pin edge were still taken: the
sampling instant moved well after the pin edge, which the lane's replica does not
follow. It was dropped.

Master's PMOS switch on the pin. Closing the master's PMOS side at the pin edge, with
a 1.2 um switch driven from the clock pin, met the row at every corner on the first
drawing (47.7 ps at ss_hot, commit 8783a7b) at the cost of 1.2 um more PMOS gate on
the pin, which the tree's leaf loads did not carry. The redraw returned the switch to
clki.

Clock pin at 0.8/0.4 um on the schematic. With the switch on clki at 1.6 um and the
clki inverter at 1.6/0.8 um, the current bench gave 64.4 ps at ss_hot and 45.7 ps at
tt on the schematic. A 1.2 um slave PMOS stack and a 1.6/0.8 um output gave 71.4 and
50.4 ps and left clock-to-q at 173 ps at tt; it was kept, as the drawing shares the
1.2 um active with the master inverter. On the redrawn extraction the window is 85.5
ps at ss_hot, 14.5 ps inside the row.

Redraw, DRC. The first redraw placed 1 um ntaps under the top rail beside the PMOS
row and failed the nBuLay width rule there; the taps moved left of the rows. Internal
strips of 0.3 um devices were below Metal1's least area and now reach 0.27 um past
their active. Via pads that ended across a row came within 0.14 um of the next row
and now end along it.

Latch's hold search. On the redrawn latch at ff_cold and ff_hot the window bench
stopped with "q did not hold the other level before the edge": a data edge 97 ps ahead
of the closing edge passed through the faster latch before it closed. ngspice's search
had already taken such a trial as failing; the reading now does the same for the
latch's opening edge only, with a test in tests/test_window.py.
