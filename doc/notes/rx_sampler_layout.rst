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

The sampler's window was set by falling data. Its master pulled masterb up through two
0.8 um PMOS in series against the keeper, and its PMOS switch closed on clki, one inverter
after the slave's PMOS switch opened on clkb, so a late falling edge ran through both
latches. The resized master has a 1.6 um data PMOS, a 1.2 um PMOS switch driven by the
clock pin itself and 0.6 um NMOS for the data and its switch, whose window was already
narrow. Each master switch now closes before the slave switch of the same type opens:
the PMOS switch on clk before the slave's PMOS on clkb, the NMOS switch on clkb before
the slave's NMOS on clki. The clki inverter is 1.6/0.8 um and the slave's NMOS stack
0.8 um, as both drive the wire that runs across the drawn cell. The latch's input stage
takes the same sizes as the master and its output NMOS 0.8 um, and its clock stage is
unchanged.

.. list-table::
   :header-rows: 1

   * - Pin gate width (um)
     - Before
     - rx_flop now
     - rx_latch now
   * - clk, PMOS and NMOS
     - 0.8 and 0.4
     - 2.0 and 0.4
     - 0.8 and 0.4
   * - d, PMOS and NMOS
     - 0.8 and 1.0
     - 1.6 and 0.6
     - 1.6 and 0.6

The sampler's clock pin thus carries 1.2 um more PMOS gate than before. The tree's leaf
load, the lane's leaf loads and the replica's leaf stage and dummies were sized for the
former pin and need the difference.

2. Window bench
---------------

``python3 -m sim.window --cell rx_flop`` (or ``rx_latch``) measures the window in one
ngspice session a corner. A 1 GHz source with 40 ps edges drives an rx_clkbuf stage of
m=2 through 200 Ohm, as the tree's leaf stage, into the leaf's 40 um wire and the lane's
clock pins: the cell, the fall sampler's clock inverter with its pin and dummy, and the
divider's pin as a gate load. The data come from a second 200 Ohm source through an
rx_clkbuf stage. The sampler drives the polarity inverter and a drawn rx_latch on the
same leaf; the latch drives a schematic rx_demux2 input with its clocks held.

For each data edge the search runs once on the setup side and once on the hold side: a
settled run 300 ps from the clock edge, then seven bisection steps between a passing and
a failing offset. The data source is changed with alter, so the deck is read once. A
rising data edge on the hold side comes after the clock edge, so the cell holds 0. The
sampler's delay is clock-to-q. The latch's q does not move at its closing edge, so its
setup side uses the data-to-q delay and its hold side the q edge at the next opening,
which a leak through the closing latch moves early. An edge is where the delay leaves
10 % of its settled value, placed within 3 ps; a search that never brackets it fails.

3. Drawing
----------

``layout/rx_flop.py`` and ``layout/rx_latch.py`` draw each cell from the kit's
sg13_lv_nmos and sg13_lv_pmos PCells of one finger, with a ptap1 and an ntap1 at the
left. Each column pairs a PMOS above and an NMOS below with the same gate net, and a
Metal3 line joins both gate contacts, which lie outside the two rows. Between the rows a
channel of Metal2 tracks carries every net, and the source and drain strips run on
Metal1 to their net's track. NMOS-only nets take the low tracks and PMOS-only nets the
high ones, so no strip crosses another of the same column. clkb and clki switch against
each other and run beside the supplies, not beside each other. In the sampler the
master's PMOS switch (clk) and its keeper's NMOS (clki) share a column, and each gate
line ends at its own track.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Devices
     - Extracted wiring (fF)
   * - rx_flop
     - 15.13 x 9.00
     - 136.2
     - 24
     - 36.4
   * - rx_latch
     - 9.63 x 7.74
     - 74.5
     - 14
     - 18.2

The largest wire loads of the sampler are clkb (9.2 fF), clki (7.4 fF), masterb
(4.9 fF) and slaveb (4.5 fF), counted with their coupling to every other net.

4. Results
----------

``signoff run signoff/rx_flop.toml`` and ``signoff run signoff/rx_latch.toml`` on commit
8783a7b passed DRC, LVS, extraction, abstracts and the row at five corners, on the cells'
own extractions. The figures in ps are below, setup and hold of the worse data edge, and
the window. Both cells' worse edge is the rising one at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - rx_flop setup, hold
     - rx_flop window
     - rx_latch setup, hold
     - rx_latch window
   * - tt
     - 41.9, -10.5
     - 31.4
     - 73.3, -60.6
     - 12.7
   * - ss_hot
     - 59.7, -12.1
     - 47.7
     - 105.8, -81.9
     - 23.9
   * - ss_cold
     - 64.5, -12.5
     - 52.0
     - 99.7, -77.6
     - 22.1
   * - ff_hot
     - 32.1, -15.2
     - 16.9
     - 61.6, -55.4
     - 6.2
   * - ff_cold
     - 30.9, -11.5
     - 19.4
     - 54.1, -49.3
     - 4.8

The sampler's falling data edge has a window of 39 to 44 ps at the slow corners, but it
sits earlier: setup 148.0 and hold -108.6 ps at ss_hot, against 59.7 and -12.1 for rising
data. Both edges together need the data still from 148 ps before the clock edge to 12 ps
before it at ss_hot. The sampler's clock-to-q on the extraction is 290 ps at tt and about
420 ps at ss_hot, against 160 to 190 ps on the former schematic at tt.

The bench took 14 to 17 CPU seconds a corner for rx_flop and 19 to 21 for rx_latch
inside these sign-off runs, with the five corners at once and other work on the machine;
no unloaded figure was taken. The latch's bench carries the 60 devices of its demux load.

The lane, ``python3 -m sim.lane --corner CORNER --extracted``, simulated both cells'
extractions with the front end's, at ss_hot on 7e46b5a and at tt on 8783a7b, which differ
only in the window bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - bit_errors (of 128)
     - 0
     - 0
   * - eye_height_mv, eye_width_ps
     - 755.7, 473.1
     - 506.7, 428.9
   * - sampling_margin_ps, rise and fall samplers
     - 115.0, 123.7
     - 44.2, 58.7
   * - sample_place_ps, sample_place_fall_ps
     - -10.5, -2.9
     - -26.6, -13.7
   * - demux_setup_slack_ps, demux_hold_slack_ps
     - 287.2, 368.5
     - 188.3, 398.0
   * - model_margin_error_pct
     - 9.8
     - 17.3

The lane's block run, the older pass-or-fail deck, gave the sampler a setup of 142.0 ps
and a hold of -56.5 ps at ss_hot.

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

Master's PMOS switch on the pin. The design in section 1 closes the master's PMOS side
at the pin edge with two inverters in the clock path, which meets the row at every corner
on the extraction at the cost of 1.2 um of PMOS gate on the clock pin. The remaining
weakness is the drawn cell's wire: a layout with shared diffusion and gates contacted
between the rows would shorten clkb, clki and the strips that now cross the whole
channel, and bring clock-to-q and the falling edge's early aperture back toward the
schematic's.
