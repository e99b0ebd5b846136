RX dividers released unretimed
==============================

rx_div_rstb leaves the upper tier's calibration on sb_clk. rx_clock_tree carried no
reset and rx_lane took rstb straight to both rx_div2, so each lane's divider pair chose
its own starting leaf edge. A release close to the dividers' decision point started
some lanes one leaf edge (two bits) after the others. Their words then came out in
another rotation, the logic marked them dead and bring-up ended in error. The lane
bench released one lane from an ideal source at a fixed time, and the SystemVerilog
model already retimed the release at the tree root with one divider pair for nine
lanes, so no bench saw it.

The release bench (``sim/release.py``) drives the tree with nine lanes' extracted
divider pairs and leaf loads at mismatch seed 1, from one rx_div_rstb through the kit's
sg13g2_buf_4 and 200 um of wire, and sweeps the release over one leaf period. On
commit eb288bf (``python3 -m sim.release --corner C --extracted``) it found 4 lanes
apart at tt, ss_hot and ff_cold. Releases from 194 to 224 ps before the leaf edge at
tt (263 to 306 at ss_hot, 137 to 156 at ff_cold) split the lanes, and the first
500 MHz edge of a metastable pair came up to 538 ps after its leaf edge at tt, 791 at
ss_hot.

Fix: two kit flops with asynchronous clear (sg13g2_dfrbp_1, then sg13g2_dfrbp_2) at the
tree root, clocked by the root node, whose rising edge becomes every leaf's two stages
later, and a reset tree of rx_clkbuf stages on the clock tree's trunk and branch
lengths to each lane, which carries it over a 40 um reset leaf wire to both dividers.
The release then reaches every lane's dividers a fixed time after a leaf rising edge,
whatever the instant of rx_div_rstb, and they all start on the next one. The replica
root carries a dummy gate for one of the two flops' clock pins.

The first arrangement was too late at the slow corners. Single-instant runs of the same
deck timed it at lane d3's leaf. With the second flop's Q on the three reset trunks
directly, the flop took 370 ps from the root edge at tt, and the release reached the
dividers 460 ps after the leaf edge, about 315 ps before the next lanes' decision point
at tt and less at ss_hot. A root stage (rx_clkbuf m=4) after the flop's faster Q_N
brought it to 365 ps, and stages of m=8, 4 and 2 to 300 ps at tt and 429 ps at ss_hot.
sg13g2_dfrbp_2 in place of sg13g2_dfrbp_1 for the second flop gave 392 ps at ss_hot. A
separate clock inverter from the tree input for the two flops gained a further 37 ps at
ss_hot and was not taken, because it changes the tree root's input load and so the
replica's first stage.

On commit 62df8d9 the bench found 0 lanes apart at tt, ss_hot and ff_cold over 40
release instants each. The release reached the dividers 276 to 280 ps after the leaf
edge at tt, 390 to 397 at ss_hot and 193 to 196 at ff_cold, at least 297 ps clear of
the spread of decision points at each corner. The skew bench of rx_clkbuf at tt moved
from 3.53 to 4.22 ps of tree against replica.

At the 2.5 Gb/s mode's 1.25 GHz forwarded clock the next decision point comes 200 ps
sooner. ``python3 -m sim.release --rate 2.5 --corner C --extracted`` on commit 96dd900
(standalone, not a sign-off row) gave 0 lanes apart over 36 instants at tt and ss_hot,
with the release 276 to 280 ps (tt) and 391 to 398 ps (ss_hot) after the leaf edge.
Against the spread of decision points found at 1 GHz, which the period does not move
while the clock's low phase outlasts it, that leaves 96 ps at ss_hot and 296 ps at tt
before the next one.
