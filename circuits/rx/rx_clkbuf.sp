* ------------------------------------------------------------------------------
* rx_clkbuf.sp    inverting stage of the RX clock tree and replica
* ------------------------------------------------------------------------------
.subckt rx_clkbuf in out vdd vss scale=1

* unit of 1u over 0.5u for equal rise and fall, widened by scale
XP1  out  in  vdd  vdd  sg13_lv_pmos w={scale*1u}    l=0.13u
XN1  out  in  vss  vss  sg13_lv_nmos w={scale*0.5u}  l=0.13u
.ends rx_clkbuf
