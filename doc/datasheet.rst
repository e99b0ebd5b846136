towstack datasheet
==================

1 Description
-------------

towstack carries a 128-bit word at 125 MHz from a logic die to a stacked memory die over
eight 2 Gb/s lanes, with a spare lane for repair and a lane that forwards a 1 GHz
half-rate clock. It is built in IHP SG13G2 on the 1.2 V core supply and a 0.4 V driver
rail, each within 5 %, from -40 to 125 C. The clock lane and the data lanes pass through
the same driver, channel, amplifier, converter and buffer depth, so the sampling point
follows process, supply and temperature without retraining. The logic finds each front
end's offset code once, at bring-up, aligns the words, checks every lane with PRBS7 and
repairs one dead lane onto the spare.

This edition covers data lane d3 and the clock lane on transistors at five corners, the
drawn front end with its offset, headroom and delay, the link model, the logic of both
tiers with its bench on the SystemVerilog models and through the stock OpenROAD flow,
the lane at 2.5 Gb/s, and the budgets. Every leaf block is drawn (section 3.1), and the
benches simulate their extractions; the wires between leaves are estimated loads in the
upper-level netlists, which are never drawn (section 13 lists the open items).

The figures of the current sign-off run are given in the Results document, one table a
configuration, which ``python3 doc/results.py --commit COMMIT`` writes from the run's
values. A figure in this datasheet that names an earlier commit describes the design as
it stood on that commit.

The corners are listed below. The upper tier's driver rail sits 5 mV below the lower
tier's in the lane bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - R and C
     - Temperature (C)
     - vdd (V)
     - vdrv (V)
   * - tt
     - tt
     - typical
     - 27
     - 1.20
     - 0.40
   * - ss_hot
     - ss
     - wcs
     - 125
     - 1.14
     - 0.38
   * - ss_cold
     - ss
     - wcs
     - -40
     - 1.14
     - 0.38
   * - ff_hot
     - ff
     - bcs
     - 125
     - 1.26
     - 0.42
   * - ff_cold
     - ff
     - bcs
     - -40
     - 1.26
     - 0.42

2 Design choices
----------------

The main choices and their reasons are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Choice
     - Reason
   * - Forwarded half-rate clock through the same path as the data
     - Driver, channel, amplifier, converter and buffer depth are identical, so the
       sampling point follows process, supply and temperature with no retraining.
   * - Replica of the clock tree in each data lane
     - The data reach the samplers with the tree's delay. The replica's first stage
       loads its converter like the tree root, and the falling sampler's clock
       inverter is mirrored in it.
   * - Clock lane launched on Q
     - Its edges leave a quarter period (250 ps) after the data edges, so the
       samplers take the data in the middle of the eye.
   * - Low-swing NMOS push-pull driver on 0.4 V
     - The channel is short and unterminated, so a 0.4 V swing is enough and costs
       about 0.03 pJ/bit on the driver rail.
   * - PMOS-input amplifier with rppd loads, its pair's bodies on the tail
     - The pad sits between 0 and 0.4 V, where a PMOS pair has headroom. The pair sits
       in its own n-well with its bodies on the tail, which keeps the tail source
       saturated at vdd 1.14 V with vdrv 0.42 V.
   * - 5-bit trim as a tap of an rppd ladder on the reference side
     - A step is vdrv/111 (3.39 to 3.78 mV) and does not follow the pair's gm, so the
       span reaches beyond +-50 mV at every corner. The code is found once, at
       bring-up, through the cal switch at the converter output.
   * - Half step in the cal divider
     - In cal mode the pad input sees vdrv x 112/222, half a step above the ladder's
       middle, so the search's code lies within half a step of zero with cal low.
   * - Converter with a diode for each half of its pair
     - The converter's source follows the lower input, so it stays saturated with
       the pad high or low at every corner and supply pair.
   * - One 4/0.3 um bias finger
     - The bias diode, the amplifier's tail and the converter's source share one
       finger, so their ratio holds over corners. It is the layout's unit cell.
   * - Retiming latch on the rising sampler
     - Both sampler streams change on the falling edge, so the 500 MHz demux captures
       half a 1 GHz period away from every data change.
   * - Balanced 1 -> 3 -> 9 clock tree
     - Every leaf carries the farthest lane's 200 um of wire, so no lane is favoured.
   * - Divider release retimed at the tree root
     - rx_div_rstb leaves the logic on sb_clk, at no fixed place in the leaf period.
       Two flops on the root node release it, and a reset tree beside the clock tree
       brings it to every lane's dividers a fixed time after a leaf rising edge, so
       all nine lanes start on the same edge.
   * - Shared TX divider chain without reset
     - One chain serves ten trees. The tree's first stage takes the RTL's word on the
       falling edge of the returned 250 MHz clock, 2 ns after it changes.
   * - Training word for alignment
     - PRBS7's period of 127 bits shares no factor with 16, so every rotation of a
       lane's words passes a PRBS7 check. A word whose 16 rotations differ, carrying
       the lane number, finds each lane's rotation and catches a swapped lane.
   * - Sideband of four TSVs with its own reset
     - The fast link runs upward only. sb_rst_n resets the upper tier, and the
       calibration runs on sb_clk because the forwarded clock stops while the clock
       lane's front end is in calibration.

3 Blocks and ports
------------------

Each leaf block is one SPICE subcircuit in one file. The ports of each and the MOS
devices of its schematic, counted as written with m multiplying a device, are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 15 45 10 30

   * - Block
     - Ports
     - MOS
     - Function
   * - tx_clkbuf
     - in inb out outb vdd vss
     - 12
     - buffers I or Q to ten final muxes
   * - tx_div2
     - clk clkb q qb vdd vss
     - 32
     - master-slave divide by two, no reset
   * - tx_mux2
     - d0 d1 clk clkb y vdd vss
     - 40
     - takes both inputs on the rising edge, sends d0 while clk is high and d1 while
       it is low
   * - tx_driver
     - din pad vdd vdrv vss
     - 12
     - predriver on vdd, NMOS pull-up and pull-down on vdrv
   * - rx_frontend
     - pad vdd vdrv vss cal trim4 trim3 trim2 trim1 trim0 outp outn dout
     - 49
     - amplifier, rppd loads, rppd trim ladder and cal divider from vdrv, cal switch,
       converter (besides 18 rppd and one cap_cmim)
   * - rx_clkbuf
     - in out vdd vss (scale)
     - 2
     - one inverting stage of tree and replica
   * - rx_flop
     - d clk q vdd vss
     - 24
     - master-slave flop, rising edge
   * - rx_latch
     - d clk q vdd vss
     - 14
     - latch, transparent while clk is low
   * - rx_demux2
     - d clk clkb q0 q1 vdd vss
     - 58
     - 1:2 demux; both outputs change as clk falls
   * - rx_div2
     - clk rstb q qb vdd vss
     - 36
     - divide by two, held at 0 while rstb is low

The upper levels are netlists of these leaves, with their wires as estimated loads.
The receive side's are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Netlist
     - Ports
     - Contents
   * - rx_clock_tree
     - in rstb leaf0 to leaf8 rstb0 to rstb8 vdd vss
     - three rx_clkbuf stages (m = 10, 4, 2) from the clock lane's dout to the nine
       leaves; the divider release's two retime flops (the kit's sg13g2_dfrbp_1 and
       sg13g2_dfrbp_2) on the root node, and its reset tree (rx_clkbuf m = 8, 4, 2)
       on the same trunk and branch lengths to rstb0 to rstb8
   * - rx_replica
     - in out_rise out_fall vdd vss
     - the tree's three stages at half scale with dummy loads, one flop clock pin
       among them, and the fall sampler's clock inverter
   * - rx_lane
     - din clk rstb q0 to q7 ck4 vdd vss
     - leaf wires for clk and rstb (40 um each), replica, samplers, retiming latch,
       both rx_div2, the 1:8 demux and the word clock's buffer

rstb of the tree is rx_div_rstb. A low level clears both flops at once and holds every
divider. A release passes the two flops on two rising edges of the root node, whose
rising edge reaches the leaves two stages later, and the reset tree delivers it to
every lane's dividers 193 to 397 ps after a leaf rising edge (section 6.9). The
dividers then start on the next leaf rising edge. The flops are simulated from the
kit's netlist of the two cells, and their clock pins are mirrored in each replica.

The trim code acts as follows: a higher code raises the pad threshold, so while dout
is high in cal mode the code must go up. The tree's leaf k serves lane k in the row
order s, d0 to d7. Serial bit k of each 8-bit group enters the tree on dk and leaves
the demux on qk, up to one rotation of the group that the word alignment removes.

3.1 Drawn leaves
~~~~~~~~~~~~~~~~

Every leaf is drawn by one layout script from the kit's PCells and has its own sign-off
configuration, with DRC, LVS, extraction, an abstract and its locked row from a short
block bench at five corners. Each bench loads the leaf with the drawn leaves that load
it in the lane and drives it from the drawn leaves that drive it. The leaves are listed
below, and the figures of their rows are in the Results document.

.. list-table::
   :header-rows: 1
   :widths: 13 20 22 17 28

   * - Leaf
     - Script
     - Configuration
     - Bench
     - Locked row
   * - rx_frontend
     - ``layout/rx_frontend.py``
     - ``signoff/frontend.toml``
     - frontend, headroom, delay
     - offset_after_trim, offset_before_trim (section 5)
   * - rx_clkbuf
     - ``layout/rx_clkbuf.py``
     - ``signoff/rx_clkbuf.toml``
     - skew
     - tree_replica_skew, converter edge to tree leaf less through the replica
   * - rx_flop
     - ``layout/rx_flop.py``
     - ``signoff/rx_flop.toml``
     - window
     - flop_window, setup plus hold
   * - rx_latch
     - ``layout/rx_latch.py``
     - ``signoff/rx_latch.toml``
     - window
     - latch_window, setup plus hold at the closing edge
   * - rx_demux2
     - ``layout/rx_demux2.py``
     - ``signoff/rx_demux2.toml``
     - window
     - demux_window, setup plus hold of the worse capture edge
   * - rx_div2
     - ``layout/rx_div2.py``
     - ``signoff/rx_div2.toml``
     - toggle
     - divider_max_clock, highest clock after the reset's release
   * - tx_driver
     - ``layout/tx_driver.py``
     - ``signoff/tx_driver.toml``
     - swing
     - pad_swing, after four equal bits into the channel and far-end front end
   * - tx_clkbuf
     - ``layout/tx_clkbuf.py``
     - ``signoff/tx_clkbuf.toml``
     - skew
     - iq_skew, I buffer's delay less the Q buffer's at their loads
   * - tx_mux2
     - ``layout/tx_mux2.py``
     - ``signoff/tx_mux2.toml``
     - window
     - mux_window, setup plus hold of the worse input at 1 GHz
   * - tx_div2
     - ``layout/tx_div2.py``
     - ``signoff/tx_div2.toml``
     - toggle
     - divider_max_clock, highest clock with full-swing outputs

