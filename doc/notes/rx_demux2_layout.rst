1:2 demultiplexer stage: window bench and layout
================================================

1. Design
---------

rx_demux2 splits a stream into two at half its rate. The even flop takes d as clk
rises and the odd flop as clkb rises; a latch, transparent while clk is low, retimes
the even bit so that q0 and q1 both change as clk falls. Each flop is a master and a
slave latch, and every latch is a clocked input stack, a clocked keeper and an
output inverter. Six of these stages make each lane's 1:8 demultiplexer, two at 500
MHz from the first divider and four at 250 MHz from the second.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
     - In the lane
   * - d
     - data in
     - the retiming latch's q or the fall sampler's q (500 MHz), a 500 MHz stage's
       output (250 MHz)
   * - clk, clkb
     - even and odd capture clocks
     - a divider's q and qb
   * - q0, q1
     - even and odd bits
     - a 250 MHz stage's d, or the logic
   * - vdd, vss
     - supplies, wells tied inside the cell
     -

Each clock pin drives one 0.8/0.4 um (PMOS/NMOS) inverter, ckb from clk and cknb from
clkb. The phases that close the masters' PMOS switches, cki and ckni, now come from
1.6/0.8 um inverters, twice the former size (section 5). The cell has 58 devices.

2. Window bench
---------------

``python3 -m sim.window --cell rx_demux2`` measures the row in one ngspice session a
corner. A 1 GHz source with 40 ps edges drives an rx_div2 through 200 Ohm, whose
reset is released before the first edge, so c2 starts low and rises after every
other source edge; c2 and c2b drive the cell's clk and clkb. The sibling stage's
clock pins and the 250 MHz divider's are gate loads on c2 and c2b. The data come
from a second 200 Ohm source through a drawn rx_latch held open, and q0 and q1 each
drive the d pin of a next stage as a gate load. rx_div2 is not drawn yet: a bench
cell without a layout leaves the row unmeasured, so the bench adds the divider's
schematic until its configuration can list it.

The even flop's delay is taken at its slave's output s0, ahead of the retiming
latch, whose q0 only moves at the next falling clk edge; the odd flop's at q1. Both
are taken from their own clock pin's rising edge.

Each flop needs a capture of a known level before the one measured. Every step of
the search is one transient of four slots. In the first two the even flop takes a
setup edge near its capture and the odd flop the return edge on its hold side one
nanosecond later; in the last two the roles swap. So each transient holds all eight
tests (two flops, two data edges, setup and hold) and the settled run plus six
bisection steps make seven transients. The settled run, 300 ps from each clock
edge, also gives each data path's latency, so the search places the edges at the
pins. Near the clock edge the data crossing at the pin moves by up to 11 ps from its
place, through coupling in the cell; the search orders its trials by place, and the
edge is read between the pin crossings of the closest passing and failing pair.
Each edge is placed within 3 ps.

3. Drawing
----------

``layout/rx_demux2.py`` draws one row, NMOS below and PMOS above, from the kit's
sg13_lv_nmos and sg13_lv_pmos PCells, with four Metal1 tracks between. The even
chain (retiming latch, slave, master) runs right to left from the middle and the odd
chain (master, slave) left to right, so that d joins the two masters over 1 um. Each
chain's clock inverters sit at its far end, the clock pins at the cell's ends.

Every latch takes eight strips: the input stack, then the keeper, then the output
inverter, with an empty slot where the finger width changes. Its output strip faces
the next latch's input gate, so each output wire spans about 2 um. The phases take the
outer tracks, the NMOS stacks' phase below and the PMOS stacks' above; a PMOS gate
whose phase lies on the lower track turns into the empty slot under the row and runs
down there. The inner nodes and the clock pins use the second track, the outputs and
d the third. A Metal2 line joins each inner node's and output's PMOS and NMOS strips.
Taps sit at both ends, and every port is on Metal1.

.. list-table::
   :header-rows: 1

   * - Size (um)
     - Area (um2)
     - Extracted wiring (fF)
   * - 27.69 x 6.17
     - 170.8
     - 38.1

The pins' own wiring is light: clk 0.62 fF and clkb 0.64 fF. The phases inside carry
more, as each spans its chain: ckb 6.41, cki 5.40, cknb 5.41 and ckni 3.91 fF,
counted with their coupling to every other net. The inner nodes carry 2.5 to 2.6 fF,
the latches' outputs (m0, m1, s0, q0, q1) 2.2 to 2.9 fF, and d 0.84 fF.

4. Results
----------

``signoff run signoff/rx_demux2.toml`` on commits 1e7b4bc and f8fdbae ended SIGNOFF
PASS with the same figures: DRC, LVS, extraction, abstract and the row at five
corners on the extraction of rx_demux2 and rx_latch, with rx_div2 as its schematic. Setup and hold are in ps at the pins, for
rising and falling data.

