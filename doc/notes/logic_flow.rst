Logic of both tiers through the stock flow
==========================================

Both tiers' RTL goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
``$FLOW_HOME``, platform ihp-sg13g2) by ``python3 flow/run.py`` (``make flow``, and the
flow bench of ``signoff/towstack.toml``). The design folders are ``flow/towstack_tx``
(lower tier) and ``flow/towstack_rx`` (upper tier), each a ``config.mk`` and a
``constraint.sdc`` beside the settings both share in ``flow/common.mk``. Yosys reads the
SystemVerilog through the flow's own slang switch, which calls the built-in
``read_slang``. The flow repairs the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C)
Liberty corners together, with 50 ps of setup and hold margin. Each tier runs in its own
work folder under ``build/flow`` (or the bench's run folder) on one thread, as the
bench is budgeted.

After the flow, ``flow/report.tcl`` reads the routed, filled layout with its extracted
parasitics (``6_final.spef``) and one corner's Liberty at a time, because a session with
both corners gives a generated clock a latency that mixes them. It prints the worst
setup and hold slack, recovery and removal included, and the slew, capacitance and
fanout violations. The route violations are the detailed router's count, and the derate
is read back from the constraints that the flow wrote last.

1 Constraints
-------------

The clocks of the two tiers are given in the next table.

.. list-table::
   :header-rows: 1

   * - Tier
     - Clock
     - Period (ns)
     - Source
   * - lower
     - ck250
     - 4
     - port, the 250 MHz returned by the TX divider
   * - lower
     - word_clk
     - 8
     - divided by word_phase, defined at the gate word_root after it
   * - upper
     - rx_ck250
     - 4
     - port, the demux's 250 MHz
   * - upper
     - rx_word_clk
     - 8
     - divided by the deserialiser's half register, defined at the gate beat_clk after it
   * - upper
     - sb_clk
     - 16
     - port, forwarded from the lower tier

Every cell and net delay is derated by 5 %, early and late. The hand-offs of finding R14
are port budgets, given in the next table. The lower tier's sideband is budgeted against
word_clk, whose registers launch sb_clk, sb_down and sb_rst_n alike.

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

The core side has plain budgets: a quarter of the word period on each side of the APB
bus, tx_data and irq, because the read data follow paddr through a combinational mux.
rx_data has 1.5 ns of its 4 ns, and the front end's trim, cal, dout and the dividers'
reset have half an sb_clk period, since they are static while they are used. The
upper tier's clock crossings keep a bound of one rx_ck250 period and no hold check.
Every deserialiser register that loads only at word_edge has two rx_ck250 periods to
the others.

2 Failures met
--------------

Each failure below was met in a run of the flow, with its cause and fix.

The word clock had no tree. The generated clock was first defined on word_phase's own
output, which also fed the word_clk port. The flow's port buffer on that net made the
tree builder skip it (CTS-0105), so one dfrbpq_1 drove 507 pins. Fix: the RTL takes the
word registers' clock from a gate after the divider (``word_root = word_phase &&
rst_n`` on the lower tier, ``beat_clk = rx_word_clk && sb_rst_n`` for the upper tier's
clock-presence counter), and the SDC defines the clock on that gate's output. The reset
holds each divider low while it is asserted, so the gates pass the clocks unchanged.
Synthesis names the gate's net after a submodule's port, so the SDC finds the gate
from one of its registers' clock pins.

The lower tier's divider also drove the serialisers' 144 selects, so the resizer put
four data buffers (1.4 ns at the slow corner) between it and the gate, inside the word
clock's latency. Fix: the serialisers take a second register (word_select) that toggles
with word_phase.

Timing-driven global placement stopped on an assertion in the resizer's rebuffering
(the lower tier once with a forwarded clock defined on the sb_clk port, the upper tier
without one). Fix: ``GPL_TIMING_DRIVEN = 0``, and the sideband of the lower tier is
budgeted against word_clk instead of a clock on its port.

