Clock lane's code moved by 4 LSB at ss_hot
==========================================

1 Run
-----

``make r8`` runs ``python3 -m sim.lane --corner ss_hot --clock-code-offset 4 --extracted
--dir build/lane/r8``. The lane bench finds the codes as in every run (front end at
typical, the logic's calibration on the model: code 15 for all four front ends), then
gives the clock lane code 19 and keeps d3 at 15. It compares the lane with the link
model on the block runs at ss_hot, and the model's duty-cycle term takes the clock
lane's threshold moved by 4 trim steps of the corner. It is a recorded run, not a CI
bench. Two runs are recorded. The first (sections 2 and 3) was made on the schematic
with estimated wire loads, the tier rails of the lane bench and the front end with the
ladder-tap trim, before ``--extracted`` existed. Its reference is the plain ss_hot lane
run (``build/lane/ss_hot``, code 15 on both). The second (section 5) was made on the
front end's extraction with the model's term corrected as section 5 describes.

2 Results
---------

The figures of both runs and the model's are given below. The clock high time is taken
at d3's leaf clock pin (``xrx.clkl``), the node where the block runs time the tree.

.. list-table::
   :header-rows: 1

   * - Figure
     - code 15 (transistors)
     - code 19 (transistors)
     - change (transistors)
     - change (model)
   * - clock lane threshold (mV)
     -
     -
     -
     - +13.38 (4 steps of 3.345)
   * - leaf clock high time (ps)
     - 491.9
     - 542.4
     - +50.5
     - +35.3 (501.3 to 536.6)
   * - rising sampler margin (ps)
     - 161.5
     - 137.8
     - -23.7
     - -17.5 (163.6 to 146.1)
   * - falling sampler margin (ps)
     - 152.9
     - 179.9
     - +26.9
     - +17.8 (165.3 to 183.0)
   * - rising sampler place (ps)
     - -25.7
     - -49.5
     - -23.8
     -
   * - falling sampler place (ps)
     - -36.8
     - -9.6
     - +27.1
     -
   * - bit errors / bits compared
     - 0 / 128
     - 0 / 128
     -
     -

With code 19 the model's margins are 146.1 and 183.0 ps against 137.8 and 179.9 ps on
transistors, errors of 6.0 % and 1.8 %, inside the 20 % that the model's rows allow.
Eye height and width do not change with the clock lane's code (526.3 mV, 432.7 ps).

3 Finding
---------

The model's duty-cycle term is about 30 % small. It moves each clock edge by the
threshold change over the clock's slope at the pad (0.75 mV/ps rising, 0.76 falling),
17.5 to 17.8 ps for 13.4 mV. On transistors each edge moved 23.8 to 27.1 ps, about
0.53 mV/ps. The design review's estimate of 0.65 mV/ps at ss_hot lies between the two.
At 0.53 mV/ps the 15 ps that the plan allows each clock edge holds a residual
clock-lane offset of about 8 mV at ss_hot, not the 10 mV the plan derived. No limit
changes. The sampling margins stay positive with 4 LSB moved (137.8 ps at worst).
Section 4 finds the cause, section 5 corrects the model's term and section 6 holds the
allocation against each corner's own slope.

4 Cause
-------

The clock edge bench (``python3 -m sim.clock_edge``, ``make clock-edge``, outside CI)
runs the block bench's clock row three times in one deck. Each row holds the driver,
four channel paths and four extracted front ends, with the clock lane toggling at 1 GHz
at code 11, 15 or 19 and the data lanes at 15, the code found at typical. A DC sweep of
the pad with cal low gives each code's threshold, and the transient gives the clock
lane's dout edges. The transistors' slope is the threshold change over the dout edge
shift, each edge paired with the nearest edge of the other code. The bench also takes
each stage's slope where it crosses the level that its static transfer gives at the
threshold, divided by its static gain from the pad. The stages are the amplifier output
(outp less outn) and the converter's input pair into its diodes (conv_n less conv_p).
The figures below come from one run on the extracted front end (``python3 -m
sim.clock_edge --dir build/clock_edge/final``, 283 CPU seconds in ngspice). The
transistors' slope is that from code 11 to code 19, about 27 to 30 mV. The threshold
sweep keeps ngspice's default solver, since under KLU it met a singular matrix at an
inner node of the trim tree at ss_cold. The block runs of section 5 take the threshold
change from the trim step instead and add no sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - pad (mV/ps)
     - amplifier output over its gain (mV/ps)
     - converter's diodes over their gain (mV/ps)
     - transistors, dout shift (mV/ps)
     - static gain, amplifier / diodes
   * - tt
     - 1.151 / 1.131
     - 0.838 / 1.017
     - 0.686 / 0.802
     - 0.757 / 0.852
     - 2.92 / 4.48
   * - ss_hot
     - 0.754 / 0.751
     - 0.588 / 0.682
     - 0.467 / 0.544
     - 0.500 / 0.536
     - 2.57 / 4.05
   * - ss_cold
     - 1.246 / 1.294
     - 0.812 / 1.101
     - 0.659 / 0.701
     - 0.741 / 0.980
     - 3.06 / 4.64
   * - ff_hot
     - 0.971 / 0.933
     - 0.783 / 0.807
     - 0.684 / 0.705
     - 0.679 / 0.654
     - 2.24 / 3.71
   * - ff_cold
     - 1.691 / 1.661
     - 1.126 / 1.395
     - 0.978 / 1.042
     - 1.084 / 1.268
     - 3.19 / 4.87

Each pair is the rising and the falling edge. A threshold change moves the dout edges by
itself over a slope 24 to 41 % below the pad's, at every corner. The edge slows on its
way to the decision, and the pad's slope is the wrong one for the term. The amplifier's
pole, the cause the finding named, accounts for 64 to 93 % of the difference on the
rising edges and 32 to 68 % on the falling edges. The converter's input pair slows the
edge further. Referred through its diodes' static gain, its slope comes within 11 % of
the transistors' on the rising edges and within 29 % on the falling ones, on either
side, and the stages after the diodes were not taken apart. The slopes from code 15 to
11 and from 15 to 19 differ by at most 7 % at any corner, so the shift is close to
linear over these 27 mV.

5 The model's term
------------------

The block runs of the model and the lane now hold two more clock rows in the link deck,
with the clock lane's code 4 below and 4 above the code found. The threshold between them
is 8 trim steps of the corner, and the mean shift of the settled dout edges between the
two rows gives the slope where the converter decides, per edge
(``clock_edge_slope_rise_mv_per_ps`` and ``clock_edge_slope_fall_mv_per_ps``). The model
places each clock edge at the pad's crossing of the threshold that the converter's delay
was measured at, which the pad's slope gives, and moves it by a clock-lane threshold
apart from that one over the edge's slope where the converter decides. The duty-cycle
term on each clock edge is ``(V_th - V_mid)`` over that slope, and the lane's run with
the clock lane's code moved uses the same term. The model bench at ss_hot gives 0.497
and 0.532 mV/ps, within 1 % of the clock edge bench's figures, and at tt 0.758 and
0.854 mV/ps.

The run of ``make r8`` on the extracted front end (``build/lane/r8``, 724 CPU seconds)
and its reference, the plain lane at ss_hot on the extraction (``python3 -m sim.lane
--corner ss_hot --extracted --dir build/lane/ss_hot_extracted``, 726 CPU seconds), gave
the figures below. The former model's column takes the pad's slopes of the same block
runs (0.757 and 0.760 mV/ps) in place of the new ones, with the same figures otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - code 15 (transistors)
     - code 19 (transistors)
     - change (transistors)
     - change (model, pad's slope)
     - change (model, slope at the decision)
   * - clock lane threshold (mV)
     -
     -
     -
     - +13.38
     - +13.38 (4 steps of 3.344)
   * - leaf clock high time (ps)
     - 498.3
     - 551.3
     - +53.0
     - +35.3 (505.6 to 540.8)
     - +52.0 (505.6 to 557.6)
   * - rising sampler margin (ps)
     - 151.2
     - 126.3
     - -24.9
     - -17.6 (154.8 to 137.2)
     - -25.1 (154.8 to 129.7)
   * - falling sampler margin (ps)
     - 148.9
     - 177.0
     - +28.1
     - +17.7 (160.8 to 178.4)
     - +26.9 (160.8 to 187.7)
   * - rising sampler place (ps)
     - -31.6
     - -56.6
     - -25.0
     -
     -
   * - falling sampler place (ps)
     - -36.0
     - -8.2
     - +27.8
     -
     -
   * - bit errors / bits compared
     - 0 / 128
     - 0 / 128
     -
     -
     -

The model's change of the leaf's high time is now 2 % below the transistors', against 33
% below with the pad's slope, and each edge's shift is within 4 % of the sampling
place's move. The agreement figures of the r8 run are 6.91 % on the eye (unchanged) and
6.04 % on the worse sampler's margin (the falling one), where the pad's slope gave 8.7 %
(the rising one, 137.2 against 126.3 ps). The plain lane gives 6.91 % and 7.99 %, the CI
run's figures, since a clock-lane threshold at the code found moves nothing. The model
bench (``signoff sim signoff/towstack.toml model --corner tt,ss_hot --out
build/sim_model -j 1``, 159 CPU seconds a corner) gives the eye and margins of the CI
run within 0.3 ps (796.71 mV, 184.47 and 187.76 ps at tt, 541.73 mV, 154.83 and 160.76
ps at ss_hot), which the added rows move only through the deck's shared time steps. Its
duty-cycle term on each clock edge grows from -2.54 to -3.63 ps at tt and from -2.52 to
-3.71 ps at ss_hot.

6 Allocation at each corner
---------------------------

The architecture allows the residual clock-lane offset to move each clock edge by at
most 15 ps at ss_hot, where the edge is slowest. The shift at each corner is the worst
residual after trim at that corner plus the 2.5 mV that the upper tier's lower vdrv
takes off the reference, over that corner's slowest edge. The residuals come from the
frontend bench on the extracted layout in the CI run on commit c6734c9 (worst of 30
samples), and the slope is the smallest of the four one-sided figures of section 4
(rising and falling, code 15 to 11 and 15 to 19). The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - residual after trim (mV)
     - with the tier drop (mV)
     - slowest edge (mV/ps)
     - shift of each clock edge (ps)
     - allowed (ps)
   * - tt
     - 3.70
     - 6.20
     - 0.749
     - 8.3
     - 15
   * - ss_hot
     - 4.36
     - 6.86
     - 0.493
     - 13.9
     - 15
   * - ss_cold
     - 2.37
     - 4.87
     - 0.718
     - 6.8
     - 15
   * - ff_hot
     - 6.13
     - 8.63
     - 0.642
     - 13.4
     - 15
   * - ff_cold
     - 4.87
     - 7.37
     - 1.075
     - 6.9
     - 15

Every corner holds the 15 ps. ss_hot is the worst at 13.9 ps, and ff_hot, with the
largest residual, moves each edge 13.4 ps at its own slope of 0.642 mV/ps, not the 16 ps
that the ss_hot slope of the schematic run gave. At ss_hot's slowest slope the 15 ps
hold a residual of 4.9 mV before the tier drop, 0.5 mV above the worst sample. No
circuit and no limit changed.
