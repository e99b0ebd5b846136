* ------------------------------------------------------------------------------
* rx_flop.sp    rising-edge master-slave sampler
* ------------------------------------------------------------------------------
.subckt rx_flop d clk q vdd vss

* Clock phases, one inverter load on the clock pin. clki is the wider phase, as
* it drives the master's 1.6 um PMOS switch; it is drawn as two fingers.
XP1  clkb     clk      vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN1  clkb     clk      vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP2  clki     clkb     vdd  vdd  sg13_lv_pmos w=1.6u  l=0.13u
XN2  clki     clkb     vss  vss  sg13_lv_nmos w=0.8u  l=0.13u

* Master latch, transparent while clk is low. Its PMOS switch closes on clki,
* one inverter after the slave's PMOS switch opens on clkb: a late falling data
* edge still reaches masterb, which sets the falling edge's window. The short
* clki wire of the drawn cell keeps that overlap within the row.
XP11 p11      d        vdd  vdd  sg13_lv_pmos w=1.6u  l=0.13u   $ falling data's stack, against the keeper
XP12 masterb  clki     p11  vdd  sg13_lv_pmos w=1.6u  l=0.13u   $ as the data PMOS, one shared active
XN12 masterb  clkb     n11  vss  sg13_lv_nmos w=0.6u  l=0.13u   $ rising data's window is narrow already
XN11 n11      d        vss  vss  sg13_lv_nmos w=0.6u  l=0.13u
XP13 master   masterb  vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u   $ shares the slave stack's active
XN13 master   masterb  vss  vss  sg13_lv_nmos w=0.8u  l=0.13u   $ master falls as fast as it rises
XP14 p14      master   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP15 masterb  clkb     p14  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN15 masterb  clki     n14  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN14 n14      master   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* slave latch, transparent while clk is high
XP21 p21      master   vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u
XP22 slaveb   clkb     p21  vdd  sg13_lv_pmos w=1.2u  l=0.13u
XN22 slaveb   clki     n21  vss  sg13_lv_nmos w=0.8u  l=0.13u   $ slaveb's wire, q rising
XN21 n21      master   vss  vss  sg13_lv_nmos w=0.8u  l=0.13u
XP24 p24      q        vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP25 slaveb   clki     p24  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN25 slaveb   clkb     n24  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN24 n24      q        vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* output, drives a latch or demux input and the wire to it
XP23 q        slaveb   vdd  vdd  sg13_lv_pmos w=1.6u  l=0.13u
XN23 q        slaveb   vss  vss  sg13_lv_nmos w=0.8u  l=0.13u
.ends rx_flop
