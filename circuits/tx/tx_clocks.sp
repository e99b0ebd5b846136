* ------------------------------------------------------------------------------
* tx_clocks.sp    shared clock buffers and divider chain
* ------------------------------------------------------------------------------
.subckt tx_clocks ini inib inq inqb ck1 ck1b ckq ckqb ck2 ck2b ck4 ck4b vdd vss

* I and Q buffers
XbufI  ini  inib  ck1  ck1b  vdd vss tx_clkbuf
XbufQ  inq  inqb  ckq  ckqb  vdd vss tx_clkbuf

* dividers: 500 MHz on ck1, 250 MHz on ck2
Xdiv1  ck1  ck1b  ck2  ck2b  vdd vss tx_div2
Xdiv2  ck2  ck2b  ck4  ck4b  vdd vss tx_div2

* Q dummy: the clock-pin gates that Xdiv1 puts on ck1 and ck1b
XPd1   vdd  ckq   vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u m=2
XNd1   vss  ckq   vss  vss  sg13_lv_nmos w=1u    l=0.13u m=2
XPd2   vdd  ckqb  vdd  vdd  sg13_lv_pmos w=2u    l=0.13u m=2
XNd2   vss  ckqb  vss  vss  sg13_lv_nmos w=0.6u  l=0.13u m=2
.ends tx_clocks
