TX clock pair buffer: layout and I against Q
=============================================

1. Design
---------

tx_clkbuf buffers one 1 GHz clock pair for the transmit side. Two instances sit in
tx_clocks: the I buffer drives the nine final muxes' clock pins, the 500 MHz divider
and the row wire, and the Q buffer drives the clock lane's final mux and the dummy
loads that match I's. Each input drives an inverter, the two midpoints are
cross-coupled so that the pair stays complementary when its input edges are skewed,
and each midpoint drives an output inverter of 12 um PMOS in four fingers and 6 um
NMOS in two. The schematic is unchanged.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - in, inb
     - clock pair from the bench or PLL source, 100 Ohm in the lane
   * - out, outb
     - ck1 and ck1b (I) or ckq and ckqb (Q)
   * - vdd, vss
     - supplies, wells tied inside the cell

2. Drawing
----------

``layout/tx_clkbuf.py`` draws the in side left of a centre line and mirrors it for
the inb side, from the kit's sg13_lv_nmos and sg13_lv_pmos PCells. Each half holds,
from the cell's edge inwards, the output stage, the input inverter and the
cross-coupled device, NMOS below and PMOS above. The NMOS actives end on one line and
the PMOS actives start on another, with three Metal1 rows between them: mid, then in
and inb, then midb. Gates shared by both rows are one poly line contacted on their
net's row. Each drain is a Metal2 line from its NMOS strip to its PMOS strip; the
input and cross-coupled drains drop onto their midpoint's row, and the output drains
form the out and outb pins on Metal2. The other half's cross-coupled gate is
contacted on a midpoint's row, so mid and midb pass each other on separate rows
without a crossing. A ptap and an ntap sit beyond each output stage, and the rails
run along the bottom and top.

The cell is 12.94 x 9.48 um, 122.7 um2. Magic's extraction holds 13.0 fF of wiring,
counted with the coupling between nets.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring (fF)
   * - out, outb
     - 2.83, 2.84
   * - mid, midb
     - 3.80, 3.82
   * - in, inb
     - 0.50, 0.50

out and outb are drawn as mirror images and differ by 0.01 fF. The rows are not
mirrored, so mid and midb differ by 0.02 fF.

3. Load of the Q buffer
-----------------------

Q carried gate-only copies of the divider's clock-pin devices, and the lane put the
same gate-only tx_clkload on I and Q for the other lanes' muxes. A drawn mux or
divider adds the wiring of its clock nets, which the gate-only copies leave out. The
Q dummy in tx_clocks is now a second tx_div2 on ckq and ckqb with its outputs left
open, so that both buffers carry a divider's clock pins and, once it is drawn, its
wiring. A divider without reset cannot be held in one state, so the dummy toggles at
500 MHz. On the schematic at tt it adds 170 uW against the gate-only copies, about
11 fJ a bit after the lane's one-eighth share of the shared clocks. Its open outputs
keep that to its own nodes. With the Q buffer's dummy muxes' 1010 data as I's, the
dummy divider follows I's divider exactly (I minus Q of 0.00 ps on the schematic).

The other lanes' final muxes on I and Q's eight dummy muxes stay one tx_clkload each
of m=8 in the lane, so I and Q see the same stand-in there. The skew bench uses drawn
muxes for all of them.

4. Skew bench
-------------

``python3 -m sim.skew --cell tx_clkbuf`` runs tx_clocks in one ngspice process a
corner. Four 1 GHz sources with 40 ps edges drive ini, inib, inq and inqb through
100 Ohm each, Q 250 ps behind I. I carries nine tx_mux2 instances (one instance of
m=9) sending 1010, each output loaded by the driver's input inverter, the divider and
80 fF of row wire on each net. Q carries the clock lane's mux sending 1010, eight
dummy muxes with both inputs low (m=8), the dummy divider and the same row wire. The
500 and 250 MHz nets carry 18 and 36 tx_clkload pins and row wire. The dividers start
from the lane's state.

Each buffer's delay is taken from its input to its output at half supply over one
500 MHz period, two edges of each kind, and the figure iq_ps is the mean I delay less
the mean Q delay of the worse input edge, signed. The complement outputs are printed
apart. With both inputs of I's muxes low instead of 1010, iq_ps at tt moves from
0.81 to -0.10 ps (schematic buffer); 1010 on every I mux against static dummies is
the larger difference, so the bench keeps it.

5. Results
----------

``signoff run signoff/tx_clkbuf.toml`` on commit 4ff17ab passed DRC, LVS, extraction
and the abstract, and ended SIGNOFF OPEN. The row was met at all five corners on the
buffer's extraction, with the muxes and dividers from their schematics. signoff keeps
a row open while a cell of its bench is not drawn, so it stands on the pending list
with these figures until tx_mux2 and tx_div2 are drawn.

.. list-table::
   :header-rows: 1

   * - Corner
     - iq_ps
     - Rising input
     - Falling input
     - Bench CPU s
   * - tt
     - 0.78
     - -0.30
     - 0.78
     - 4.1
   * - ss_hot
     - 1.06
     - -0.50
     - 1.06
     - 3.4
   * - ss_cold
     - 1.12
     - -0.67
     - 1.12
     - 3.5
   * - ff_hot
     - 0.60
     - 0.12
     - 0.60
     - 3.8
   * - ff_cold
     - 0.55
     - -0.12
     - 0.55
     - 4.0

The five corners ran at once, with no other simulation of this work beside them.

The lane prints the same difference from ini and inq to ck1 and ckq over the run as
the project row iq_lane. ``python3 -m sim.lane --corner tt --extracted`` on the files
of commit 4ff17ab gave iq_ps = -0.15 ps (rising input -0.15, falling -0.12), 0 bit
errors and 1.1982 pJ/bit against 1.1876 in the Results document, the dummy divider's
11 fJ. The lane simulates the buffer, muxes and dividers from their schematics and the
drawn receive leaves from their extractions; it took 480 CPU s.

6. Failures met
---------------

Bench cost. The first bench drew the nine I muxes and eight Q dummies as separate
instances and measured four edges of each kind: 24.3 CPU s at tt, twice the budget.
Alike instances on alike nets became one instance of m, and the window became one
500 MHz period, which holds both divider phases: 4.2 CPU s with the same figures
within 0.01 ps.

Abstract outputs. The abstract script takes its output pins comma-separated, so the
Makefile names ``out,outb``.