The leaves' sizes and extracted wiring are given below (``make layout`` and ``make
extract`` on commit f5a3155). The wiring counts every extracted capacitor of the leaf,
coupling between its own nets included.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Area (um2)
     - Extracted wiring (fF)
     - Input gates, NMOS / PMOS (um)
   * - rx_frontend
     - 117.5 by 136.0
     - 15,978
     - 881
     - as section 5
   * - rx_clkbuf
     - 1.80 by 5.29
     - 9.5
     - 0.9
     - in 0.5 / 1.0
   * - rx_flop
     - 11.50 by 6.22
     - 71.5
     - 15.1
     - clk 0.4 / 0.8, d 0.6 / 1.6
   * - rx_latch
     - 7.42 by 6.22
     - 46.2
     - 8.2
     - clk 0.4 / 0.8, d 0.6 / 1.6
   * - rx_demux2
     - 27.69 by 6.17
     - 170.8
     - 38.1
     - clk and clkb 0.4 / 0.8 each, d 2.0 / 1.6
   * - rx_div2
     - 20.17 by 8.50
     - 171.4
     - 35.5
     - clk 0.4 / 0.8, rstb 0.4 / 0.8
   * - tx_driver
     - 28.94 by 13.42
     - 388.4
     - 49.9
     - din 2.3 / 4.4
   * - tx_clkbuf
     - 12.94 by 9.48
     - 122.7
     - 13.0
     - in and inb 1.5 / 3.0 each
   * - tx_mux2
     - 16.09 by 6.93
     - 111.5
     - 27.4
     - clk 1.8 / 3.5, clkb 1.9 / 3.0, d0 and d1 0.4 / 0.8 each
   * - tx_div2
     - 23.10 by 7.85
     - 181.3
     - 37.9
     - clk 2.0 / 2.4, clkb 1.2 / 4.0

The receiver's sampling path and the other six leaves are plotted below.

.. figure:: plots/rx_leaves_layout.png
   :width: 90 %

   rx_clkbuf, rx_flop and rx_latch as drawn by their scripts, plotted from the GDS of
   ``make layout`` by ``make layout-plot``.

.. figure:: plots/leaves_layout.png
   :width: 100 %

   tx_driver, tx_clkbuf, tx_mux2, tx_div2, rx_demux2 and rx_div2, left to right, from
   the same GDS and command.

rx_clkbuf is one unit stage, and every stage of the tree and of the replica is a whole
multiple of it. tx_clocks drives a drawn tx_div2 from the Q buffer as the I buffer
drives the 500 MHz divider, so the two buffers see the same kind of load. Its outputs
are left open, and it divides like the I side's divider, at about 11 fJ a bit of the
lane's energy at tt. Each leaf's design note gives its drawing, its extracted wiring by
net and the design failures met on the way.

4 Channel
---------

The channel is the project's own model of one unterminated path: minimum-width Metal2 to
Metal5 routing as a ladder of the kit's Rparasitic and cparasitic (0.515 Ohm/um, 0.20
fF/um), a landing pad of 150 fF with the kit's ESD diodes, the TSV (2.7 mOhm with a skin
branch, 17.1 pH, 23.8 fF through its liner with a substrate-loss branch, 4.0 fF and 4.5
pH to each neighbour), the upper pad and the upper routing. The route is 531.0 um a tier
for 3 dB at 1 GHz and 709.4 um for 5 dB, both sized against the extracted front end's
input of 59.3 fF at tt (``make channel-size``); the schematic's input was 62.9 fF, and
the routes sized for it (524.4 and 702.3 um) gave 2.98 dB into the extraction. The
channel deck gave 3.05 dB on the 531.0 um route and 5.05 dB on the 709.4 um route at tt,
into the extracted front end, in the sign-off run of ``.ci/run`` on commit c6734c9 and
again with ``signoff sim signoff/towstack.toml channel --corner tt`` on commit af69a95.
The latter also printed a pulse peak of 0.38 V, the far pad's response to one 500 ps bit
of 0.4 V from an ideal source, and a front-end input of 59.3 fF. The sign-off judges the
loss at tt, where the routes are sized, and the same command runs the bench at any other
corner with ``--corner``. The channel's pulse response agrees with the inverse FFT of
its ac response within 0.02 % of the peak at tt (``tests/test_channel.py``, 15 fF
far-end loads).

The loss of both routes against frequency at tt is plotted below.

.. figure:: plots/channel_loss.png
   :width: 90 %

   Insertion loss of d3 from the driver output to the far pad at tt, on the sized and
   the lengthened route, with the extracted front end at every far pad (``make plots``,
   ac run of the channel deck by ``sim/channel_plot.py``, plot committed in 66923fb).

5 Receive front end
-------------------

Every lane, the clock lane included, has the same front end. It is drawn by
``layout/rx_frontend.py`` (section 5.6), and the sign-off runs of ``signoff/frontend.toml``
simulate its extraction. Sections 5.1, 5.2 and 5.4 give figures of the schematic of
``circuits/rx/rx_frontend.sp`` with the kit's corner sections. Sections 5.3, 5.5 and 5.6
say for each figure whether it comes from the schematic or the extracted layout.

5.1 Topology
~~~~~~~~~~~~

The pad reaches one gate of a PMOS differential pair through an NMOS signal switch
(6/0.13 um), and the other gate takes the trim reference. The pair (24/0.2 um, four
fingers each) sits in its own n-well with its bodies on the tail, and its rppd loads
(1/7.8 um) to ground set an output common mode of 0.38 V at tt. outp and outn are
brought out for the eye measurement only.

The converter is a PMOS pair (8/0.13 um) on its own current source. Each half drives
its own NMOS diode. The diode on the outp side is mirrored to the output as the
pull-down, and the one on the outn side through a PMOS mirror as the pull-up. Neither
half is forced to carry current at the high rail, so the source's node follows the
lower input and the source stays saturated with the pad high or low. Two inverters
drive dout into the tree root or its replica load.

One bias diode of four 4/0.3 um PMOS fingers and an rppd resistor to ground feed the
amplifier's tail (40 fingers, 364 uA at tt) and the converter's source (12 fingers,
104 uA at tt). The currents and the common mode come from an operating point of the
schematic at tt with the pad at vdrv/2, cal low and code 15. A 1.35 pF cap_cmim holds
the reference against the pair's kickback.

5.2 Trim and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

The reference input takes a tap of an rppd ladder from the upper tier's vdrv, so a step
is vdrv/111 and does not follow the pair's gm. trim2 to trim0 select one of eight fine
taps through a tree of 2/0.13 um NMOS switches that carries no current. trim4 and trim3
shift the fine taps by 16 and 8 steps. Each shorts one of a pair of segments, one below
and one above the fine taps, so the ladder's total resistance does not change. The
ladder draws 21 uA from vdrv and the cal divider 11 uA.

The cal switch ties the pad input to a separate rppd divider at vdrv x 112/222, half a
step above the ladder's middle, and never to a node that the code moves. The search
ends on the code below the comparator's change of sign, so with cal low the threshold
at that code lies within half a step of the middle of the pad swing. dout is high when
the pad is above the threshold, and a higher code raises the threshold.

The reference's settling after a code change was measured once, outside the sign-off
configuration, by runs that were not kept, so no figure is given here. Section 8.4 gives
the logic's wait after a code change.

5.3 Headroom
~~~~~~~~~~~~

