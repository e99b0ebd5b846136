* ------------------------------------------------------------------------------
* rx_clock_tree.sp    RX clock tree and retimed divider release
* ------------------------------------------------------------------------------
.subckt rx_clock_tree in rstb leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8
+ rstb0 rstb1 rstb2 rstb3 rstb4 rstb5 rstb6 rstb7 rstb8 vdd vss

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

* ------------------------------------------------------------------------------
* Divider release
* ------------------------------------------------------------------------------
* rstb comes from the logic on sb_clk. Two kit flops with asynchronous clear
* retime its release on the root's rising edge, which reaches every leaf as its
* rising edge two stages later. The release then arrives at the dividers a flop
* delay after a leaf edge, and they all start on the next one. The replica's
* root carries half of the flops' clock-pin load.
XS1     sync    syncb   root    vdd     rstb    vdd  vss  sg13g2_dfrbp_1
XS2     synced  syncedb root    sync    rstb    vdd  vss  sg13g2_dfrbp_2

* Root stage of the reset. It takes the flop's faster output, Q_N, and keeps
* the trunks' 80 fF off the flop, whose delay sets the release's place.
X70     syncedb rroot   vdd  vss  rx_clkbuf m=8

* reset trunks beside the clock's, 120 um each
XC70    rroot   vss     cparasitic c=4f
XR70    rroot   u0a     Rparasitic r=20.6
XC71    u0a     vss     cparasitic c=8f
XR71    u0a     u0b     Rparasitic r=20.6
XC72    u0b     vss     cparasitic c=8f
XR72    u0b     rtrunk0 Rparasitic r=20.6
XC73    rtrunk0 vss     cparasitic c=4f

XC74    rroot   vss     cparasitic c=4f
XR74    rroot   u1a     Rparasitic r=20.6
XC75    u1a     vss     cparasitic c=8f
XR75    u1a     u1b     Rparasitic r=20.6
XC76    u1b     vss     cparasitic c=8f
XR76    u1b     rtrunk1 Rparasitic r=20.6
XC77    rtrunk1 vss     cparasitic c=4f

XC78    rroot   vss     cparasitic c=4f
XR78    rroot   u2a     Rparasitic r=20.6
XC79    u2a     vss     cparasitic c=8f
XR79    u2a     u2b     Rparasitic r=20.6
XC80    u2b     vss     cparasitic c=8f
XR80    u2b     rtrunk2 Rparasitic r=20.6
XC81    rtrunk2 vss     cparasitic c=4f

* second stage, into three branches each
X80     rtrunk0 rmid0   vdd  vss  rx_clkbuf m=4
X81     rtrunk1 rmid1   vdd  vss  rx_clkbuf m=4
X82     rtrunk2 rmid2   vdd  vss  rx_clkbuf m=4

* reset branches, 40 um each
XC90    rmid0   vss     cparasitic c=4f
XR90    rmid0   rbr0    Rparasitic r=20.6
XC91    rbr0    vss     cparasitic c=4f
XC92    rmid0   vss     cparasitic c=4f
XR92    rmid0   rbr1    Rparasitic r=20.6
XC93    rbr1    vss     cparasitic c=4f
XC94    rmid0   vss     cparasitic c=4f
XR94    rmid0   rbr2    Rparasitic r=20.6
XC95    rbr2    vss     cparasitic c=4f

XC96    rmid1   vss     cparasitic c=4f
XR96    rmid1   rbr3    Rparasitic r=20.6
XC97    rbr3    vss     cparasitic c=4f
XC98    rmid1   vss     cparasitic c=4f
XR98    rmid1   rbr4    Rparasitic r=20.6
XC99    rbr4    vss     cparasitic c=4f
XC100   rmid1   vss     cparasitic c=4f
XR100   rmid1   rbr5    Rparasitic r=20.6
XC101   rbr5    vss     cparasitic c=4f

XC102   rmid2   vss     cparasitic c=4f
XR102   rmid2   rbr6    Rparasitic r=20.6
XC103   rbr6    vss     cparasitic c=4f
XC104   rmid2   vss     cparasitic c=4f
XR104   rmid2   rbr7    Rparasitic r=20.6
XC105   rbr7    vss     cparasitic c=4f
XC106   rmid2   vss     cparasitic c=4f
XR106   rmid2   rbr8    Rparasitic r=20.6
XC107   rbr8    vss     cparasitic c=4f

* leaf stage, one per lane into its reset leaf wire and two divider pins
X90     rbr0    rstb0   vdd  vss  rx_clkbuf m=2
X91     rbr1    rstb1   vdd  vss  rx_clkbuf m=2
X92     rbr2    rstb2   vdd  vss  rx_clkbuf m=2
X93     rbr3    rstb3   vdd  vss  rx_clkbuf m=2
X94     rbr4    rstb4   vdd  vss  rx_clkbuf m=2
X95     rbr5    rstb5   vdd  vss  rx_clkbuf m=2
X96     rbr6    rstb6   vdd  vss  rx_clkbuf m=2
X97     rbr7    rstb7   vdd  vss  rx_clkbuf m=2
X98     rbr8    rstb8   vdd  vss  rx_clkbuf m=2
.ends rx_clock_tree
