* ------------------------------------------------------------------------------
* tx_clock_lane.sp    forwarded clock lane: Q-clocked 1010 source and driver
* ------------------------------------------------------------------------------
.subckt tx_clock_lane ckq ckqb pad vdd vdrv vss

* Same final mux as a data lane, so the 1010 edges follow Q as the data edges
* follow I
Xm1   vdd  vss  ckq  ckqb  serial  vdd vss tx_mux2
Xdrv  serial pad vdd vdrv vss tx_driver
.ends tx_clock_lane
