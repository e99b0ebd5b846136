Unit clock stage of the RX tree and replica
===========================================

1. Unit and stage multiples
---------------------------

rx_clkbuf is one drawn inverter, a 1 um PMOS over a 0.5 um NMOS at the kit's 0.13 um
length, and has no size parameter. Every stage of the clock tree and of the replica is
a whole number of these units, given as m on the instance. The PMOS is twice the NMOS
for equal rise and fall. The unit divides every stage of the tree (10, 4 and 2) and of
the half-scale replica (5, 2 and 1). The replica's leaf stage was 1.2 of the former
scale-1 inverter; a unit that made it whole would need an NMOS of 0.1 um, below the
kit's 0.15 um, so the leaf is one unit and the difference is taken up by a dummy gate
(section 2).

.. list-table::
   :header-rows: 1

   * - Instance
     - Units (m)
     - Drives
   * - tree root
     - 10
     - three 120 um trunks, each into a second stage
   * - tree second stage
     - 4
     - three 40 um branches, each into a leaf stage
   * - tree leaf stage
     - 2
     - 40 um of leaf wire and one lane's clock pins
   * - replica root, live
     - 5
     - its live trunk and the other two trunks as one wire into a dummy
   * - replica root, dummy
     - 5
     - 52 fF, one and a half trunks with their stage inputs
   * - replica second stage, live
     - 2
     - its live branch and the other two branches as one wire into a dummy
   * - replica second stage, dummy
     - 4
     - 40 fF, two half-scale second stages' loads
   * - replica leaf stage, dummy of the other branches
     - 2
     - 18 fF, two half-scale leaf wires and pins
   * - replica leaf stage
     - 1
     - 40 um of leaf wire at half capacitance, the rise sampler's data pin, the copy of
       the fall clock inverter
   * - copy of the fall clock inverter in the replica
     - 1
     - the fall sampler's data pin
   * - fall clock inverter, retiming inverter, word clock first stage (rx_lane)
     - 1
     - a clock pin, the latch's data pin, the word clock's second stage
   * - word clock second stage (rx_lane)
     - 4
     - the logic's word clock input
   * - flop bench clock, data and load (``benches/blocks/rx_flop_setup.sp``)
     - 2, 1, 2
     - as a leaf, as the retiming path, as a demux input

The replica's first stage, live and dummy together, presents ten units to its converter,
as the tree root does (design review, R13). The aggressors' front ends see the same
first stage in rx_replica_load.

2. Dummy gate at every tree leaf
--------------------------------

The replica's one-unit leaf drives the rise sampler's data pin (1.0 um NMOS, 0.8 um
PMOS) and the one-unit copy of the fall clock inverter. The tree's two-unit leaf drives
four clock pins of 0.4 and 0.8 um (rise sampler, latch, divider) and the fall clock
inverter. Per unit of drive the replica's leaf carries 0.65 um more NMOS gate and 0.1 um
more PMOS gate. Each tree leaf therefore carries a dummy gate of twice that, 1.3 um of
NMOS and 0.2 um of PMOS with their channels on the rails, in rx_lane and rx_leafload
and in the block runs' copy of d3's leaf.

The dummy's size follows the samplers' pins. It is set for rx_flop's data pin as it
stands in the schematic; a resized or extracted rx_flop moves the difference, and the
skew bench and the lane row show it.

The dummy is mostly NMOS, whose gate holds more charge with the leaf high, so it delays
the leaf's falling edge more than its rising edge, as the data pin does in the replica.
The leaf clock's high time at d3 grew from 497.0 to 505.9 ps at tt and from 498.3 to
515.2 ps at ss_hot (lane on the extracted front end, section 5 against the datasheet,
section 6.2), and the two samplers' places moved apart by about half of that each. The
link model's duty term follows it (leaf high time 512.1 and 522.7 ps from the model in
the same runs).

3. Layout
---------

``layout/rx_clkbuf.py`` draws the unit from the kit's PCells (``make layout``), with the
NMOS above a ptap on vss and the PMOS below an ntap on vdd on one gate line. The input
is a poly stub to a contact left of the gate line between the two devices, and the two
drains meet on a Metal1 strip. The ports in, out, vdd and vss are Metal1 shapes labelled
on the pin layer, and ``layout/abstract.py`` writes the abstract from them. The ntap is
1 by 1 um, as a narrower one fails the well rules. DRC and LVS passed on the first run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 1.80 by 5.29 um, 9.52 um2
   * - extracted wiring, all nets (``CELL.wiring_fF``)
     - 0.92 fF
   * - on the input (to out, vdd, vss)
     - 0.04, 0.10, 0.23 fF
   * - on the output (to vdd, vss)
     - 0.14, 0.19 fF

The extracted netlist (``make extract``) multiplies with m like the schematic, so every
stage carries its units' wiring. The tree holds 40 units and each data lane's replica 20,
of which 11 are dummies.

4. Skew bench
-------------

