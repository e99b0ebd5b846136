* ------------------------------------------------------------------------------
* tx_div2.sp    master-slave divide by two, no reset
* ------------------------------------------------------------------------------
.subckt tx_div2 clk clkb q qb vdd vss

* Both latches are differential: a clocked inverter drives each side at once and
* a weak cross-coupled pair holds the state, so slave and slaveb switch together
* and q and qb cross without skew.

* master latch, transparent while clk is low
XP1  p1      slave   vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u
XP2  masterb clk     p1   vdd  sg13_lv_pmos w=1.2u  l=0.13u
XN2  masterb clkb    n1   vss  sg13_lv_nmos w=0.6u  l=0.13u
XN1  n1      slave   vss  vss  sg13_lv_nmos w=0.6u  l=0.13u
XP3  p3      slaveb  vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u
XP4  master  clk     p3   vdd  sg13_lv_pmos w=1.2u  l=0.13u
XN4  master  clkb    n3   vss  sg13_lv_nmos w=0.6u  l=0.13u
XN3  n3      slaveb  vss  vss  sg13_lv_nmos w=0.6u  l=0.13u

* master keeper
XP5  master  masterb vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN5  master  masterb vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XP6  masterb master  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN6  masterb master  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* slave latch, transparent while clk is high, sized for the output buffers
XP11 p11     master  vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
XP12 slave   clkb    p11  vdd  sg13_lv_pmos w=2u    l=0.13u
XN12 slave   clk     n11  vss  sg13_lv_nmos w=1u    l=0.13u
XN11 n11     master  vss  vss  sg13_lv_nmos w=1u    l=0.13u
XP13 p13     masterb vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
XP14 slaveb  clkb    p13  vdd  sg13_lv_pmos w=2u    l=0.13u
XN14 slaveb  clk     n13  vss  sg13_lv_nmos w=1u    l=0.13u
XN13 n13     masterb vss  vss  sg13_lv_nmos w=1u    l=0.13u

* slave keeper
XP15 slave   slaveb  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN15 slave   slaveb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XP16 slaveb  slave   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XN16 slaveb  slave   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* output buffers, fanout of four into up to 36 mux clock pins and row wire
XP21 qbi     slave   vdd  vdd  sg13_lv_pmos w=5u    l=0.13u ng=2
XN21 qbi     slave   vss  vss  sg13_lv_nmos w=2.5u  l=0.13u
XP22 qi      slaveb  vdd  vdd  sg13_lv_pmos w=5u    l=0.13u ng=2
XN22 qi      slaveb  vss  vss  sg13_lv_nmos w=2.5u  l=0.13u
XP31 q       qbi     vdd  vdd  sg13_lv_pmos w=20u   l=0.13u ng=8
XN31 q       qbi     vss  vss  sg13_lv_nmos w=10u   l=0.13u ng=4
XP32 qb      qi      vdd  vdd  sg13_lv_pmos w=20u   l=0.13u ng=8
XN32 qb      qi      vss  vss  sg13_lv_nmos w=10u   l=0.13u ng=4
.ends tx_div2