The headroom bench (``benches/frontend_headroom.sp`` in ``signoff/frontend.toml``)
reads the source-drain voltage of the amplifier's tail and of the converter's source
from the nodes vdd, tail and conv_tail, which the layout labels. It runs with the
pad high, the pad low and in cal mode, at vdd 1.14 and 1.26 V with vdrv 0.38 and
0.42 V at each corner, so both crossed supplies are included. The sources' saturation
voltage is at most 211 mV at the hot corners and 166 mV at tt and the cold ones, and
the project's rows ask for 215 and 170 mV. The next table gives the lowest value of
each corner over the four supply pairs and three states on the extracted layout
(sign-off run of ``signoff/frontend.toml`` in ``.ci/run`` on commit 7e8e976), which
equal the schematic's to 1 mV, and the margin above saturation at the corner's own
supplies (front-end block bench ``benches/blocks/rx_frontend.sp``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail, lowest (mV)
     - Converter, lowest (mV)
     - Row (mV)
     - Tail above saturation, pad high / low (mV)
     - Converter above saturation, pad high / low (mV)
   * - tt
     - 274
     - 249
     - 170
     - 168 / 324
     - 196 / 170
   * - ss_hot
     - 273
     - 234
     - 215
     - 106 / 259
     - 73 / 61
   * - ss_cold
     - 237
     - 208
     - 170
     - 132 / 295
     - 187 / 176
   * - ff_hot
     - 323
     - 294
     - 215
     - 196 / 349
     - 152 / 134
   * - ff_cold
     - 289
     - 260
     - 170
     - 230 / 386
     - 291 / 238

The tail's lowest value falls with the pad high at vdd 1.14 V and vdrv 0.42 V at every
corner, and the converter's in cal mode at vdd 1.14 V and vdrv 0.38 V.

5.4 Span, step and dynamic figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The span is the pad threshold at codes 0 and 31 with cal low against the middle of the
pad swing, and the step is the span over 31. The span must reach 40 mV and one step
more at each end. The gain and bandwidth are those from pad to outp - outn, the delay
runs from pad to dout, and the duty error is that of dout on a 1 GHz clock, at code 15.
The figures are given below (front-end block bench ``benches/blocks/rx_frontend.sp``
at each corner, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (mV)
     - Code 31 (mV)
     - Step (mV)
     - Gain (dB)
     - Bandwidth (GHz)
     - Delay (ps)
     - Duty error (ps)
   * - tt
     - -54.3
     - +56.9
     - 3.59
     - 9.26
     - 2.71
     - 323.7
     - +0.6
   * - ss_hot
     - -50.1
     - +54.9
     - 3.39
     - 8.16
     - 2.44
     - 415.6
     - +6.3
   * - ss_cold
     - -50.9
     - +54.9
     - 3.41
     - 9.67
     - 2.46
     - 381.9
     - -10.3
   * - ff_hot
     - -58.5
     - +58.2
     - 3.76
     - 7.09
     - 3.23
     - 293.6
     - +35.5
   * - ff_cold
     - -58.1
     - +59.1
     - 3.78
     - 10.05
     - 3.01
     - 257.7
     - +1.5

The pad's input capacitance is 62.9 fF at tt and 58.4 fF at ss_hot on the schematic,
and 59.3 and 56.1 fF on the extracted layout (ac run at 1 GHz with the pad at vdrv/2). The duty error is largest at ff_hot, because the pull-up
passes two mirrors and the pull-down one. A smaller spread cost offset drift between a
corner and its search condition, and the drift was kept within about 1 mV instead.

5.5 Offset
~~~~~~~~~~

Each of 30 fixed-seed mismatch samples at each corner is calibrated as the logic does
it. dout is read through the cal switch at every code, and the 5-step search from the
MSB, with a sixth comparison at code 0, runs on those decisions at the opposite
temperature with the same draw (-40 C for a hot corner, 125 C for a cold one, both for
tt, keeping the worse). The supply pair of each sample's search is taken in turn from
the four (vdd 1.14 or 1.26 V, vdrv 0.38 or 0.42 V) by the sample's index, so 30 samples
cover all four, and the bench's log names each sample's temperature and supply pair.
The offset is then read at dout at the corner with cal low, by sweeping the pad through
the signal switch at the code found. The offset before trim is the same reading with
the threshold taken midway between codes 15 and 16. The worst residual after trim is
held to 5 mV at every corner as a project goal. The next table gives the worst and mean
magnitudes on the extracted layout of the front end before its repairs (bench frontend,
``python3 -m sim.frontend``, sign-off run of ``signoff/frontend.toml`` in ``.ci/run``
on commit 7e8e976), whose search took the corner's own supplies at the opposite
temperature. No sample's calibration failed. The figures of the current run are in the
Results document.

.. list-table::
   :header-rows: 1

   * - Corner
     - After trim, worst (mV)
     - After trim, mean (mV)
     - Before trim, worst (mV)
     - Before trim, mean (mV)
     - Codes found
   * - tt
     - 3.70
     - 1.13
     - 9.84
     - 3.48
     - 12 to 17
   * - ss_hot
     - 4.36
     - 1.73
     - 12.28
     - 4.24
     - 13 to 17
   * - ss_cold
     - 2.37
     - 0.95
     - 11.11
     - 3.72
     - 12 to 17
   * - ff_hot
     - 6.13
     - 1.49
     - 8.29
     - 3.79
     - 13 to 17
   * - ff_cold
     - 4.87
     - 1.70
     - 7.99
     - 3.00
     - 13 to 17

The extraction carries more mismatch instances than the schematic (the cal divider's
segments, the merged fingers), so the fixed seeds draw other samples on the extraction
than on the schematic, and the two sets are not compared sample by sample.

The specification's limit is 10 mV after trim, so in that run the worst sample of the
150 keeps 3.9 mV. On the clock lane the worst residual at ss_hot in that run (4.4 mV)
and half of the 5 mV static drop between the tiers' vdrv (2.5 mV) move each clock edge
by about 11 ps at the 0.65 mV/ps planned, against 15 ps budgeted.

5.6 Layout
~~~~~~~~~~

``layout/rx_frontend.py`` draws the front end from the kit's PCells (``make layout``,
``build/gds/rx_frontend.gds``) and writes its abstract (``build/lef/rx_frontend.lef``,
CLASS BLOCK, 13 pins). It is 117.5 um by 136.0 um (15,978 um2) with 881 fF of wiring
capacitance in Magic's extraction. The sign-off run of ``signoff/frontend.toml`` in
``.ci/run`` on commit 04a77f0 passed DRC, LVS, the extraction, the abstract check and
the planted layout fault. The extracted capacitances of outp and outn are 9.17 and
9.27 fF, 1.1 % apart (``make extract`` on the same commit).

DRC is signoff's check on the kit's KLayout decks. On commit af69a95, ``signoff run
signoff/frontend.toml --only drc`` ran the kit's main deck (``ihp-sg13g2.drc``) in two
passes, 50 rules on the front-end layers and 540 on the back-end layers with the
off-grid, angle, pin, forbidden and recommended rules, and the kit's maximal deck
(``sg13g2_maximal.drc``, 272 rules). None found a violation. The antenna rules and the
kit's density deck were not run. signoff runs no antenna rules on a drawn cell (its
note reads "antenna rules are not run"), and runs the density deck only for a cell
whose configuration asks for it, which the front end's does not.

The drawn layout is plotted below.

.. figure:: plots/rx_frontend_layout.png
   :width: 70 %

   The front end as drawn by ``layout/rx_frontend.py``, 117.5 by 136.0 um, plotted from
   the GDS of ``make layout`` by ``make layout-plot`` (plot committed in 4359e32).

The bottom band holds the 30 x 30 um reference capacitor, the cal divider, the trim unit
array, the ladder ends and the bias resistor. Above them sit the four shorting switches,
the fine tap tree, the amplifier row and the source row. The converter and output stage
form one group beside the loads, wired on Metal1 and Metal2 alone. The matched devices
are drawn as listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - Input pair
     - ref pad pad ref with a dummy at either end, in its own n-well on tail
   * - Converter pair
     - p n n p with a dummy at either end, in its own n-well on conv_tail
   * - Loads
     - outn and outp side by side between two dummies
   * - Cal divider
     - four series segments a half, T B B T T B B T, a dummy at either end
   * - Trim units
     - one row of eight parallel units a fine step, trim3's units in the middle of the
       rows above and below, dummy columns at both sides
   * - Bias, tail and converter source
     - one 4/0.3 um finger in one row

``make extract`` takes Magic's netlist through the kit's match (``signoff extract``) and
merges each device's fingers into one device of m fingers, dropping dummies whose
terminals are all one net and keeping every capacitor (``sim/extracted.py``). The merged
netlist simulated a front end's pad-to-dout transient within 1 ps of Magic's at a third
of the CPU time, and every configuration simulates it. The first layout routed the
converter's nodes through the shared channels, with 17 to 25 fF on each, and its
pad-to-dout delay was 370 ps longer than the schematic's. The converter and output stage
were then redrawn as a local group, with 1.2 to 5.5 fF on each of their nodes
(design note on the front-end layout).

The delay deck (``benches/frontend_delay.sp``) drives the pad through 400 Ohm with a
2 Gb/s pattern of runs and lone bits from 0.1 to 0.9 vdrv, at trim code 15 with cal low
and dout loaded like the clock tree's root. The duty distortion, the difference of
the rising and falling edges' mean delays, is a project row of at most 15 ps at every
corner on the extraction, and the other rows are printed. The next table gives the
figures in ps of the front end before its repairs on its extracted layout (sign-off run
of ``signoff/frontend.toml`` in ``.ci/run`` on commit c6734c9, equal to the run on
7e8e976), when every row was printed only, each as rising delay / falling delay /
widest spread of one edge direction / duty distortion. The figures of the current run
are in the Results document.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted layout
   * - tt
     - 330.8 / 323.9 / 22.2 / 6.9
   * - ss_hot
     - 428.7 / 420.8 / 17.9 / 7.9
   * - ss_cold
     - 413.1 / 386.0 / 50.7 / 27.0
   * - ff_hot
     - 265.2 / 308.5 / 7.1 / 43.4
   * - ff_cold
     - 254.6 / 258.0 / 18.5 / 3.4

The data lane and the clock lane have the same front end, so its delay is common to
both, and the sampling place follows it (section 6).

6 Lane results
--------------

The lane bench simulates d3 and the clock lane through four channel paths, with both
neighbours (d2 and d4) toggling on PRBS7 of other seeds from their own drivers, all on
transistors. The other lanes are present at the tree's leaves as their clock-pin gate
loads and wire loads, and d2's and d4's replicas as the load that their front ends
drive. The bench compares 128 bits after a warm-up of 16. Every leaf in the deck is its
extracted layout, the front ends' that of section 5.6; in the runs that sections 6.2
and 6.4 name, only the front ends were drawn and the other leaves were schematics with
estimated wire loads. The figures of the lane on every leaf's extraction, in the
sign-off run of ``.ci/run`` on commit 140b838, are in the README's results table and the
Results document. Section 6.2 gives the
figures of the lane bench in the sign-off run of ``.ci/run`` on commit 7e8e976, with
the routes sized for the extraction (531.0 um), and the run on commit c6734c9 gave the
same figures. Section 6.4 gives the cost in the run on c6734c9, and section 6.6 plots
the eyes at tt and ss_hot. The figures of the current run are in the Results document.

6.1 Tier rails and trim codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each tier has its own rails and ground source. The lower tier's vdrv is the corner's,
and the upper tier's is 5 mV below it, the static drop of the power TSVs. The blocks
that each tier's sources feed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - Tier
     - Rails at tt
     - Blocks
   * - lower
     - vdd 1.200 V, vdrv 0.400 V
     - shared TX clock buffers and dividers, 8:1 serializer, drivers of d3, d2 and
       d4, clock lane mux and driver, near side of the four channel paths
   * - upper
     - vdd 1.200 V, vdrv 0.395 V
     - far side of the four channel paths, four front ends with their references,
       clock tree and leaf loads, d2 and d4 replicas, d3 receive lane

Every lane run finds its trim codes itself. It characterises the front end under the
kit's typical sections, temperature and supplies (tt, 27 C, vdd 1.2 V, vdrv 0.4 V). It
reads the cal-mode output at all 32 codes and the threshold at every code with cal low
from a pad sweep, which give the offset at dout through the cal switch (-0.49 mV at code
15.5) and the trim step (3.58 mV). The logic's calibration (``sim.logic.calibrate``)
then runs on the SystemVerilog model with those parameters. It found code 15 for all
four front ends in the deck, and every run printed the same codes. The same codes are
therefore used at every corner.

6.2 Figures
~~~~~~~~~~~

The lane figures at the five corners are given below. The sampling place is the
sampler's clock edge against the centre of the data eye at its input, and a negative
value is early. The sampler's setup and hold come from the flop block run at the same
corner (``benches/blocks/rx_flop_setup.sp``). The model's errors compare the link model
on the block runs of the same corner with the transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - bit errors / bits compared
     - 0 / 127
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0 / 128
   * - eye height (mV)
     - 120
     - 755.7
     - 506.7
     - 814.4
     - 528.8
     - 884.4
   * - eye width (ps)
     - 250
     - 473.1
     - 428.9
     - 464.8
     - 460.2
     - 484.6
   * - sampling margin, rising / falling (ps)
     - 0
     - 187.6 / 185.2
     - 151.2 / 148.9
     - 148.1 / 166.3
     - 200.5 / 158.8
     - 212.9 / 209.2
   * - sampling place, rising / falling (ps)
     -
     - -14.5 / -19.6
     - -31.6 / -36.0
     - -27.8 / -12.4
     - 1.3 / -38.9
     - -5.9 / -11.7
   * - drift from tt, rising / falling (ps)
     - 60
     - 0 / 0
     - 17.1 / 16.4
     - 13.3 / 7.3
     - 15.8 / 19.2
     - 8.7 / 7.9
   * - clock high time at d3's leaf (ps)
     -
     - 497.0
     - 498.3
     - 517.6
     - 462.0
     - 495.5
   * - sampler setup / hold, block run (ps)
     -
     - 23.8 / -20.2
     - 29.9 / -28.1
     - 30.7 / -26.7
     - 17.7 / -14.3
     - 16.4 / -15.3
   * - TX final mux setup / hold (ps)
     - 150 / 0
     - 653.0 / 328.4
     - 514.2 / 462.3
     - 528.4 / 449.7
     - 732.8 / 255.9
     - 750.3 / 237.8
   * - latch and demux slack, setup / hold (ps)
     - 0 / 0
     - 489.2 / 219.4
     - 488.7 / 223.6
     - 471.9 / 247.6
     - 527.3 / 166.0
     - 495.5 / 158.4
   * - energy (pJ/bit)
     - 6 at tt
     - 1.012
     - 0.863
     - 0.812
     - 1.317
     - 1.215
   * - model against transistors, eye height / margin (% off)
     - 20 / 20
     - 5.4 / 1.7
     - 6.9 / 8.0
     - 4.9 / 16.8
     - 3.8 / 3.6
     - 5.0 / 2.4

