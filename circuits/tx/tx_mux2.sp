* ------------------------------------------------------------------------------
* tx_mux2.sp    retiming 2:1 multiplexer for the 8:1 tree
* ------------------------------------------------------------------------------
.subckt tx_mux2 d0 d1 clk clkb y vdd vss

* d0 latch, transparent while clk is low; 2:1 P to N, clocked keeper at 0.3u
XP1  p1      d0      vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XP2  hold0b  clk     p1   vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN2  hold0b  clkb    n1   vss  sg13_lv_nmos w=0.4u  l=0.13u
XN1  n1      d0      vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP3  hold0   hold0b  vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN3  hold0   hold0b  vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP4  p4      hold0   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP5  hold0b  clkb    p4   vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN5  hold0b  clk     n4   vss  sg13_lv_nmos w=0.3u  l=0.13u
XN4  n4      hold0   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* d1 master latch, transparent while clk is low
XP11 p11     d1      vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XP12 master1b clk    p11  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN12 master1b clkb   n11  vss  sg13_lv_nmos w=0.4u  l=0.13u
XN11 n11     d1      vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP13 master1 master1b vdd vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN13 master1 master1b vss vss  sg13_lv_nmos w=0.4u  l=0.13u
XP14 p14     master1 vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP15 master1b clkb   p14  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN15 master1b clk    n14  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN14 n14     master1 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* d1 slave latch, transparent while clk is high
XP21 p21     master1b vdd vdd  sg13_lv_pmos w=0.8u  l=0.13u
XP22 hold1   clkb    p21  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN22 hold1   clk     n21  vss  sg13_lv_nmos w=0.4u  l=0.13u
XN21 n21     master1b vss vss  sg13_lv_nmos w=0.4u  l=0.13u
XP23 hold1b  hold1   vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN23 hold1b  hold1   vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP24 p24     hold1b  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP25 hold1   clk     p24  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN25 hold1   clkb    n24  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN24 n24     hold1b  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* select: hold0 while clk is high, hold1 while clk is low; twice the latch
* width to turn yb within a few tens of ps of the clock edge
XP31 p31     hold0   vdd  vdd  sg13_lv_pmos w=1.6u  l=0.13u
XP32 yb      clkb    p31  vdd  sg13_lv_pmos w=1.6u  l=0.13u
XN32 yb      clk     n31  vss  sg13_lv_nmos w=0.8u  l=0.13u
XN31 n31     hold0   vss  vss  sg13_lv_nmos w=0.8u  l=0.13u
XP41 p41     hold1   vdd  vdd  sg13_lv_pmos w=1.6u  l=0.13u
XP42 yb      clk     p41  vdd  sg13_lv_pmos w=1.6u  l=0.13u
XN42 yb      clkb    n41  vss  sg13_lv_nmos w=0.8u  l=0.13u
XN41 n41     hold1   vss  vss  sg13_lv_nmos w=0.8u  l=0.13u

* output, drives the next stage or the predriver
XP51 y       yb      vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
XN51 y       yb      vss  vss  sg13_lv_nmos w=1u    l=0.13u
.ends tx_mux2
