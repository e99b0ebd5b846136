* ------------------------------------------------------------------------------
* rx_demux2.sp    1:2 demultiplexer stage, both outputs change as clk falls
* ------------------------------------------------------------------------------
.subckt rx_demux2 d clk clkb q0 q1 vdd vss

* clk phases, shared by the even flop and its retiming latch. While cki lags ckb,
* the masters' and the slave's PMOS switches are on together and a falling d
* runs through, so cki's inverter is the wider one, drawn as two fingers.
XP1  ckb      clk      vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN1  ckb      clk      vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP2  cki      ckb      vdd  vdd  sg13_lv_pmos w=1.6u  l=0.13u   $ three latches' phase and its wire
XN2  cki      ckb      vss  vss  sg13_lv_nmos w=0.8u  l=0.13u

* clkb phases, sized as clk's
XP3  cknb     clkb     vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN3  cknb     clkb     vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP4  ckni     cknb     vdd  vdd  sg13_lv_pmos w=1.6u  l=0.13u
XN4  ckni     cknb     vss  vss  sg13_lv_nmos w=0.8u  l=0.13u

* even flop on clk rising: master, transparent while clk is low
XP11 p11      d        vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XP12 m0b      cki      p11  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN12 m0b      ckb      n11  vss  sg13_lv_nmos w=1.0u  l=0.13u
XN11 n11      d        vss  vss  sg13_lv_nmos w=1.0u  l=0.13u
XP13 m0       m0b      vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN13 m0       m0b      vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP14 p14      m0       vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP15 m0b      ckb      p14  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN15 m0b      cki      n14  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN14 n14      m0       vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* even flop: slave, transparent while clk is high
XP21 p21      m0       vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XP22 s0b      ckb      p21  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN22 s0b      cki      n21  vss  sg13_lv_nmos w=0.4u  l=0.13u
XN21 n21      m0       vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP23 s0       s0b      vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u
XN23 s0       s0b      vss  vss  sg13_lv_nmos w=0.6u  l=0.13u
XP24 p24      s0       vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP25 s0b      cki      p24  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN25 s0b      ckb      n24  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN24 n24      s0       vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* Retime the even bit by a latch transparent while clk is low, so q0 moves with
* q1 on clk falling. It closes on the edge that launches s0, so the flop's
* clock-to-q is its hold margin.
XP31 p31      s0       vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XP32 q0b      cki      p31  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN32 q0b      ckb      n31  vss  sg13_lv_nmos w=1.0u  l=0.13u
XN31 n31      s0       vss  vss  sg13_lv_nmos w=1.0u  l=0.13u
XP33 q0       q0b      vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN33 q0       q0b      vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP34 p34      q0       vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP35 q0b      ckb      p34  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN35 q0b      cki      n34  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN34 n34      q0       vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* odd flop on clkb rising: master, transparent while clkb is low
XP41 p41      d        vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XP42 m1b      ckni     p41  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN42 m1b      cknb     n41  vss  sg13_lv_nmos w=1.0u  l=0.13u
XN41 n41      d        vss  vss  sg13_lv_nmos w=1.0u  l=0.13u
XP43 m1       m1b      vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN43 m1       m1b      vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP44 p44      m1       vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP45 m1b      cknb     p44  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN45 m1b      ckni     n44  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN44 n44      m1       vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* odd flop: slave, transparent while clkb is high
XP51 p51      m1       vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XP52 s1b      cknb     p51  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN52 s1b      ckni     n51  vss  sg13_lv_nmos w=0.4u  l=0.13u
XN51 n51      m1       vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP53 q1       s1b      vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u
XN53 q1       s1b      vss  vss  sg13_lv_nmos w=0.6u  l=0.13u
XP54 p54      q1       vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP55 s1b      ckni     p54  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN55 s1b      cknb     n54  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN54 n54      q1       vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
.ends rx_demux2
