* ------------------------------------------------------------------------------
* rx_lane.sp    samplers, retiming and 1:8 demultiplexer of one RX lane
* ------------------------------------------------------------------------------
.subckt rx_lane din clk rstb q0 q1 q2 q3 q4 q5 q6 q7 ck4 vdd vss

* leaf wire, 40 um
XC1     clk     vss     cparasitic c=4f
XR1     clk     clkl    Rparasitic r=20.6
XC2     clkl    vss     cparasitic c=4f

* reset leaf wire beside it, from the tree's retimed release
XC3     rstb    vss     cparasitic c=4f
XR2     rstb    rstbl   Rparasitic r=20.6
XC4     rstbl   vss     cparasitic c=4f

* The replica's one-unit leaf drives the rise sampler's data pin (0.6/1.6 um,
* NMOS/PMOS) and a clock inverter (0.5/1 um), 1.1/2.6 um in all. Half of this
* leaf's pins is 0.85/1.7 um: the rise sampler's, the latch's and the divider's
* clock pins at 0.4/0.8 um and the fall clock inverter. This dummy gives the
* two-unit leaf twice the difference.
XN2     vss     clkl    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
XP2     vdd     clkl    vdd  vdd  sg13_lv_pmos w=1.8u  l=0.13u

* data through the replica: drise is din inverted, dfall is din
Xrep    din     drise   dfall   vdd  vss  rx_replica

* Fall sampler clock, loaded like its copy in the replica, which drives the fall
* sampler's data pin: the dummy is that pin less the clock pin.
Xclkf   clkl    clkf    vdd  vss  rx_clkbuf m=1
XN1     vss     clkf    vss  vss  sg13_lv_nmos w=0.2u  l=0.13u   $ 0.6 less 0.4 um
XP1     vdd     clkf    vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ 1.6 less 0.8 um

* samplers
Xrise   drise   clkl    srise   vdd  vss  rx_flop
Xfall   dfall   clkf    sfall   vdd  vss  rx_flop

* Undo the replica's inversion ahead of the latch, which also adds one gate to
* the latch's hold margin against the rise sampler's launch.
Xpol    srise   seven   vdd  vss  rx_clkbuf m=1
Xlatch  seven   clkl    even    vdd  vss  rx_latch

* dividers, 500 MHz from the leaf and 250 MHz from the 500 MHz clock
Xdiv2   clkl    rstbl   c2      c2b     vdd  vss  rx_div2
Xdiv4   c2      rstbl   c4      c4b     vdd  vss  rx_div2

* 500 MHz stage, capturing on leaf rising edges while both streams change on
* falling edges
Xeven   even    c2      c2b     e0      e1      vdd  vss  rx_demux2
Xodd    sfall   c2      c2b     o0      o1      vdd  vss  rx_demux2

* 250 MHz stage; all eight outputs change as c4 falls
Xq0     e0      c4      c4b     q0      q4      vdd  vss  rx_demux2
Xq1     o0      c4      c4b     q1      q5      vdd  vss  rx_demux2
Xq2     e1      c4      c4b     q2      q6      vdd  vss  rx_demux2
Xq3     o1      c4      c4b     q3      q7      vdd  vss  rx_demux2

* word clock to the logic
Xck1    c4      ck4b    vdd  vss  rx_clkbuf m=1
Xck2    ck4b    ck4     vdd  vss  rx_clkbuf m=4
.ends rx_lane
