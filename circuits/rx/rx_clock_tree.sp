* ------------------------------------------------------------------------------
* rx_clock_tree.sp    balanced 1 to 3 to 9 RX clock tree
* ------------------------------------------------------------------------------
.subckt rx_clock_tree in leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 vdd vss

* Every root-to-pin route is 200 um, the spare's distance from the clock lane:
* 120 um of trunk, 40 um of branch here and 40 um of leaf wire in each lane or
* leaf load. Wires are minimum-width metal, 0.515 Ohm and 0.2 fF per um.

* root, fanout of four into three trunks
X1      in      root    vdd  vss  rx_clkbuf m=10

* trunks, 120 um in three sections
XC10    root    vss     cparasitic c=4f
XR10    root    t0a     Rparasitic r=20.6
XC11    t0a     vss     cparasitic c=8f
XR11    t0a     t0b     Rparasitic r=20.6
XC12    t0b     vss     cparasitic c=8f
XR12    t0b     trunk0  Rparasitic r=20.6
XC13    trunk0  vss     cparasitic c=4f

XC20    root    vss     cparasitic c=4f
XR20    root    t1a     Rparasitic r=20.6
XC21    t1a     vss     cparasitic c=8f
XR21    t1a     t1b     Rparasitic r=20.6
XC22    t1b     vss     cparasitic c=8f
XR22    t1b     trunk1  Rparasitic r=20.6
XC23    trunk1  vss     cparasitic c=4f

XC30    root    vss     cparasitic c=4f
XR30    root    t2a     Rparasitic r=20.6
XC31    t2a     vss     cparasitic c=8f
XR31    t2a     t2b     Rparasitic r=20.6
XC32    t2b     vss     cparasitic c=8f
XR32    t2b     trunk2  Rparasitic r=20.6
XC33    trunk2  vss     cparasitic c=4f

* second stage, fanout of four into three branches each
X20     trunk0  mid0    vdd  vss  rx_clkbuf m=4
X21     trunk1  mid1    vdd  vss  rx_clkbuf m=4
X22     trunk2  mid2    vdd  vss  rx_clkbuf m=4

* branches, 40 um each
XC40    mid0    vss     cparasitic c=4f
XR40    mid0    br0     Rparasitic r=20.6
XC41    br0     vss     cparasitic c=4f
XC42    mid0    vss     cparasitic c=4f
XR42    mid0    br1     Rparasitic r=20.6
XC43    br1     vss     cparasitic c=4f
XC44    mid0    vss     cparasitic c=4f
XR44    mid0    br2     Rparasitic r=20.6
XC45    br2     vss     cparasitic c=4f

XC50    mid1    vss     cparasitic c=4f
XR50    mid1    br3     Rparasitic r=20.6
XC51    br3     vss     cparasitic c=4f
XC52    mid1    vss     cparasitic c=4f
XR52    mid1    br4     Rparasitic r=20.6
XC53    br4     vss     cparasitic c=4f
XC54    mid1    vss     cparasitic c=4f
XR54    mid1    br5     Rparasitic r=20.6
XC55    br5     vss     cparasitic c=4f

XC60    mid2    vss     cparasitic c=4f
XR60    mid2    br6     Rparasitic r=20.6
XC61    br6     vss     cparasitic c=4f
XC62    mid2    vss     cparasitic c=4f
XR62    mid2    br7     Rparasitic r=20.6
XC63    br7     vss     cparasitic c=4f
XC64    mid2    vss     cparasitic c=4f
XR64    mid2    br8     Rparasitic r=20.6
XC65    br8     vss     cparasitic c=4f

* leaf stage, one per lane into its leaf wire and clock pins
X30     br0     leaf0   vdd  vss  rx_clkbuf m=2
X31     br1     leaf1   vdd  vss  rx_clkbuf m=2
X32     br2     leaf2   vdd  vss  rx_clkbuf m=2
X33     br3     leaf3   vdd  vss  rx_clkbuf m=2
X34     br4     leaf4   vdd  vss  rx_clkbuf m=2
X35     br5     leaf5   vdd  vss  rx_clkbuf m=2
X36     br6     leaf6   vdd  vss  rx_clkbuf m=2
X37     br7     leaf7   vdd  vss  rx_clkbuf m=2
X38     br8     leaf8   vdd  vss  rx_clkbuf m=2
.ends rx_clock_tree
