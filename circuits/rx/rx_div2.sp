* ------------------------------------------------------------------------------
* rx_div2.sp    divide by two with synchronous reset release
* ------------------------------------------------------------------------------
.subckt rx_div2 clk rstb q qb vdd vss

* clock phases, one inverter load on the clock pin
XP1  clkb     clk      vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u  $ the leaf's stand-in pin, kept
XN1  clkb     clk      vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP2  clki     clkb     vdd  vdd  sg13_lv_pmos w=2.4u  l=0.13u  $ clki carries 7 fF of wire across both latches
XN2  clki     clkb     vss  vss  sg13_lv_nmos w=1.2u  l=0.13u

* reset
XP3  rst      rstb     vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN3  rst      rstb     vss  vss  sg13_lv_nmos w=0.4u  l=0.13u

* next state, held at 0 while rstb is low
XP5  p5       state    vdd  vdd  sg13_lv_pmos w=2.4u  l=0.13u  $ series pair, the slowest rise of the loop at 1.6
XP6  next     rst      p5   vdd  sg13_lv_pmos w=2.4u  l=0.13u
XN5  next     state    vss  vss  sg13_lv_nmos w=1.2u  l=0.13u  $ the slowest fall of the loop at 0.4
XN6  next     rst      vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ only holds next, XP6 is off

* master latch, transparent while clk is low
XP11 p11      next     vdd  vdd  sg13_lv_pmos w=2.4u  l=0.13u  $ masterb rose 130 ps after next at 0.8, the widest in the row
XP12 masterb  clki     p11  vdd  sg13_lv_pmos w=2.4u  l=0.13u
XN12 masterb  clkb     n11  vss  sg13_lv_nmos w=1.2u  l=0.13u
XN11 n11      next     vss  vss  sg13_lv_nmos w=1.2u  l=0.13u
XP13 master   masterb  vdd  vdd  sg13_lv_pmos w=1.6u  l=0.13u  $ master runs from the master keeper to the slave
XN13 master   masterb  vss  vss  sg13_lv_nmos w=0.8u  l=0.13u
XP14 p14      master   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP15 masterb  clkb     p14  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN15 masterb  clki     n14  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN14 n14      master   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* slave latch, transparent while clk is high
XP21 p21      master   vdd  vdd  sg13_lv_pmos w=2.4u  l=0.13u  $ slaveb drives the state gate, q and 4 fF of wire
XP22 slaveb   clkb     p21  vdd  sg13_lv_pmos w=2.4u  l=0.13u
XN22 slaveb   clki     n21  vss  sg13_lv_nmos w=1.2u  l=0.13u
XN21 n21      master   vss  vss  sg13_lv_nmos w=1.2u  l=0.13u
XP24 p24      state    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP25 slaveb   clki     p24  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN25 slaveb   clkb     n24  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN24 n24      state    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* The state gate drives the next gate, qb and the slave keeper across the cell.
* Force the state low while rstb is low, whatever the clock does. With the
* master also loaded with 0, the release only takes effect at a clk edge.
XP7  p7       slaveb   vdd  vdd  sg13_lv_pmos w=2.4u  l=0.13u  $ state carries the next gate and qb
XP8  state    rst      p7   vdd  sg13_lv_pmos w=2.4u  l=0.13u
XN7  state    slaveb   vss  vss  sg13_lv_nmos w=1.2u  l=0.13u
XN8  state    rst      vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ only holds state, XP8 is off

* q into the next divider's and two demux clk pins, qb into two clkb pins
XP31 q        slaveb   vdd  vdd  sg13_lv_pmos w=1.6u  l=0.13u
XN31 q        slaveb   vss  vss  sg13_lv_nmos w=0.8u  l=0.13u
XP32 qb       state    vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u  $ lighter load, and less on state
XN32 qb       state    vss  vss  sg13_lv_nmos w=0.6u  l=0.13u
.ends rx_div2
