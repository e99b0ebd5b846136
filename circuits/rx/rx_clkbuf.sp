* ------------------------------------------------------------------------------
* rx_clkbuf.sp    unit inverting stage of the RX clock tree and replica
* ------------------------------------------------------------------------------
.subckt rx_clkbuf in out vdd vss

* One drawn size. Stages take m of it: the tree 10, 4 and 2, the half-scale
* replica 5, 2 and 1, which the unit must still divide at the kit's widths.
XP1  out  in  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u  $ twice the NMOS for equal rise and fall
XN1  out  in  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u  $ the smallest stage, the replica's leaf, is one unit
.ends rx_clkbuf