``python3 -m sim.skew`` (bench skew of the rx_clkbuf configuration) drives the tree and
the replica from one 1 GHz source with 40 ps edges through 200 Ohm into two copies of
the front end's output inverter (1.5 and 3 um), so each root sees its own converter. The
tree's leaf 4 carries d3's leaf as rx_lane builds it: the leaf wire, the rise sampler,
the fall clock inverter with its dummy and the fall sampler, the retiming inverter and
latch, and the dummy gate. The divider's clock pin and the demux inputs, not drawn yet,
are the gates of their schematics' first stages, and the other eight leaves are
rx_leafload. The replica drives the two samplers' data pins. The bench prints the
delay from the source edge to the tree leaf at the sampler pins less the delay to the
replica's out_rise, for each direction of dout, and the worse as tree_replica_ps.

The figures below come from rx_clkbuf's extraction with rx_flop and rx_latch as
schematics, the samplers not being drawn yet
(``python3 -m sim.skew --corner CORNER --extracted``, commit 475ba1a). The CPU seconds
were measured with two lane runs on the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - dout rising (ps)
     - dout falling (ps)
     - tree_replica_ps
     - converter into tree / replica root, rising dout (ps)
     - CPU s
   * - tt
     - 1.35
     - 1.78
     - 1.78
     - 40.30 / 40.31
     - 3.4
   * - ss_hot
     - 1.98
     - 2.46
     - 2.46
     - 51.84 / 51.86
     - 3.2
   * - ss_cold
     - 2.02
     - 2.46
     - 2.46
     - 49.76 / 49.78
     - 3.4
   * - ff_hot
     - 0.89
     - 1.03
     - 1.03
     - 32.21 / 32.21
     - 3.9
   * - ff_cold
     - 0.89
     - 1.26
     - 1.26
     - 31.49 / 31.49
     - 2.9

On the schematic of rx_clkbuf the figure at tt is 1.12 ps. ``signoff run
signoff/rx_clkbuf.toml -D flop_layout= -D flop_extracted= -D latch_layout=
-D latch_extracted=`` passes DRC, LVS, extraction and the abstract, and gives the same
five figures, reported as met on the schematic until rx_flop and rx_latch are drawn.

5. The lane's row
-----------------

The lane prints tree_replica_ps from its own waveforms: the clock lane's dout to d3's
tree leaf at the sampler pins, less d3's dout to its replica's out_rise, worse edge,
signed. The runs below simulate the extracted front end and rx_clkbuf with the other
leaves as schematics (``python3 -m sim.lane --corner CORNER --extracted``, commit
475ba1a, two lanes side by side).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - bit errors / bits compared
     - 0 / 128
     - 0 / 128
   * - eye height / width (mV, ps)
     - 755.7 / 473.1
     - 506.7 / 428.9
   * - sampling margin, rising / falling (ps)
     - 180.8 / 187.2
     - 137.4 / 150.9
   * - sampling place, rising / falling (ps)
     - -16.8 / -13.0
     - -37.3 / -25.3
   * - energy (pJ/bit)
     - 1.058
     - 0.908
   * - model error, eye / margin (%)
     - 5.4 / 2.0
     - 6.9 / 8.8
   * - tree_replica_ps (dout rising / falling)
     - 1.35 (0.96 / 1.35)
     - 2.40 (2.40 / 2.02)

The drift of the sampling place from tt at ss_hot is 20.5 ps for the rising sampler and
12.3 ps for the falling one (17.1 and 16.4 ps before, datasheet, section 6.2). The
rising sampler's margin at ss_hot fell from 151.2 to 137.4 ps and the falling one's rose
from 148.9 to 150.9 ps, as the longer high time moves the two places apart. The energy
is 0.046 pJ/bit above the former 1.012 at tt, almost all of it in the group of the
replica, samplers, demux and dividers (0.247 against 0.201): the loaded dummy stages of
section 6 switch with the data. The model bench at tt on the
schematic (``python3 -m sim.model_bench --corner tt``, commit 475ba1a) gives an eye of
798.2 mV, margins of 177.5 and 191.2 ps, training in 13.9 us and a converter delay into
the tree root equal to that into the replica's within 0.01 ps, where it was 0.71 ps
apart before.

6. Failures met
---------------

The first forms of the replica missed the tree by more than the 10 ps row allows or
came close to it. Each was measured on the skew bench at tt on the extraction, in its
first form, which held rx_lane's whole leaf (about 0.3 ps apart from the final form).

.. list-table::
   :header-rows: 1

   * - Form
     - tree_replica_ps
     - Cause
     - Fix
   * - leaf at one unit, MOS gates with channels on the rails as dummies
     - -7.7
     - The replica's data pins, and MOS dummies, which hold more gate charge than the
       inputs of a switching stage: the converter took 2.4 ps longer into the replica
     - dummies made of the unit, and the dummy gate at the tree leaves
   * - dummies of the unit with open outputs
     - -11.9
     - An open dummy switches early and fast, and its gate-drain charge slows the node
       that drives it: the root stage was 4 to 5 ps slower than the tree's
     - each dummy drives the load of the stages it stands for
   * - loaded dummies, no dummy gate at the tree leaf
     - -4.1
     - the data pin's 0.6 um more NMOS gate than the clock pin it stands for
     - the dummy gate of section 2 (final form, +1.8)

The loaded dummies cost the energy of section 5. The abstract writer also failed once on
a clean build folder, as the front end's script had made the abstract folder before it;
it now makes the folder itself.