Eye height and width are taken at the amplifier output (outp - outn). The sampling
margin is the smaller of setup and hold margin over every sampled bit, against the
sampler's own setup and hold. The samplers sit up to 39 ps early, partly because rx_flop
takes its data about 22 ps ahead of its clock pin at tt. The leaf clock's high time is
shortest at ff_hot (462.0 ps), from the converter's duty error at that corner (sections
5.4 and 5.6). The bench assumes no quadrature error between I and Q; an error would move the
sampling place one for one.

The largest drift of the sampling place from tt is 19.2 ps (falling sampler at ff_hot),
against 60 ps allowed and 40 ps budgeted.

6.3 Clock lane's code moved by 4 LSB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make r8`` runs the lane at ss_hot with the clock lane's code moved from 15 to 19,
4 LSB above the code found, and d3 kept at 15. It is a recorded run, not a CI bench,
and compares the change in the leaf clock's high time and in both samplers' margins
with the model's on the same block runs. Its one run on the front end's extracted
layout, before the front end's repairs, is recorded with its figures in the design note
on the clock lane's code moved by 4 LSB. That run found the model's duty-cycle term a
third short when it took the clock's slope at the pad, because the edge slows in the
amplifier and the converter's input pair before the converter decides. The term now
takes the slope where the converter decides (section 7.2), which the clock edge bench
(``make clock-edge``) measures at each corner. The eye does not change with the clock
lane's code.

6.4 Cost
~~~~~~~~

The lane deck holds d3, the clock lane with its tree and the other lanes' loads, two
aggressor drivers with their front ends and replica loads, four extracted front ends and
four channel paths. It simulates 91 ns (182 bits) at a largest step of 20 ps with
reltol 2e-3 and trtol 12, on one ngspice thread with KLU (design note on the lane's CPU
cost). Each run also characterises the front end at typical, runs the logic's
calibration and makes the block runs at its corner. The CPU seconds of each run in the
sign-off run of ``.ci/run`` on commit c6734c9 are given below, from the cost lines of
its log, with the five corners and the other benches sharing the 8-core machine. The
wall time runs from the start of the bench's command to the last line of its log.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor lane (CPU s a bit)
     - Front end at typical and calibration (CPU s)
     - Block runs (CPU s)
     - Whole bench (CPU s)
     - Wall time (min:s)
   * - tt
     - 2.64
     - 97
     - 119
     - 698
     - 12:00
   * - ss_hot
     - 2.63
     - 94
     - 122
     - 695
     - 11:58
   * - ss_cold
     - 2.65
     - 95
     - 127
     - 705
     - 12:06
   * - ff_hot
     - 2.83
     - 95
     - 118
     - 728
     - 12:29
   * - ff_cold
     - 3.06
     - 91
     - 105
     - 754
     - 12:57

The lane is held to at most 3 CPU s a bit at tt and 5 at ss_cold, and met both in this
run. The Newton iterations of the transient are the steady measure (27,190 at tt and
26,510 at ss_cold, as in the run on 7e8e976), while an iteration's CPU time follows the
load beside the run. The run on 7e8e976 took 2.82 CPU s a bit at tt and 2.69 at
ss_cold, the same deck took 3.08 at tt with ten lanes on the eight cores, and 3.31 in a
CI run with more work beside it, so on a loaded machine the tt figure can pass 3. The
lane bench's time-out is 40 minutes.

The cost of the other benches and of the whole ``.ci/run`` is given in section 14.

6.5 Extracted front end against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make lane-schematic`` runs the lane on every leaf's schematic at the five corners
(commit 140b838), and the Results document tables each lane figure from those runs
against the sign-off run's lane on every leaf's extraction (the same commit). The moves,
least and greatest over the five corners, are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Moved by the extraction
   * - eye height
     - -10.6 to +4.2 mV
   * - eye width
     - -4.0 to +4.9 ps
   * - sampling margin, rising / falling sampler
     - +6.7 to +21.3 / +5.9 to +21.5 ps
   * - sampling place, rising / falling sampler
     - +5.8 to +9.7 / +3.5 to +12.4 ps
   * - final mux's setup / hold
     - -51.4 to -15.9 / +16.3 to +53.1 ps
   * - tree against replica / I against Q
     - +1.9 to +2.4 / -0.2 to +0.2 ps
   * - energy
     - +0.058 to +0.063 pJ/bit
   * - model's eye / margin error
     - -0.4 to +0.7 / -13.9 to -1.2 points

The extracted transmit leaves are slower, so the final mux's inputs change later
against its clock. The sampling margins grow mostly on their setup side: at ss_hot the
drawn sampler's block run asks 63.9 ps of setup for rising data where its schematic asks
78.6 ps, while its falling data's hold grows from 28.4 to 55.3 ps. On schematics the
model's margin error reaches 21.2 % at ss_hot; on the extractions it stays within
7.3 %.

6.6 Eye diagrams
~~~~~~~~~~~~~~~~

``make plots`` runs the lane bench at tt and at ss_hot with the eye plotted, each in its
own folder. A lane run started alone would take the front end's schematic, so the
target hands each run the corner's header and a cell netlist of the merged extraction
and the other blocks' schematics, as signoff does. The eyes below were plotted for
commit 66923fb, on the front end before its repairs.

.. figure:: plots/eye_tt.png
   :width: 90 %

   Eye of d3 at the amplifier output (outp - outn) at tt, with both neighbours toggling,
   on transistors with the extracted front end in all four places (``make plots``, plot
   committed in 66923fb). It overlays the 150 whole unit intervals after the warm-up
   of 16 bits, of which the bench compares 128, and the red line marks the phase of the
   largest opening.

.. figure:: plots/eye_ss_hot.png
   :width: 90 %

   Eye of d3 at the amplifier output at ss_hot, the corner of the smallest eye, on the
   same deck with the extracted front end (``make plots``, plot committed in 66923fb).
   It overlays 149 unit intervals after the warm-up, of which the bench compares 128.

6.7 Lane at 2.5 Gb/s
~~~~~~~~~~~~~~~~~~~~

The lane25 bench runs the same deck at 2.5 Gb/s at five corners (``python3 -m sim.lane
--rate 2.5``): 1.25 GHz I and Q, 625 and 312.5 MHz from the TX dividers, and the RTL's
156.25 MHz word clock, which the bench does not simulate. Circuits, routes for 3 dB,
aggressors and trim codes are those of the 2 Gb/s lane, and the drawn leaves are their
extractions (design note on the lane at 2.5 Gb/s). Its figures in the current run are
in the Results document, under the rows that end in _2g5. The link model is not run at
2.5 Gb/s, because its block runs drive the channel at a 500 ps unit interval, and the
lane's log says so.

6.8 Lane at a crossed corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fast transistors with wcs passives at 125 C, vdd 1.26 V and vdrv 0.42 V (ff_wcs_hot) give
a lossier channel than ss_hot, where the swing and reach budget is stated. ``make
lane-crossed`` runs the whole lane there on the extracted front end, outside CI. Its one
run, on the front end before its repairs, is recorded with its figures in the design
note on the crossed corners.

6.9 Divider release
~~~~~~~~~~~~~~~~~~~

The release bench (``sim/release.py``) drives the tree from a copy of the converter's
output stage, with each of the nine leaves carrying its lane's leaf wires, its two
extracted rx_div2 and the other clock pins as gates, at mismatch seed 1 on every
device. rx_div_rstb comes through the kit's sg13g2_buf_4 and 200 um of wire, as the
logic drives it. The release is swept across one leaf period in 50 ps steps, and in
2.5 ps steps between two instants that start on different edges. The row
release_lanes_apart counts the lanes whose dividers start on another leaf or 500 MHz
edge than most lanes, at the worst instant, and must be 0 at tt, ss_hot and ff_cold.

A divider pair starts on a leaf edge if the release reaches its pins before its
decision point, and on the next edge otherwise. With mismatch the nine lanes' decision
points spread over a few tens of ps, and a release inside that spread starts the lanes
apart. The spread and the retimed release's place are given below, from standalone
runs of the bench on the extraction: the spread with rx_div_rstb wired to the dividers
directly (eb288bf), the release through the retime (62df8d9), 40 to 59 instants a
corner. The sign-off run's figures are in the Results document.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lanes split by a release (ps before the leaf edge)
     - Retimed release (ps after the leaf edge)
     - Clear of the spread before it (ps)
     - Clear of the spread after it (ps)
     - Lanes apart
   * - tt
     - 194 to 224
     - 276 to 280
     - 470
     - 497
     - 0
   * - ss_hot
     - 263 to 306
     - 390 to 397
     - 654
     - 297
     - 0
   * - ff_cold
     - 137 to 156
     - 193 to 196
     - 331
     - 648
     - 0

At the 2.5 Gb/s mode's 1.25 GHz forwarded clock the next decision point comes 200 ps
sooner. Standalone runs at tt and ss_hot (``--rate 2.5``, commit 96dd900) gave 0 lanes
apart, and the release at ss_hot stays 96 ps clear of the next spread. These runs are
not sign-off rows (design note on the RX dividers released unretimed).

7 Link model
------------

The link model (``model/link.py``, numpy) predicts the eye at the amplifier output, the
sampling margin of both samplers and the bit error rate of data lane d3 from short block
runs at the same corner (``sim/blocks.py``), with the extracted front end and the other
blocks' schematics. The model bench
(``python3 -m sim.model_bench``, bench model in ``signoff/towstack.toml``) runs the
block runs, the model and a training run of the logic on the SystemVerilog model at one
corner. Each lane run makes the same block runs at its corner and prints the model's
figures under model\_ names beside its own.

7.1 Block runs
~~~~~~~~~~~~~~

The block runs are listed in the next table. Each takes the corner's header and the
leaf cells as signoff gives them, on one ngspice thread.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - What it gives
   * - calibration
     - dout in cal mode at all 32 codes at typical and at the corner, as the logic
       reads it
   * - front end
     - pad sweep with cal low at the found code, the next code and codes 0 and 31
       (threshold, trim step, DC transfer), and the ac transfer (gain, -3 dB frequency)
   * - link
     - three rows of tx_driver, tsv_row4 and four front ends with the upper tier's vdrv
       5 mV below the lower's: d3 stepping on the 531.0 um and the 709.4 um routes, and
       the clock lane on 1010. Far-pad edge responses of the victim and its two
       neighbours, the clock lane's crossing and slope, converter delays
   * - roots
     - one pad waveform into a converter driving the clock tree and into one driving a
       replica: converter, tree and replica delays to both samplers
   * - flop
     - setup and hold of rx_flop (``benches/blocks/rx_flop_setup.sp``)

