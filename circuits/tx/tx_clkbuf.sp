* ------------------------------------------------------------------------------
* tx_clkbuf.sp    1 GHz clock pair buffer for the final muxes
* ------------------------------------------------------------------------------
.subckt tx_clkbuf in inb out outb vdd vss

* input stage, light load on the 100 Ohm source
XP1  mid     in      vdd  vdd  sg13_lv_pmos w=3u    l=0.13u
XN1  mid     in      vss  vss  sg13_lv_nmos w=1.5u  l=0.13u
XP2  midb    inb     vdd  vdd  sg13_lv_pmos w=3u    l=0.13u
XN2  midb    inb     vss  vss  sg13_lv_nmos w=1.5u  l=0.13u

* Cross-couple the midpoints so that the pair stays complementary when its two
* input edges are skewed.
XP3  mid     midb    vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN3  mid     midb    vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP4  midb    mid     vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN4  midb    mid     vss  vss  sg13_lv_nmos w=0.4u  l=0.13u

* output stage, fanout of four into ten mux clock pins and row wire
XP5  out     mid     vdd  vdd  sg13_lv_pmos w=12u   l=0.13u ng=4
XN5  out     mid     vss  vss  sg13_lv_nmos w=6u    l=0.13u ng=2
XP6  outb    midb    vdd  vdd  sg13_lv_pmos w=12u   l=0.13u ng=4
XN6  outb    midb    vss  vss  sg13_lv_nmos w=6u    l=0.13u ng=2
.ends tx_clkbuf
