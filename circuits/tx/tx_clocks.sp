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

* Q dummy: a second tx_div2 on ckq and ckqb, its outputs left open, so that Q
* carries the divider's clock pins and their drawn wiring as I does. Gate-only
* copies would leave out that wiring. A divider without reset cannot be held
* still, so it toggles; its open outputs keep the cost to its own nodes.
Xdivq  ckq  ckqb  dq   dqb  vdd vss tx_div2
.ends tx_clocks