.. list-table::
   :header-rows: 1

   * - Corner
     - Even flop, rising
     - Even flop, falling
     - Odd flop, rising
     - Odd flop, falling
     - setup_hold_ps
   * - tt
     - 13.4, 2.2
     - 60.4, 11.1
     - 20.4, -6.7
     - 85.5, -3.6
     - 81.95
   * - ss_hot
     - 19.1, 6.1
     - 82.8, 32.6
     - 32.0, -14.2
     - 111.3, 5.1
     - 116.37
   * - ss_cold
     - 29.1, -4.3
     - 78.9, 32.6
     - 39.9, -22.2
     - 105.0, 5.5
     - 111.42
   * - ff_hot
     - 0.2, 7.9
     - 38.1, 18.0
     - 11.2, 0.4
     - 55.4, 0.5
     - 56.11
   * - ff_cold
     - 7.6, -0.7
     - 41.5, 7.9
     - 14.9, -5.6
     - 50.3, -11.3
     - 49.38

Falling data set the window at every corner, through the masters' 0.8 um series
PMOS. The worse flop is the odd one at tt and ss_hot and the even one at the other
three corners, within 1 ps of the odd one at ss_hot, ss_cold and ff_hot. The flops' clock-to-q, the settled delay, is 244 to 270 ps at tt and
349 to 392 ps at ss_hot.

On the schematic, ``python3 -m sim.window --cell rx_demux2 --corner CORNER`` on
commit 1e7b4bc gave 70.5 ps at tt, 107.1 at ss_hot, 97.8 at ss_cold, 57.1 at ff_hot
and 39.0 at ff_cold.

The bench took 12.5 to 13.9 CPU seconds a corner in the sign-off run on commit
f8fdbae, the five corners at once with a load of about six on the machine's eight
cores. The same bench took 16.5 to 19.3 seconds in an earlier sign-off run with more
work on the machine, and 15.1 to 17.4 seconds at ss_hot run alone with a load of four
to seven. It stands at about the 12 seconds a corner that the leaves' share of the
cost allows, and above it on a busy machine (section 5).

5. Failures met
---------------

Clock phases on the first extraction. The first drawing ran the NMOS stacks' phase
on the lowest track and the PMOS stacks' phase on the third, between the inner nodes
and the outputs. cki carried 7.0 fF and
ckb 6.0 fF against about 3 fF of gate, and the row was 149.1 ps at ss_hot against
108.4 ps on the schematic (working tree before commit b34cb13). While cki lags ckb
the master's and the slave's PMOS switches are on together, and a falling d runs
through both; the even flop's hold of falling data grew from 3 to 54 ps. The PMOS
stacks' phase moved to the top track, beside one signal track, which gave 140.6 ps, and
the cki and ckni inverters were widened to 1.6/0.8 um in two fingers, which gave
115.7 ps. Running each phase along its chain on Metal3, with a short Metal1 wire and
a via stack in each latch, left the phases' capacitance within 0.4 fF of the tracks'
and raised the coupling between ckb and cki from 0.88 to 1.30 fF; the row rose to
121.3 ps at ss_hot, and the tracks were kept.

Drawing. Via pads on the inner nodes' strips left a 0.025 um notch below the bars
that join those strips (M1.b); the vias moved to the bars' level. On the top track an
NMOS gate's pad came within 0.035 um of a PMOS gate's jog (Gat.b); the PMOS row
moved up by 0.15 um.

Bench. With rx_div2 listed as a bench cell the row stood unmeasured, as the divider
has no layout; it is added as a schematic by the bench. At a 40 ps largest time step
the pin crossings of close trials fell out of the bisection's order at tt and
ff_cold, and at ss_cold the rising data crossed 7 to 11 ps later than placed near the
clock edge; the search now orders by place and reads the edge at the pins. A first
bench ran one transient a search at a 20 ps step, 32 transients a corner, and took 28
CPU seconds at ss_hot on the schematic.

Bench cost. Three attempts brought the bench toward 12 CPU seconds a corner. The
slots of one transient a step with a 40 ps largest step, which moved the edges by
at most 2.7 ps against a 20 ps step at ss_hot on the extraction, gave 19 to 26
seconds a corner; six bisection steps over narrower brackets gave 16 to 17, both
with other work on the machine. The
divider's output stage alone, 14 devices in place of 36, driven at the slave's
input, gave 14.7 seconds against 17.4 for the whole divider run beside it at ss_hot,
but a window 7 ps narrower (109.0 against 116.4 ps), as its clock edges differ from
the divider's; it was not kept. Each step is one transient of about 17.5 ns over
about 120 devices, the divider's 36 among them, and each flop needs a clean capture
between two measured ones, so the transients cannot be shorter. The best figure is
12.5 to 13.9 CPU seconds a corner, in the sign-off run on commit f8fdbae.
