* ------------------------------------------------------------------------------
* tx_clkload.sp    clock-pin gate load of one tx_mux2
* ------------------------------------------------------------------------------
.subckt tx_clkload ck ckb vdd vss

* Each device copies one clocked device of tx_mux2 with its channel tied to the
* rail that the mux device switches from, so it takes the same gate charge.

* ck pin
XP1  vdd  ck   vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u m=2
XP2  vdd  ck   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XP3  vdd  ck   vdd  vdd  sg13_lv_pmos w=1.6u  l=0.13u
XN1  vss  ck   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u m=2
XN2  vss  ck   vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XN3  vss  ck   vss  vss  sg13_lv_nmos w=0.8u  l=0.13u

* ckb pin
XP11 vdd  ckb  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u m=2
XP12 vdd  ckb  vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XP13 vdd  ckb  vdd  vdd  sg13_lv_pmos w=1.6u  l=0.13u
XN11 vss  ckb  vss  vss  sg13_lv_nmos w=0.4u  l=0.13u m=2
XN12 vss  ckb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XN13 vss  ckb  vss  vss  sg13_lv_nmos w=0.8u  l=0.13u
.ends tx_clkload
