* ------------------------------------------------------------------------------
* tx_serializer.sp    8:1 tree of retiming 2:1 muxes
* ------------------------------------------------------------------------------
.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b y vdd vss

* 250 MHz stage on ck4b: takes the inputs on the falling edge of ck4, 2 ns after
* they change on its rising edge
Xm4a  d0   d4   ck4b  ck4   m4a  vdd vss tx_mux2
Xm4b  d2   d6   ck4b  ck4   m4b  vdd vss tx_mux2
Xm4c  d1   d5   ck4b  ck4   m4c  vdd vss tx_mux2
Xm4d  d3   d7   ck4b  ck4   m4d  vdd vss tx_mux2

* 500 MHz stage on ck2b: ck4, and with it the 250 MHz outputs, moves on the
* rising edge of ck2, so these capture on its falling edge, about 640 ps after
* their inputs change at tt
Xm2a  m4a  m4b  ck2b  ck2   m2a  vdd vss tx_mux2
Xm2b  m4c  m4d  ck2b  ck2   m2b  vdd vss tx_mux2

* 1 GHz stage on ck1, the edge that also clocks the 500 MHz divider. The divider
* and mux delay after that edge (about 350 ps at tt) is this stage's hold time;
* clocking on ck1b would leave only about 150 ps of setup.
Xm1   m2a  m2b  ck1   ck1b  y    vdd vss tx_mux2
.ends tx_serializer