7.2 Equations
~~~~~~~~~~~~~

The model sums at the far pad, where driver and channel are close to linear. With r
and f the far pad's responses to a rising and a falling source edge and b the victim's
PRBS7 (seed 0x7F, two periods judged after 16 leading bits), the pad voltage is
``v(t) = v_low + sum_k [(b_k - b_(k-1))+ r(t - kT) + (b_(k-1) - b_k)+ f(t - kT)]``.
The clock lane's 1010 couples in through its measured coupling responses. The other
neighbour, d2, is free, and its coupling pulse q adds at each phase between
``S-(phase) = sum_j min(0, q(phase + jT))`` and
``S+(phase) = sum_j max(0, q(phase + jT))``.

The front end is its measured DC transfer G at the trim code followed by one pole at its
-3 dB frequency, ``y = pole(G(v))``, because its gain falls towards the rails. The eye
height is the largest, over the sampling phase, of the lowest one less the highest zero
at the amplifier output, with d2's worst terms through the local gain G'(v). It is the
lane's own definition (``sim/measure.py``).

Each data crossing is where the pad crosses the front end's threshold ``V_th``, and it
reaches the sampler's data pin after the converter delay and the replica delay. Each
clock edge is the 1010's crossing of ``V_th`` plus the converter delay into the tree
root and the tree delay. The margins are ``setup = t_edge - t_left - t_setup`` and
``hold = t_right - t_edge - t_hold``, each crossing moved against the margin by the free
neighbour's worst term over the pad's slope. Three terms are printed apart. The pattern
term is the centre of the data crossings less the 1010's crossing. The duty-cycle term
is ``(V_th - V_mid) / slope`` on each clock edge, where ``V_th - V_mid`` is the residual
offset at the typical code plus the threshold error that the upper tier's lower vdrv
gives, and the slope is the clock edge's where the converter decides. The block runs
measure it with the clock lane's code moved 4 LSB below and above the code found. The path delays are those of the converter, replica and tree.

The BER comes from a statistical eye at the decision instants. For bit k with pad
margin ``x_k = s_k (v_k - V_th)``, ``P_k`` is the mean over d2's patterns c of
``Q((x_k + s_k c) / sigma_k)``, with ``sigma_k^2 = sigma_v^2 + (|dv/dt|_k sigma_t)^2``,
and the BER is the mean of ``P_k`` over the 254 bits.

7.3 Assumed noise and jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The BER estimate assumes Gaussian noise of 1.0 mV rms at the pad (input-referred),
Gaussian jitter of 3.0 ps rms of the sampling clock against the data, and no error
between I and Q. Both are stated in every log of the bench. They are assumptions, not
measurements, and ngspice's devices are silent in transient.

7.4 Figures per corner
~~~~~~~~~~~~~~~~~~~~~~

The model bench prints at each corner the eye height, both samplers' margins and
places, the pattern and duty-cycle terms, the residual offset and threshold error, the
leaf clock's high time, the converter into a tree root less into a replica root, the
BER estimate on both routes as a log10 and the training time with d3 dead. The rows
training, model_eye_height and model_sampling_margin and the stretch row on the BER at
the 5 dB routes judge them at every corner, and their figures in the current run are in
the Results document. The training time is the same at every corner, because the
bring-up's steps are counted in word-clock cycles. The bathtub at ss_hot (``make
model-plots``, block runs on the front end's extracted layout before its repairs,
routes for 3.05 and 5.05 dB, plot committed in f93225f) keeps the BER estimate below
1e-12 from 170 ps before to 240 ps after the sampling clock's place on the 3 dB routes.

.. figure:: plots/bathtub_ss_hot.png
   :width: 90 %

   Bathtub of d3 at ss_hot from the link model (``make model-plots``, plot committed in
   f93225f) on block runs with the front end's extracted layout, on
   the routes sized for 3 and 5 dB, with 1.0 mV rms of noise and 3.0 ps rms of jitter
   assumed.

7.5 Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each lane run compares the model on its own block runs with its transistor figures.
The margin is compared sampler by sampler, and the worse error is printed. The rows
model_eye_agreement and model_margin_agreement judge the errors at every corner against
the specification's 20 %, and their figures in the current run are in the Results
document.

7.6 Swing and reach budget
~~~~~~~~~~~~~~~~~~~~~~~~~~

The budget is recomputed by ``model/budget.py`` from the model bench's block figures at
the five corners (``make budget``). No run of it on the present design is recorded, so
the next table gives the allocations only.

.. list-table::
   :header-rows: 1

   * - Item
     - Allocation
   * - pad swing at the driver (mV)
     - at least 360
   * - channel main cursor (of swing)
     - at least 0.65
   * - residual ISI and crosstalk, peak (of swing)
     - at most 0.22
   * - inner eye at the far pad (mV)
     - at least 150
   * - offset after trim plus threshold error (mV)
     - at most 15
   * - amplifier gain
     - at least 2
   * - amplifier bandwidth (GHz)
     - at least 1.5
   * - amplifier ISI, share of its output eye
     - at most 0.25
   * - eye height at the amplifier output (mV)
     - at least 200

The offset item is the systematic residual at the typical code plus the threshold
error. Mismatch is the front-end bench's (section 5.5).

8 Logic and register block
--------------------------

The logic is synthesisable SystemVerilog at the word clock, one module a file in
``rtl/``. towstack_tx (lower tier) holds the APB registers, the bring-up sequencer, nine
PRBS7 generators with distinct seeds, the training words, the repair steering, nine
16:8 serialisers at 250 MHz and the sideband master. towstack_rx (upper tier) holds the
sideband slave, the offset calibration on sb_clk, the RX divider release, nine 8:16
deserialisers with the majority word alignment, nine PRBS7 checkers, the repair
unsteering and the forwarded clock's presence counter. The bit order onto the trees and
out of the demuxes comes from ``towstack_bitorder_pkg``, which ``python3 -m sim.bitorder
--sv`` writes from the project's one bit-order table. Both tops read into Yosys with no
error, no latch and no multiply driven net (``make rtl-check``). No figure of this
section comes from a gate-level netlist or a layout.

8.1 Clocks and resets
~~~~~~~~~~~~~~~~~~~~~

The lower tier divides the returned 250 MHz clock by two for word_clk, and word_clk by
two for sb_clk (62.5 MHz). The upper tier divides rx_ck250 by two for rx_word_clk. rst_n
is asserted asynchronously and released through a two-flop synchroniser in each lower
clock domain. sb_rst_n is asserted with rst_n and by a start of bring-up, and released
where sb_clk falls, half a period from the upper tier's capture edge. It resets every
upper-tier register, holds rx_div_rstb low and clears the status. The registers on the
forwarded clock are reset asynchronously by sb_rst_n or a low rx_div_rstb, and released
on rx_ck250, because that clock is stopped while either is held.

8.2 Register map
~~~~~~~~~~~~~~~~

The registers are listed in the next table. Addresses from 0x03 up are in the upper
tier and are reached over the sideband. An APB access to them holds pready low until the
frame ends, and waits while bring-up runs. A write to a read-only or unmapped address,
or to TRIM_n without the override, ends with pslverr and changes nothing. RX_CTRL and
RX_REPAIR are the sequencer's commands to the upper tier.

.. list-table::
   :header-rows: 1
   :widths: 10 12 44 10 14

   * - Address
     - Name
     - Bits
     - Reset
     - Access
   * - 0x00
     - CTRL
     - 0 start bring-up (reads 0), 1 PRBS7 on the data lanes, 2 force repair,
       3 trim override, 7:4 lane of the forced repair (0 to 8, other values force
       nothing)
     - 0x0000
     - read/write
   * - 0x01
     - STATUS
     - 3:0 step, 4 ready, 5 error, 8:6 error code, 12:9 lowest dead lane (15 for
       none, 9 for the clock lane), 15:13 dead lanes counted among the nine
     - 0x1E00
     - read
   * - 0x02
     - REPAIR
     - 0 repair on, 4:1 lane moved onto the spare
     - 0x0000
     - read
   * - 0x03
     - CAL_FAIL
     - 9:0 failed calibration of front end n (9 is the clock lane)
     - 0x0000
     - read
   * - 0x04
     - LANE_ERR
     - 8:0 lane n failed its last alignment, lane-number check or PRBS check
     - 0x01FF
     - read
   * - 0x05
     - RX_STATE
     - 0 calibration done, 1 clock present, 2 dividers released, 3 alignment done,
       4 alignment found, 5 lanes checked, 6 repair on, 7 clock lane's calibration
       failed, 11:8 common rotation
     - 0x0000
     - read
   * - 0x06
     - RX_ID
     - 15:0 identification code 0x7A51
     - 0x7A51
     - read
   * - 0x07
     - RX_CTRL
     - 0 calibrate, 1 align, 2 check lane numbers, 3 PRBS check (each a write-one
       command, reads 0)
     - 0x0000
     - write
   * - 0x08
     - RX_REPAIR
     - 0 repair on, 4:1 lane taken from the spare
     - 0x0000
     - read/write
   * - 0x10-0x19
     - TRIM_n
     - 4:0 trim code of front end n
     - 16
     - read, write under override
   * - 0x20-0x28
     - ERRCNT_n
     - 12:0 saturating PRBS7 bit errors of lane n in the last check (a check's
       4,096 bits never reach the limit), 0 while a PRBS check is pending
     - 0x0000
     - read

The error codes in STATUS are given below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Code
     - Meaning
   * - 0
     - none
   * - 1
     - sideband: no reply within 16 sb_clk cycles, or a wrong RX_ID
   * - 2
     - a step ran past its time-out
   * - 3
     - no forwarded clock (clock lane named in STATUS)
   * - 4
     - the clock lane's calibration failed
   * - 5
     - fewer than five lanes agree on one rotation
   * - 6
     - two or more dead lanes counting the spare
   * - 7
     - a lane still fails after the repair

8.3 Sideband
~~~~~~~~~~~~

The sideband carries one frame at a time, most significant bit first. The lower tier
launches sb_down on the falling edge of sb_clk and the upper tier takes it on the rising
edge. The upper tier launches sb_up on the falling edge and the lower tier takes it on
the next rising edge. Both lines idle low. The frames are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Frame
     - Down (sb_down)
     - Up (sb_up)
   * - Read
     - 1 start bit, 0, address[7:0]
     - 1 start bit, data[15:0]
   * - Write
     - 1 start bit, 1, address[7:0], data[15:0]
     - 1 start bit

A read takes 58 word-clock cycles (0.464 us) and a write 56 (0.448 us), turnaround
included. The master gives up after 16 sb_clk cycles without a start bit. A start of
bring-up also ends any frame in flight, and the master returns to idle with sb_down
low, so the upper tier leaves its reset on a quiet line.