With rst_n feeding the gate, the removal check of the word clock's reset synchroniser
missed by 1.6 ns against the word clock's latency. Fix: rst_n is asynchronous, with a
bound of 4 ns and no removal check. On the upper tier, sb_rst_n's bound into the lanes'
synchroniser counts its 4 ns input budget, so it is 8 ns. The clock-presence counter's
removal check against rx_rst_n is left out, because the divider leaves reset on the
same edge and gives the counter no clock edge at the release.

The upper tier missed setup by 2.2 ns after the tree. The error counts and the PRBS
verdicts load only at word_edge, so their paths have two periods; the multicycle path
above fixed them. The training search and its count still missed by 0.74 ns at the
slow corner (history to steady, one rx_ck250 period, after global routing). Fix: the
search's result is registered at the word edge (seen, seen_rot, seen_id) and counted
at the next one. ALIGN flushes its first words, so the count covers as many words,
one word earlier. The search has since been cut to the header alone, with its one-hot
match registered (design note on the upper tier's logic size). After
the three RTL changes of this note, ``make rtl-check`` passed and the logic bench
(``python3 -m sim.logic``, RTL on the model's nominal parameters) ran 46 cases with no
failure and no unknown output in 489 CPU seconds (``build/logic/run2``).

The detailed router began with about a thousand Metal2 spacing and short violations
and pin access took 134 s a run on the lower tier. Fix: one site of padding beside
every cell, 35 % core utilisation and a placement density of 0.60. Pin access then took
45 s, but the router's first iteration still ended with about a thousand
violations, nearly all on Metal2. Lower tiers at 25 % and 50 % utilisation (same run
otherwise) kept 405 and 478 after the second iteration against 400 at 35 %, so the
utilisation is not the lever. Metal2 carries
about half of the wire on both tiers and Metal4 and Metal5 little. Section 5 gives
the attempts on the upper tier's routing cost.

The flow's own final report, with both corners in one session, gives the lower tier
18 hold misses down to -0.457 ns. Its fast-corner paths take the slow corner's
delays up to the word clock's gate (the ck250 tree and word_phase's clock to output,
0.99 ns against 0.38 ns), so the flow also repairs hold where there is no miss. One
corner at a time, as ``flow/report.tcl`` reads them, the tier has none.

The power report came out some fifty times too high when the activities were set
before the first power calculation. Fix: ``flow/power.tcl`` computes the tier's power
first and sets the activities after.

One buffer of the upper tier (fanout785) drove nine loads against Liberty's limit of
eight. The resizer had left it eight, and the antenna repair after detailed routing
hung a diode on its net, which counts as a load. Fix: both SDCs hold every net to
seven loads (``set_max_fanout 7``), so that a diode still fits, and
``flow/report.tcl`` judges Liberty's own limit of eight.

With Metal2 and Metal3 held back for the detailed router (section 5), the upper tier
missed setup by 0.046 ns at the slow corner (run U4), again on the training search
into seen_id. One nand4_1 took 1.24 ns into a long net: the placer had spread the
lanes' history after pins that it placed itself. Holding Metal4 and
Metal5 back as well made it worse: the flow's own worst slack after global routing
was -1.03 ns against -0.12 ns. Fix: ``flow/towstack_rx/io.tcl`` puts demux_q and the
front ends' ports on the bottom edge and rx_data on the top, each in lane order, and
Metal4 and Metal5 keep their full capacity. The same run then met setup with
0.189 ns (run P1).

3 Results
---------

The figures below come from one run of the flow bench on the RTL and the flow settings
of commit eff4708, ``signoff sim signoff/towstack.toml flow --out build/signoff-flow
-j 1``, one thread a tier (run folder ``build/signoff-flow/spec/flow/tt``). Every
figure is from the routed layout with its extracted parasitics and a 5 % derate on
every cell and net. The run met the four rows of the flow: setup slack 0.303 ns, hold
slack 0.078 ns, no route violation and a derate of 5 %. The slack of both tiers at each
corner is given in the next table.

.. list-table::
   :header-rows: 1

   * - Tier
     - Corner
     - Setup slack (ns)
     - Hold slack (ns)
     - Slew, capacitance, fanout violations
   * - lower
     - slow
     - 0.378
     - 0.232
     - 0, 0, 0
   * - lower
     - fast
     - 1.020
     - 0.078
     - 0, 0, 0
   * - upper
     - slow
     - 0.303
     - 0.227
     - 0, 0, 0
   * - upper
     - fast
     - 1.234
     - 0.091
     - 0, 0, 0

The worst setup slack is the upper tier's 0.303 ns at the slow corner, and the worst
hold slack the lower tier's 0.078 ns at the fast corner. No net drives more than
Liberty's eight loads, and neither tier needed an antenna diode after routing. Their
size and cost are given in the next table, as the CPU seconds (user and system) of
every step of the flow.

.. list-table::
   :header-rows: 1

   * - Step
     - Lower tier (CPU s)
     - Upper tier (CPU s)
   * - synthesis
     - 17
     - 38
   * - floorplan
     - 6
     - 11
   * - placement
     - 15
     - 40
   * - clock tree and its repair
     - 28
     - 25
   * - global routing and its repair
     - 89
     - 121
   * - detailed routing
     - 432
     - 1,080
   * - fill, GDS merge and the flow's final report
     - 19
     - 36
   * - whole flow
     - 604
     - 1,352
   * - die (um2) and cells, fill excluded
     - 164,228 and 3,636
     - 431,025 and 9,973

The whole bench took 2,111 CPU seconds (``time`` on the ``signoff sim`` command, user
and system, children included), 35 CPU minutes against the 20 that the flow is
allotted, and 24 minutes of wall time, the upper tier's flow being the longer of the
two that run side by side. The upper tier's detailed routing took 1,591, 138, 88, 1 and
0 violations over its iterations. Before the changes of section 5 and the upper tier's
smaller logic (design note on the upper tier's logic size), the bench took 5,997 CPU
seconds.

The lower tier's routed layout, the flow's own picture from an earlier run, is
``doc/plots/logic_tx_layout.png`` (``make flow-plot`` after ``make flow``).

4 Energy of the serialiser and deserialiser
-------------------------------------------

``flow/power.tcl`` reads the routed layout with its extracted parasitics and the
typical Liberty (sg13g2_stdcell_typ_1p20V_25C) and reports the power of named
instances. The data are PRBS, so every payload bit is random: a register that takes
a new bit toggles with probability one half, that is 0.5 transitions a 250 MHz period
for the tree's and the demux's groups and the history, and 0.25 for registers that
load once a word. The dividers toggle every period. The other nets take the activity
that OpenSTA propagates from these.

On the lower tier the serialiser counts the 144 registers of u_serializer (tree_d and
upper), the 248 cells of their data inputs back to the words and word_select (the 2:1
muxes, the select's buffers and the tree_d port buffers) and 144/148 of the ck250
tree's 53 buffers, one share for each register on that tree. On the upper tier the
deserialiser counts the registers group, history, aligned and logical (rx_data for
the eight data lanes), the cells of their data inputs (the rotation and unsteering
muxes and the word_edge enable) and the same share of the rx_ck250 tree. The nine
lanes' slices, the spare's included, and the shares of the shared clocks are charged
to the payload of the eight data lanes, 16 Gb/s, so the figure is the energy a
payload bit of one lane costs.

The power at typical and the energy a payload bit are given in the next table, from
the run of section 3.

.. list-table::
   :header-rows: 1

   * - Part
     - Registers (mW)
     - Data logic (mW)
     - Clock tree share (mW)
     - Total (mW)
     - Energy (pJ/bit)
   * - serialiser, lower tier
     - 2.38 (144)
     - 1.06 (264 cells)
     - 1.87 (144/148 of 1.93)
     - 5.31
     - 0.33
   * - deserialiser, upper tier
     - 9.88 (583)
     - 4.34 (2,428 cells)
     - 7.12 (583/1,109 of 13.55)
     - 21.34
     - 1.33

The logic's share is 1.67 pJ/bit. The transistor lane at tt gives 1.01 pJ/bit (lane
bench on the extracted front end, CI run on commit c6734c9), so a lane costs about
2.68 pJ/bit against the specification's 6 pJ/bit. The deserialiser's figure holds
its word-alignment muxes and the word_edge enable tree, which most of the upper
tier's word registers share, so it is an upper bound for the datapath words alone.

5 Routing cost
--------------

With 0.3 of adjustment on every layer the flow bench took 100 CPU minutes, 74 of them
in the upper tier's detailed routing, against the 20 that the bench is allotted. The
attempts below ran the upper tier's flow alone on one thread (``make -C $FLOW_HOME``
with the tier's config.mk and the change on the command line, run folders
``build/exp/NAME``). Runs stopped early are marked so.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Global route (mm)
     - Detailed routing
   * - baseline
     - none
     - 931
     - 5,855 violations after the first iteration (22 CPU min), 64.7 CPU min in all
   * - A
     - demux_q and the front end's ports on the bottom edge, rx_data on the top, in
       lane order
     - 966
     - stopped, 803 violations at 30 % of the first iteration
   * - B
     - A with 55 % utilisation and a density of 0.70
     - 910
     - stopped, 1,092 violations at 40 %
   * - C
     - 55 % utilisation and a density of 0.70
     - 881
     - stopped, 3,100 violations at 80 %
   * - D
     - A with 45 %, a density of 0.65 and no cell padding
     - 853
     - stopped, 1,260 violations at 30 %
   * - E
     - adjustment 0.6 on Metal2 and 0.4 on Metal3
     - 951
     - 2,975, 506, 420 and 0 violations, 29.7 CPU min; whole flow 2,808 CPU s
   * - E2
     - adjustment 0.8 on Metal2 and 0.5 on Metal3
     -
     - stopped, 2,462 violations after the first iteration (6.7 CPU min)
   * - F
     - E with ABC's area script and 45 % utilisation
     -
     - the clock tree builder crashed (signal 11)
   * - G
     - vias allowed inside Metal1 pins
     -
     - global routing failed

Neither the floorplan nor the pins shorten the wire much: the search and the
alignment reach every lane's history, so the wire follows the logic, not the pins.
The adjustment on Metal2 and Metal3 halved the router's time, because it keeps the
global routes off the layers that the cells' pins crowd. The lower tier with E's
adjustment took 684 CPU s in all (960 before), with 0.497 ns of setup slack at the
slow corner, 0.041 ns of hold slack at the fast one and no violation. The upper tier
with E's adjustment routed clean but missed setup by 0.277 ns at the slow corner:
one nand4_1 of the training search into seen_id took 1.43 ns behind a long route that
the flow's repair after global routing had not seen. A run of E with 0.5 ns of setup margin in the flow's repair (E3, four threads,
3,052 CPU s) missed by 0.400 ns at the same place, so the miss comes from the detailed
router's detours, which no repair before it sees.

The attempts below ran each tier's flow alone on one thread with ``OR_SEED`` 42, in
run folders ``build/exp/NAME``, with the metrics that every step reports for itself
and the final IR drop analysis left out (``SKIP_REPORT_METRICS``, empty
``PWR_NETS_VOLTAGES`` and ``GND_NETS_VOLTAGES``). Slack comes from
``flow/report.tcl`` on the routed layout with its extracted parasitics, and the
whole flow's CPU seconds (user and system) from ``/usr/bin/time -v`` on ``make``.
All runs but U1, U3 and L1 hold every net to seven loads (section 2). The machine was shared
by other runs, and the same step took up to half as long again as in the run of 100
CPU minutes (the upper tier's synthesis 71 to 78 s against 51 s), so the figures
compare best within this table. Runs S1 to S3 take the RTL with the upper tier's
slimmer training search, no longer a one-cycle path through sixteen parallel
matchers, whose logic bench had reported no failure in its 46 cases, beside the flow
settings of this note. The table gives the attempts, the upper tier unless marked.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Detailed routing: violations after each iteration, CPU s
     - Whole flow (CPU s)
     - Setup / hold slack (ns)
   * - U1
     - E2's adjustment (0.8 on Metal2, 0.5 on Metal3, 0.3 on Metal4 and Metal5)
     - stopped, 2,462 after the first iteration (598 s); the flow's own worst
       slack after global routing -1.025 ns
     - 452 up to global routing
     -
   * - U2
     - 0.9 on Metal2, 0.6 on Metal3, 0.2 on Metal4 and Metal5
     - stopped, 2,265 after the first iteration (610 s); -0.702 ns after global
       routing
     - 452 up to global routing
     -
   * - U3
     - U1 with two sites of padding
     - stopped, 2,630 after the first iteration (546 s); -0.852 ns after global
       routing
     - 425 up to global routing
     -
   * - U4
     - 0.8 on Metal2, 0.5 on Metal3, none on Metal4 and Metal5
     - 2,518, 326, 208, 6, 0 (1,440 s); three diodes and a second routing (372 s);
       -0.117 ns after global routing
     - 2,498
     - -0.046 / 0.076
   * - P1
     - U4 with the pins in lane order (``flow/towstack_rx/io.tcl``)
     - 2,548, 236, 141, 1, 0 (1,295 s); three diodes and a second routing (462 s);
       0.000 ns after global routing
     - 2,408
     - 0.189 / 0.082
   * - U5
     - U4 with timing-driven global routing (``-critical_nets_percentage 10`` in
       ``GLOBAL_ROUTE_ARGS``)
     - stopped; the same 957 mm of global routes and -0.117 ns after global routing
       as U4
     -
     -
   * - L1
     - lower tier, U2's adjustment
     - 539, 21, 19, 0 (340 s)
     - 649
     - 0.485 / 0.035
   * - L2
     - L1 with 55 % utilisation and a density of 0.75
     - 632, 48, 30, 0 (565 s); two diodes and a second routing (187 s)
     - 1,131
     - -0.028 / 0.031
   * - L3
     - lower tier, U4's adjustment
     - 478, 41, 11, 0 (381 s)
     - 677
     - 0.490 / 0.033
   * - L4
     - L3 with 25 % utilisation (222,845 um2)
     - 540, 54, 23, 0 (346 s)
     - 633
     - 0.497 / 0.062
   * - S1
     - slimmer RTL, U4's adjustment
     - 1,697, 155, 103, 0 (707 s); one diode and a second routing (204 s)
     - 1,346
     - 0.328 / 0.093
   * - S2
     - lower tier beside the slimmer RTL, U4's adjustment
     - 551, 35, 16, 0 (226 s)
     - 468
     - 0.378 / 0.078
   * - S3
     - slimmer RTL, the settings as committed (P1's)
     - 1,591, 138, 88, 1, 0 (972 s)
     - 1,417
     - 0.303 / 0.091

The settings as committed are P1's on the upper tier and L3's on the lower one:
0.8 of adjustment on Metal2 and 0.5 on Metal3, none on Metal4 and Metal5, the upper
tier's pins in lane order, nets held to seven loads, and no per-step metrics or IR
drop analysis. Stronger adjustments (U2), more padding (U3), timing-driven global
routing (U5) and another utilisation (L2, L4) did not route faster, and 55 % made the
lower tier slower and missed setup. The router's second iteration took nearly as
long as its first with a tenth of the violations left, so its time follows the
die's cells and pins more than the violations. Each tier's pin access took 29 to
66 s, once in global and once in detailed routing. An antenna repair after routing
(one to three diodes in four of the runs) routes the whole die once more, 3 to 8
minutes on the upper tier. The skipped metrics and IR drop analysis saved about a
minute on the upper tier's last step (89 s before, 28 s in P1 and 35 s in U4). With the
slimmer RTL both tiers took 1,885 CPU s (S2 and S3), 31 CPU minutes, still over the
20 that the bench is allotted.

