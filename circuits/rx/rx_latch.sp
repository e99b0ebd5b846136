* ------------------------------------------------------------------------------
* rx_latch.sp    retiming latch, transparent while clk is low
* ------------------------------------------------------------------------------
.subckt rx_latch d clk q vdd vss

* clock phases, one inverter load on the clock pin
XP1  clkb     clk      vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN1  clkb     clk      vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP2  clki     clkb     vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN2  clki     clkb     vss  vss  sg13_lv_nmos w=0.4u  l=0.13u

* input stage sized as the master of rx_flop, for the same falling-data speed
XP11 p11      d        vdd  vdd  sg13_lv_pmos w=1.6u  l=0.13u
XP12 qb       clki     p11  vdd  sg13_lv_pmos w=1.6u  l=0.13u
XN12 qb       clkb     n11  vss  sg13_lv_nmos w=0.6u  l=0.13u
XN11 n11      d        vss  vss  sg13_lv_nmos w=0.6u  l=0.13u
XP14 p14      q        vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP15 qb       clkb     p14  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN15 qb       clki     n14  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN14 n14      q        vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* output
XP13 q        qb       vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN13 q        qb       vss  vss  sg13_lv_nmos w=0.8u  l=0.13u
.ends rx_latch