8.4 Calibration
~~~~~~~~~~~~~~~

All ten front ends are calibrated at once on sb_clk, started by RX_CTRL bit 0. Each
comparison holds a trial code for 8 sb_clk cycles (128 ns), and dout is read through a
two-flop synchroniser at least 80 ns after the code changed. The search sets the most
significant bit first and keeps a bit while dout stays high, so it ends on the last code
at which the reference lies above the threshold. A sixth comparison is made at the end
code. The calibration of a front end fails if the search ended at 0 and dout is still
low there, or if it ended at 31. With cal low the front end adds half a step, so the
residual lies within half a step of zero. The ten front ends then leave calibration,
and rx_div_rstb is released 8 sb_clk cycles later. The whole search takes 56 sb_clk
cycles (0.9 us).

8.5 Word alignment and checks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In step 4 each lane sends a fixed training word, serial bits 0 to 6 being the header
0111110 and bits 7 to 14 the lane number and its complement. The header is the word's
only run of five ones, so exactly one of the 16 rotations of a training stream shows
it. Each lane compares the header alone at the 16 rotations of its last three groups,
registers the one-hot match at the word edge, and counts a rotation once it has seen
it in 8 words running (after 4 words dropped and within 16). The common rotation is
one that at least five of the nine lanes agree on. Such a rotation is held by one of
lanes 0 to 4, so their rotations are tried in turn, one a word, over 5 words. The
word shifter then turns every lane to the common rotation. It spans 8 rotations, and a
rotation of 8 or more is taken one 250 MHz period after the word edge. After 4 words
dropped, the unsteered word of each lane must equal its own training word in each of
8 words. A lane that shows no steady rotation, another rotation or another lane's
number fails this check and sets its LANE_ERR bit, which is kept through the following
PRBS check. The lane numbers of step 7 are checked in the same way at the rotation
already found. An alignment takes 38 words and a check of the lane numbers 13.

The PRBS7 checkers are self-seeding. After 4 words dropped they count bit errors over
256 words in 13 bits. A check compares 4,096 bits, so a count never reaches its limit
and serves as a saturating one. ERRCNT_n reads the count straight from the forwarded
clock's domain, zero-extended, and reads 0 from a PRBS check command until its
acknowledge has crossed, so it never shows a count in motion. An all-zero word never
occurs in PRBS7, so a checker that sees one fails its lane. LANE_ERR resets to all
ones and clears only after a full clean check.

8.6 Bring-up
~~~~~~~~~~~~

Writing 1 to CTRL bit 0 starts bring-up from any state. Before step 1 the sequencer
asserts sb_rst_n for 16 cycles and clears REPAIR, and the reset clears RX_REPAIR, so the
repair map is cleared at both ends. The steps are given in the next table. Each
time-out is the step's own cycle count, the crossings and flushes of its pipeline
included, plus a quarter. A step that runs past its time-out ends bring-up with error
code 2. The cycles are those of the logic bench with one lane repaired (case
dead_lane_3).

.. list-table::
   :header-rows: 1
   :widths: 6 44 12 12 13 13

   * - Step
     - Action
     - Cycles
     - Time-out
     - Cycles (us)
     - Time-out (us)
   * - 1
     - sb_rst_n released on sb_clk, upper tier settles
     - 10
     - 12
     - 0.080
     - 0.096
   * - 2
     - RX_ID read, calibration started
     - 115
     - 142
     - 0.920
     - 1.136
   * - 3
     - ten front ends calibrated, RX_STATE read
     - 190
     - 237
     - 1.520
     - 1.896
   * - 4
     - training words sent, alignment started, RX_STATE read (clock present,
       dividers released, alignment found)
     - 170
     - 211
     - 1.360
     - 1.688
   * - 5
     - PRBS7 sent, check of nine lanes over 256 words, RX_STATE read
     - 392
     - 490
     - 3.136
     - 3.920
   * - 6
     - RX_STATE, CAL_FAIL and LANE_ERR read, repair rule
     - 175
     - 217
     - 1.400
     - 1.736
   * - 7
     - REPAIR and RX_REPAIR written, training words, lane numbers checked again
     - 201
     - 250
     - 1.608
     - 2.000
   * - 8
     - PRBS7 check again, RX_STATE and LANE_ERR read
     - 450
     - 562
     - 3.600
     - 4.496

A bring-up with no repair ends after step 6 and takes 1,068 cycles (8.5 us) from the
start write. With one lane repaired it takes 1,719 cycles (13.8 us), within the
specification's 20 us. Steps 4, 5 and 8 exceed the planned 0.8, 2.1 and 2.9 us,
because each also carries a sideband write and one or two reads. A poll of RX_STATE
that finds no forwarded clock, or the dividers not released, ends bring-up at once
with code 3.

8.7 Repair
~~~~~~~~~~

A lane is dead when its calibration failed, when it failed the alignment or the lane
number, or when its PRBS check counted an error. The spare is judged like the other
lanes, and CTRL bit 2 adds the lane in CTRL bits 7:4 as dead. The rule of step 6 is as
follows.

- No dead lane, or the spare alone: the link is ready with no repair.
- One dead data lane and a working spare: the lane is repaired onto the spare.
- Two or more dead lanes counting the spare: error code 6.
- A failed clock-lane calibration: error code 4. No forwarded clock: error code 3.

A repair switches the steering of the lower tier and then writes RX_REPAIR. The lane
numbers are checked again on training words after 4 words have been dropped, and the
error counts are cleared only when the following PRBS check has dropped its first 4
words. In the error states STATUS names the lowest dead lane and the count, and
LANE_ERR and CAL_FAIL name every one. irq is high from the end of bring-up, ready or in
error, until the next start.

8.8 Logic bench
~~~~~~~~~~~~~~~

``python3 -m sim.logic`` compiles towstack_tx, the SystemVerilog model of both tiers'
analog path (towstack_phy_model) and towstack_rx at full width into one Icarus 13 bench,
and runs every case, two at a time at most. The model runs on the nominal parameters
declared in its source. Each case starts with every register unknown, holds the
lower-tier reset for 200 ns, and counts the output bits of both tiers that are unknown
during and after reset. It prints how many of the model's checks were armed and how
many fired. A case disarms only the checks on the lanes that it breaks on purpose, and
it fails on any firing, or when a bring-up that ran the forwarded clock leaves the
sampler-window or the clock-stop check without evaluations of its own. Every case also
fails when a step's time-out is under 1.2 times the cycles that the step took, or when
a bring-up that ends ready takes more than 20 us. Words are compared end to end from
tx_data to rx_data on all eight lanes after the first word is found. The cases and
their results are given in the next table (RTL on the model, no netlist).

.. list-table::
   :header-rows: 1
   :widths: 24 42 34

   * - Case
     - What is broken or set
     - Result
   * - reset
     - nothing, unknown outputs counted
     - 0 unknown output bits
   * - clean
     - nothing
     - ready, 127 words compared, 0 wrong
   * - dead_lane_0 to dead_lane_7
     - channel of data lane n open
     - lane n repaired, 127 words compared, 0 wrong
   * - dead_spare
     - spare's channel open
     - ready with no repair, spare named
   * - spare_and_data, two_dead
     - spare and d5 open, d1 and d6 open
     - error code 6, both named
   * - clock_dead
     - clock channel open from the start
     - error code 3 in step 4, LANE_ERR all ones
   * - clock_lost
     - clock channel opened 2 us after the divider release
     - error code 3 in step 5, checks armed until the channel opens
   * - stuck_0, stuck_1
     - d2 stuck at 0, d6 stuck at 1
     - the PRBS7 check fails the lane, lane repaired, 0 wrong
   * - offset_plus_39, offset_minus_39
     - +39 mV on d3, -39 mV on d6
     - codes 3 and 27, no CAL_FAIL
   * - offset_plus_47, offset_minus_47
     - +47 mV on d1, -47 mV on d5
     - codes 0 and 30, no CAL_FAIL, ready
   * - offset_plus_50, offset_minus_50
     - +50 mV on d2, -50 mV on d7
     - CAL_FAIL set, lane repaired
   * - offset_clock_50
     - +50 mV on the clock lane
     - CAL_FAIL bit 9, error code 4
   * - rotated_lane
     - d4 sent two UI late
     - LANE_ERR bit 4 kept through step 5 with no PRBS7 error, d4 repaired
   * - late_lane, late_rotated
     - a lane that fails only in step 8, or only in the lane-number check of step 7
     - error code 7 in step 8, the late lane alone in LANE_ERR
   * - spare_rotated, spare_cal_fail
     - spare fails only its alignment, or only its calibration
     - ready, spare named, 127 words compared, 0 wrong
   * - restart_clock_lost
     - repaired bring-up, then the clock channel opened and bring-up restarted
     - maps cleared at both ends before step 1, error code 3
   * - restart_mid_frame
     - bring-up restarted while the calibration's start is sent
     - ready, 127 words compared, 0 wrong
   * - reset_mid_read
     - lower-tier reset while the upper tier sends a read reply
     - RX_ID read after reset, clean bring-up
   * - registers
     - APB access rules: refused writes, unmapped read, TRIM_3 under the override
     - as expected
   * - forced_repair
     - CTRL forces d5 onto the spare with no lane dead
     - d5 repaired, 127 words compared, 0 wrong
   * - forced_clock_lane
     - CTRL forces lane 9
     - ready, no repair, 127 words compared, 0 wrong
   * - tx_div_state_1 to tx_div_state_3
     - TX divider start states 1 to 3
     - ready, common rotation 13
   * - release_phase_0 to release_phase_7
     - RX divider release 0 to 7 ns late (four 1 GHz edges, both 125 MHz phases),
       lane k repaired
     - rotations 13 11 9 7 5 3 1 15, 127 words compared each, 0 wrong

The bench prints ``failures``, ``cases_run`` and ``reset_unknown_outputs``, which the
rows logic_failures, logic_cases and reset_unknowns judge, and their figures in the
current run are in the Results document. The planted fault that swaps d6 and d7 in the
unsteering map (``tests/faults/logic_lane_swap.patch``) must fail the first (section
12). One bring-up with d3 dead, traced by ``make training-plot`` (plot committed in
9c894d2), takes 13.91 us from the reset release to ready on the model. It is plotted
below.

.. figure:: plots/training_trace.png
   :width: 90 %

   Step, trim codes and LANE_ERR during one bring-up with d3's channel open
   (``make training-plot``, the RTL of both tiers on the SystemVerilog model in Icarus,
   front-end offsets of -32 to +32 mV and the model's other parameters nominal, at no
   analog corner).

9 SystemVerilog models
----------------------

