Clock lane's code moved by 4 LSB at ss_hot
==========================================

1 Run
-----

``make r8`` runs ``python3 -m sim.lane --corner ss_hot --clock-code-offset 4 --dir
build/lane/r8``. The lane bench finds the codes as in every run (front end at typical,
the logic's calibration on the model: code 15 for all four front ends), then gives the
clock lane code 19 and keeps d3 at 15. It compares the lane with the link model on the
block runs at ss_hot, and the model's duty-cycle term takes the clock lane's threshold
moved by 4 trim steps of the corner. The run below was made on the schematic with
estimated wire loads, the tier rails of the lane bench and the front end with the
ladder-tap trim. Its reference is the plain ss_hot lane run (``build/lane/ss_hot``, code
15 on both). It is a recorded run, not a CI bench.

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
0.53 mV/ps. A likely cause is the amplifier's pole: the edge reaches the converter
slower than it crosses at the pad, so a threshold change referred to the input moves the
crossing by more than the pad's slope suggests. This was not checked by a run of its
own. The design review's estimate of 0.65 mV/ps at ss_hot lies between the two. At 0.53 mV/ps the
15 ps that the plan allows each clock edge holds a residual clock-lane offset of about
8 mV at ss_hot, not the 10 mV the plan derived. The model's term would need the
input-referred slope at the amplifier output to track the transistors. No limit
changes. The sampling margins stay positive with 4 LSB moved (137.8 ps at worst).