The real-number models in ``model/sv/`` join both tiers' analog path at full width, so
that the RTL of both tiers closes around them in Icarus 13 (``iverilog -g2012``) for
training and long runs. They hold the bench's 1 GHz clocks in quadrature, the TX divider
chain, nine 8:1 trees and drivers, the clock lane's final mux and driver, ten channels
with neighbour crosstalk, ten front ends, the clock tree and the nine replicas, the
samplers with their retiming latches, the 1:8 demuxes and the RX dividers with their
release, one block a file, wrapped by ``towstack_phy_model.sv``. They are event-driven,
with one event a bit or an edge, and take the bit order from ``towstack_bitorder_pkg``.
Icarus 12 cannot compile them, because it takes no package function inside a constant
function.

9.1 Ports
~~~~~~~~~

The wrapper's ports are listed in the next table. Lane n of an 8-bit bus is bits
[8n+7:8n], of the trim bus [5n+4:5n]. Lanes 0 to 7 are d0 to d7, lane 8 is the spare
and lane 9 the clock lane.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 60

   * - Port
     - Direction
     - Width
     - Meaning
   * - ck250
     - out
     - 1
     - 250 MHz from the TX divider chain, to towstack_tx
   * - tree_d
     - in
     - 72
     - tree inputs from towstack_tx, taken on the falling edge of ck250
   * - fe_cal
     - in
     - 10
     - 1 puts front end n in calibration
   * - fe_trim
     - in
     - 50
     - trim code of front end n
   * - fe_dout
     - out
     - 10
     - converter outputs, static while that front end is in cal
   * - rx_div_rstb
     - in
     - 1
     - 0 holds the RX dividers at once; a release is retimed by two flops on the
       tree's root node
   * - rx_ck250
     - out
     - 1
     - 250 MHz from the RX dividers, static low while held
   * - demux_q
     - out
     - 72
     - demux words, changing after the falling edge of rx_ck250
   * - lane_open
     - in
     - 10
     - bench fault: channel n open
   * - lane_stuck, stuck_value
     - in
     - 9, 9
     - bench fault: TX lane n stuck at stuck_value[n]

9.2 Parameters
~~~~~~~~~~~~~~

The models carry the nominal parameters below, declared as nominal in
``towstack_phy_model.sv``, and the logic bench runs on them. Each is read at time zero
from the plusarg of its own name and printed with ``+phy_model_knobs``. The last column
names the block figure from which the model bench and the lane set it
(``sim.blocks.plusargs``). The other parameters stay nominal in every run.

.. list-table::
   :header-rows: 1
   :widths: 22 12 38 28

   * - Parameter
     - Nominal
     - Meaning
     - Set from
   * - tx_div_state
     - 0
     - TX divider start state, 2 x ck4 + ck2 at time zero
     - the bench
   * - quadrature_error_ps
     - 0 ps
     - Q later than a quarter period of I
     - nominal
   * - tx_div_delay_ps, tx_mux_delay_ps
     - 245, 100 ps
     - tx_div2 and final mux clock to output
     - nominal
   * - swing_mv
     - 400 mV
     - pad swing at the driver
     - link block run
   * - vdrv_mv, vref_mv
     - 400, 200 mV
     - lower-tier driver rail, front-end reference
     - nominal
   * - path_delay_ps
     - 900 ps
     - driver input to front-end dout, data and clock lanes alike
     - link block run
   * - channel_delay_ps
     - 600 ps
     - driver input to the far pad's level, part of path_delay_ps
     - nominal
   * - pre_cursor, main_cursor, post_cursor
     - 0.01, 0.92, 0.07
     - far-pad share of the next bit, the bit and the bit before
     - nominal
   * - crosstalk
     - 0.01
     - far-pad step per neighbour edge, as a share of that edge
     - nominal
   * - open_pad_mv
     - 0 mV
     - far pad of an open channel
     - the bench
   * - fe_offset_mv_N
     - 0 mV
     - input-referred offset of front end N at the zero code
     - front-end block run
   * - trim_step_mv, trim_zero_code
     - 3.125 mV, 15.5
     - input-referred trim step, code at which the trim adds nothing
     - front-end block run
   * - fe_settle_ns
     - 50 ns
     - dout settling after a trim or cal change
     - nominal
   * - tree_delay_ps, replica_delay_ps
     - 350, 350 ps
     - clock-lane dout to leaf clock, data dout to sampler input
     - link block run
   * - duty_error_ps, pattern_ps
     - 0, 0 ps
     - leaf high time less 500 ps, clock crossing ahead of the data eye centre
     - link model
   * - release_delay_ps
     - 0 ps
     - rx_div_rstb ahead of the tree-root retime
     - the bench
   * - retime_delay_ps
     - 280 ps
     - the retimed release at the dividers after the leaf rising edge
     - release bench at tt (193 to 397 ps over its three corners)
   * - flop_setup_ps, flop_hold_ps
     - 30, 20 ps
     - sampler window, from setup before the edge to hold after it; either may be
       negative
     - flop block run, unchanged
   * - flop_delay_ps, latch_delay_ps
     - 60, 40 ps
     - sampler and retiming latch to output
     - nominal
   * - rx_div_delay_ps, demux_delay_ps
     - 80, 100 ps
     - rx_div2 and rx_demux2 clock to output
     - nominal
   * - clock_stop_ns
     - 4 ns
     - window of the clock-stop check
     - nominal
   * - lane_skew_ui_N
     - 0 UI
     - bench fault: lane N sent that many unit intervals late
     - the bench

9.3 Checks
~~~~~~~~~~

The package ``towstack_checks`` holds three procedural checks, since Icarus takes no
concurrent assertions. Each is armed only where it applies, because the forwarded clock
stops in calibration by design and the first edges after cal is released meet
converters leaving their static level. A bench reads the counts with
``checks_armed(kind)`` and ``checks_fired(kind)``, prints them with
``checks_report()``, and disarms a check on given lanes with ``checks_disarm(kind,
lanes)``. The checks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Check
     - Fires on
     - Armed
   * - SAMPLER_WINDOW
     - a data change at a sampler inside the window from flop_setup_ps before to
       flop_hold_ps after a leaf edge, judged once the window's later end has passed
     - for a lane while the retimed reset at its leaf is released and its front end
       has followed the pad with cal low for at least 1 ns
   * - TRIM_RANGE
     - a trim code outside 0 to 31 (an X or Z bit on the 5-bit bus), when a front end
       takes a code after settling
     - always
   * - CLOCK_STOP
     - no edge of the clock lane's dout for a whole clock_stop_ns window, once per
       stop
     - after the release at the tree root and while the clock lane's front end has
       followed its pad with cal low for at least one window

9.4 Simplifications
~~~~~~~~~~~~~~~~~~~

The models differ from the transistors in the following ways.

- The far pad holds one level a unit interval. ISI and crosstalk set the level, and so
  whether the front end decides right, but never the time of a dout edge, which is the
  bit's edge plus path_delay_ps. The clock edges move only through pattern_ps and
  duty_error_ps, and a clock-lane offset moves no edge by itself.
- A neighbour's edge steps the victim's far pad for the rest of that unit interval, not
  for the length of the coupled pulse.
- The nine leaves of the balanced tree are one leaf clock, and one divider pair stands
  for the nine lanes' dividers, so every lane is released on the same edge by
  construction. The release bench checks that on the transistors (section 6.9). The
  two retime flops take the root's edge with no setup window, so a release never
  goes metastable in the model.
- The converter switches with no aperture. A sampler takes the value at its edge, and
  a window violation is reported, not turned into an unknown. The flop's hold is
  negative at every corner, and the sampler takes the measured window unchanged.
- During settling after a trim or cal change dout keeps its last value.
- The pad swing is centred on half of vdrv_mv. The 5 mV drop of the upper tier's rail is
  part of the front end's offset when the block run sets it.
- The models run at 2 Gb/s only. Supply, temperature and mismatch enter only through
  the parameters.

``tests/test_sv_models.py`` compiles the models' own bench (``tb/phy_model_tb.sv``) with
Icarus and checks the edge times inside the model, PRBS7 on nine lanes after each
release phase from each TX divider start state, a release swept across one 1 GHz period
in 125 ps steps (one common rotation each, moving by one divider start at most, and the
retimed release at least 20 ps from every leaf rising edge), the search against the threshold
equation, each check firing where it must and staying quiet elsewhere (a window that
closes before the edge included), a skewed and a stuck lane, and permuted bit-order
tables. Its soak case (calibration, release and PRBS7 on nine lanes up to 10 us of link
time) took 2.9 to 4.5 CPU s in ten runs on a shared machine, against about 5 CPU s
budgeted.

10 Energy
---------

The lane bench splits the energy per bit of d3 by supply group, and shared groups count
one eighth. The energy is held to 6 pJ/bit at tt and budgeted at about 2.0. The groups,
their shares and budgets are listed below. The figures of the current run are in the
Results document (row energy at every corner), and the lane's log splits it by group.

.. list-table::
   :header-rows: 1

   * - Group
     - Counted share
     - Budget (pJ/bit)
   * - driver rail
     - 1
     - 0.15 with the predriver
   * - predriver
     - 1
     -
   * - 8:1 serializer
     - 1
     - 0.5
   * - shared TX clock buffers and dividers
     - 1/8
     - 0.2 (share)
   * - front end
     - 1
     - 0.4 with its reference
   * - front-end reference
     - 1
     -
   * - replica, samplers, demux and RX dividers
     - 1
     - 0.5
   * - clock lane mux and predriver
     - 1/8
     - 0.25 (share, with the tree)
   * - clock lane driver rail
     - 1/8
     -
   * - clock lane front end and reference
     - 1/8
     -
   * - clock tree with its release flops and the other lanes' leaf loads
     - 1/8
     -

The 16:8 serialiser and the 8:16 deserialiser are logic of the two tiers. Their share
comes from the flow's power report at the typical Liberty corner on the routed layout
with its extracted parasitics (the flow bench's run on commit eff4708 of section 11.1,
design note on the logic through the stock flow, section 4). PRBS data are assumed: a
register that takes a new bit toggles 0.5 times a 250 MHz period, one that loads once a
word 0.25 times. The nine lanes' slices and the shares of the shared clock trees are
charged to the payload of the eight data lanes, 16 Gb/s. The figures are given in the
next table.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (mW)
     - Energy (pJ/bit)
     - Source
   * - transistor lane
     -
     - 1.01
     - lane bench at tt, sign-off run on 7e8e976 (section 6.2)
   * - 16:8 serialiser, lower tier
     - 5.31
     - 0.33
     - flow bench, typical Liberty, routed
   * - 8:16 deserialiser with word alignment, upper tier
     - 21.34
     - 1.33
     - flow bench, typical Liberty, routed
   * - sum
     -
     - 2.68
     - against 6 pJ/bit

The deserialiser's figure holds the word-alignment muxes and the word_edge enable that
most of the upper tier's word registers share, so it bounds the datapath words from
above.

11 Timing
---------

The TX tree's first stage takes the stand-in RTL word on the falling edge of the
returned 250 MHz clock, 2 ns after it changes. At every corner the lane bench measures
how long the final mux's inputs settle before the I edge that takes them and how soon
after it they change, with I, Q, 500 MHz and 250 MHz loaded by every lane's clock pins
and 400 um of row wire. It also measures the setup and hold slack at the retiming latch
and every demux input. The rows tx_final_setup, tx_final_hold, demux_setup_slack and
demux_hold_slack judge them, and their figures in the current run are in the Results
document.

The 150 ps of tx_final_setup rests on a sweep of tx_mux2 alone at ff_cold and ss_hot,
which was not kept as a bench. The window bench of the drawn tx_mux2
(``signoff/tx_mux2.toml``) replaces it when that leaf is drawn.

At the receiver the lane prints the delay from the converter to a tree leaf less the
delay through the replica at every corner as the project row tree_replica_ps. The skew
bench of ``signoff/rx_clkbuf.toml`` measures the same with the drawn stage and its drawn
loads. The difference of the I and Q buffers' delays is measured by the TX block bench
(``benches/blocks/tx_lane.sp``) and is judged by no row until tx_clkbuf is drawn.

On the sideband, sb_down and sb_up are each launched on the falling edge of sb_clk and
taken on a rising edge, 8 ns later. The demux word is launched on the falling edge of
the demux's 250 MHz and taken by the RTL on the rising edge, 2 ns later. The RTL's
tree_d change on the rising edge of the returned 250 MHz and the tree takes them on
the falling edge.

11.1 Logic through the stock flow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 flow/run.py`` (the flow bench, ``make flow``) takes both tiers through the
kit's stock OpenROAD flow, platform ihp-sg13g2, from the design folders
``flow/towstack_tx`` and ``flow/towstack_rx``. The flow repairs the slow (1.08 V,
125 C) and the fast (1.32 V, -40 C) Liberty corners together. The script then reads each
routed layout with its extracted parasitics at one corner at a time and prints the
worst slack over both tiers and both corners. Every cell and net delay carries a 5 %
derate, early and late. The hand-offs above are port budgets in the SDC, given in the
next table with the clocks that own them.

.. list-table::
   :header-rows: 1

   * - Ports
     - Launch
     - Capture
     - Budget outside the tier (ns)
   * - tree_d (72)
     - ck250 rising
     - ck250 falling, 2 ns later
     - 0.5 setup, 0.2 hold
   * - demux_q (72)
     - rx_ck250 falling
     - rx_ck250 rising, 2 ns later
     - 1.0
   * - sb_clk, sb_down, sb_rst_n out of the lower tier
     - word_clk, where sb_clk falls
     - where sb_clk rises, 8 ns later
     - 4.0
   * - sb_down, sb_rst_n into the upper tier
     - sb_clk falling
     - sb_clk rising, 8 ns later
     - 4.0
   * - sb_up
     - sb_clk falling
     - where sb_clk rises, 8 ns later
     - 4.0 on each tier

The figures below come from one run of the flow bench on the RTL and flow settings of
commit eff4708 (``signoff sim signoff/towstack.toml flow --out build/signoff-flow -j 1``,
one thread a tier), on the routed layouts with their extracted parasitics and the 5 %
derate. The four rows of the flow are met: worst setup slack 0.303 ns (upper tier,
slow corner), worst hold slack 0.078 ns (lower tier, fast corner), no detailed-route
violation and a derate of 5 %. The slack of each tier and corner is given in the next table.

.. list-table::
   :header-rows: 1

   * - Tier
     - Corner
     - Setup slack (ns)
     - Hold slack (ns)
     - Die (um2)
     - Cells, fill excluded
   * - lower (towstack_tx)
     - slow
     - 0.378
     - 0.232
     - 164,228
     - 3,636
   * - lower (towstack_tx)
     - fast
     - 1.020
     - 0.078
     -
     -
   * - upper (towstack_rx)
     - slow
     - 0.303
     - 0.227
     - 431,025
     - 9,973
   * - upper (towstack_rx)
     - fast
     - 1.234
     - 0.091
     -
     -

No net drives more than Liberty's fanout limit of eight loads. The bench took 2,111
CPU seconds and 24 minutes of wall time, 18 CPU minutes of it in the upper tier's
detailed routing, against the 20 CPU minutes it is allotted (section 13 and the design
note on the logic through the stock flow, sections 3 and 5). The lower tier's routed
layout, from an earlier run, is plotted below.

.. figure:: plots/logic_tx_layout.png
   :width: 70 %

   The lower tier (towstack_tx) routed by the stock flow, the flow's own picture of the
   run above (``make flow-plot`` after ``make flow``).

12 Planted faults
-----------------

Each planted fault is a patch in ``tests/faults/`` that a [[fault]] entry of
``signoff/towstack.toml`` or ``signoff/frontend.toml`` applies to a copy. They are listed
below with the row that each must fail and the figure that the fault checks of the
sign-off run of ``.ci/run`` on commit 140b838 found on the patched copy.

.. list-table::
   :header-rows: 1
   :widths: 22 38 16 24

   * - Fault
     - Slip
     - Row
     - Figure on the patched copy
   * - logic_lane_swap
     - d6 and d7 swapped in the unsteering map
     - logic_failures
     - 41 of 46 cases fail
   * - circuit_channel_pad
     - landing pad's metal typed 79.0 fF for 97.0 fF
     - channel_loss
     - 2.80 dB at tt (channel deck)
   * - layout_pair_gate
     - in the layout script's placement table, the fourth half of the input pair, a
       ref device, given its gate on pad_gate
     - lvs
     - 22 PMOS in the layout against 21 in the schematic, nets tail and pad_gate
       unmatched

The circuit fault sits in a netlist that is never drawn (the channel) and is aimed at a
short row. The layout fault is rebuilt with ``make layout`` and caught by LVS, so it
reruns no bench. The figures above come from the run on commit 140b838.

A second circuit fault, which must move a row of the model, is not planted and stands
on the pending list. Every leaf is drawn, so it must go into a netlist that is never
drawn, and ten slips in the channel, the clock tree and the replica were tried (design
note on the model row's circuit fault). None brings a model row below its limit at all
five corners with the model bench running to its end: a shift of data against clock
large enough to close the 184 ps margin at ff_cold also stops the training run on the
SystemVerilog model or a block run at ss_hot, and a stopped bench is no catch.

13 Open items
-------------

The following items stand open in the pending list that CI prints.

- The front end's duty distortion is 50.5 ps at ff_hot and 22.4 ps at ss_cold on its
  extraction against the project's 15 ps, and its worst residual after trim 5.38 mV at
  ff_cold against the project's 5 mV. The converter is balanced, and the distortion
  left comes from the single-ended amplifier (design note on the front-end repairs).

- At 2.5 Gb/s the lane errs at ss_hot and both samplers' margins there are negative.
  The model's agreement at 2.5 Gb/s, the training at the 156.25 MHz word clock and the
  flow at the mode's clocks are not built yet.

- The circuit fault on a model row is not planted (section 12).

14 Cost
-------

The cost of the whole run and of each part is given in the README's cost section, from
the clean-clone run of ``.ci/run`` on commit 140b838 with no other work on the 8-core
machine. The run took 22 minutes 42 seconds of wall time. Its parts add up to about 128
CPU minutes against the 180 allowed, and each part is within its cap: the lane at 2 Gb/s
takes 30.8 CPU minutes against 45 (1.43 to 1.72 CPU s a bit), and at 2.5 Gb/s 23.3
against 40. The release bench takes 19.5 CPU minutes at its three corners. Each lane run
at 2 Gb/s spends 65 to 68 CPU s on the front end at typical, the calibration, the block
runs and the TX dividers' first edge, against the 90 allotted. Outside CI, ``make
crossed`` takes about three hours on one thread (design note on the crossed corners)
and ``make lane-schematic`` about 30 CPU minutes.

15 Design review
----------------

The design was reviewed at eight points: the plan before circuits were drawn, the plan
once more after that, the first transistor lane at five corners, the plan for the
logic, the model, the layout and the flow, the logic against its bench, the drawn front
end with its extraction, the signed-off specification (its front end, its logic and its
documents), and the plan beyond the specification. One finding, the divider release
(E1), came later from a bench of nine lanes' dividers. Each finding was shown with a
failing case, and no limit was eased to meet one. The findings, their fixes and the test
or run that covers each are tabled in the design review (its table of findings). They
are summarised by severity in the next table.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 48

   * - Severity
     - Count
     - Findings
     - Covered by
   * - high
     - 16
     - R1 to R4, R10, C1, C3, C4, L6, FL1, FL2, F1, S1 to S3, E1
     - logic bench and its planted lane swap (R1, R3, R4, C3, C4), lane bench at five
       corners on the extraction (R2, C1, FL1), the front end's delay bench with its
       duty row (FL1, F1), the finger merge's tests and the model bench on the
       extraction (FL2), the lane's and the run's recorded cost (R10, L6, S1), the
       release bench (E1), not covered yet (S2, S3)
   * - medium-high
     - 5
     - R5, L1, P1, F2, S4
     - logic bench's reset test and case reset_mid_read (R5), headroom rows of
       ``signoff/frontend.toml`` (L1), fault checks of the sign-off run (P1), the
       frontend bench's 5 mV goal (F2), the skew benches of ``signoff/rx_clkbuf.toml``
       and ``signoff/tx_clkbuf.toml`` and the lane's rows tree_replica_lane and iq_lane
       (S4)
   * - medium
     - 29
     - R6 to R9, R13 to R15, C2, L2, L4, L5, FL3, FL4, P2 to P4, LR1, LR3, F3 to F5, G1,
       D1 to D6, S5
     - lane, model, front-end and logic benches of the sign-off run, the TX block bench
       (R13), ``make r8`` (R8), the cost recorded in section 14 (P4), the frontend
       bench's log (F3), the layout step's capacitance check (F4), the results
       generator's tests (F5), the generated results (D1, D2, D4), the notes of
       signoff's DRC check (D5), the window bench of ``signoff/tx_mux2.toml`` and the
       lane's row tx_final_setup (D6), not covered yet (G1, D3, S5)
   * - low to medium
     - 6
     - R11, R16, L3, P5, P6, LR5
     - logic bench cases, lane and model bench logs, front-end block bench (L3)
   * - low
     - 9
     - R12, P7, LR2, LR4, LR6, LR7, G2 to G4
     - logic bench cases, ``make r8`` (P7), not covered yet (G2 to G4)

Every finding of the first six reviews has its fix in the design and is covered by
benches of the sign-off run of ``.ci/run`` or by recorded runs beside it. R8's covering
run (``make r8``, section 6.3) first found the link model's duty-cycle term a third
short, and the term now takes the edge's slope where the converter decides. R14's
hand-offs are port budgets of the flow's SDC (section 11.1). P4's budget of 20 CPU
minutes for the flow is not met (section 13). Of the later findings, G1 to G4, S2, S3
and S5 are not fixed yet and belong to the 2.5 Gb/s mode and the logic's energy work.
D6 and S4 are fixed with the transmit leaves drawn, and S1 is met but for the lane's
own block runs at 2 Gb/s (section 13).
