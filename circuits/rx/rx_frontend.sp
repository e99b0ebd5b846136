* ------------------------------------------------------------------------------
* rx_frontend.sp    pad amplifier, trim, cal switch and CMOS converter
* ------------------------------------------------------------------------------
.subckt rx_frontend pad vdd vdrv vss cal trim4 trim3 trim2 trim1 trim0 outp outn dout

* control complements
XNcal      calb        cal         vss       vss       sg13_lv_nmos w=0.3u  l=0.13u
XPcal      calb        cal         vdd       vdd       sg13_lv_pmos w=0.6u  l=0.13u
XNtrim4    trimb4      trim4       vss       vss       sg13_lv_nmos w=0.3u  l=0.13u
XPtrim4    trimb4      trim4       vdd       vdd       sg13_lv_pmos w=0.6u  l=0.13u
XNtrim3    trimb3      trim3       vss       vss       sg13_lv_nmos w=0.3u  l=0.13u
XPtrim3    trimb3      trim3       vdd       vdd       sg13_lv_pmos w=0.6u  l=0.13u
XNtrim2    trimb2      trim2       vss       vss       sg13_lv_nmos w=0.3u  l=0.13u
XPtrim2    trimb2      trim2       vdd       vdd       sg13_lv_pmos w=0.6u  l=0.13u
XNtrim1    trimb1      trim1       vss       vss       sg13_lv_nmos w=0.3u  l=0.13u
XPtrim1    trimb1      trim1       vdd       vdd       sg13_lv_pmos w=0.6u  l=0.13u
XNtrim0    trimb0      trim0       vss       vss       sg13_lv_nmos w=0.3u  l=0.13u
XPtrim0    trimb0      trim0       vdd       vdd       sg13_lv_pmos w=0.6u  l=0.13u

* reference at vdrv/2, 10 uA
XRrefhigh  vdrv        ref         vss                 rppd         w=0.5u  l=38u   b=0
XRreflow   ref         vss         vss                 rppd         w=0.5u  l=38u   b=0
XCref      ref         vss                             cap_cmim     w=30u   l=30u          $ holds the pair's kickback to 8 mV pk-pk

* cal switch
* NMOS only: the pad stays below 0.42 V, where a PMOS switch would not conduct.
XNsignal   pad_gate    calb        pad       vss       sg13_lv_nmos w=6u    l=0.13u        $ costs 11 % of the bandwidth
XNtie      pad_gate    cal         ref       vss       sg13_lv_nmos w=0.5u  l=0.13u

* bias
XPbias     bias        bias        vdd       vdd       sg13_lv_pmos w=5.2u  l=0.5u  ng=13  $ one finger is a trim unit
XRbias     bias        vss         vss                 rppd         w=0.5u  l=46u   b=0    $ 26 uA

* input pair
XPtail     tail        bias        vdd       vdd       sg13_lv_pmos w=83.2u l=0.5u  ng=16  $ 340 uA
XPpad      outn        pad_gate    tail      vdd       sg13_lv_pmos w=24u   l=0.2u  ng=4   $ 1.4 mV offset sigma
XPref      outp        ref         tail      vdd       sg13_lv_pmos w=24u   l=0.2u  ng=4
XRoutp     outp        vss         vss                 rppd         w=1u    l=7.5u  b=0    $ common mode near 0.4 V
XRoutn     outn        vss         vss                 rppd         w=1u    l=7.5u  b=0

* trim units, 2 uA each
XPunit0    cell0       bias        vdd       vdd       sg13_lv_pmos w=0.4u  l=0.5u  m=1
XPunit1    cell1       bias        vdd       vdd       sg13_lv_pmos w=0.4u  l=0.5u  m=2
XPunit2    cell2       bias        vdd       vdd       sg13_lv_pmos w=0.4u  l=0.5u  m=4
XPunit3    cell3       bias        vdd       vdd       sg13_lv_pmos w=0.4u  l=0.5u  m=8
XPunit4    cell4       bias        vdd       vdd       sg13_lv_pmos w=0.4u  l=0.5u  m=16

* trim steering
* A higher code raises the pad threshold 2.6 mV a step: while dout is high in cal mode, the code must go up.
XPsteern0  outn        trimb0      cell0     vdd       sg13_lv_pmos w=0.3u  l=0.13u
XPsteerp0  outp        trim0       cell0     vdd       sg13_lv_pmos w=0.3u  l=0.13u
XPsteern1  outn        trimb1      cell1     vdd       sg13_lv_pmos w=0.3u  l=0.13u
XPsteerp1  outp        trim1       cell1     vdd       sg13_lv_pmos w=0.3u  l=0.13u
XPsteern2  outn        trimb2      cell2     vdd       sg13_lv_pmos w=0.3u  l=0.13u
XPsteerp2  outp        trim2       cell2     vdd       sg13_lv_pmos w=0.3u  l=0.13u
XPsteern3  outn        trimb3      cell3     vdd       sg13_lv_pmos w=0.6u  l=0.13u
XPsteerp3  outp        trim3       cell3     vdd       sg13_lv_pmos w=0.6u  l=0.13u
XPsteern4  outn        trimb4      cell4     vdd       sg13_lv_pmos w=1.2u  l=0.13u
XPsteerp4  outp        trim4       cell4     vdd       sg13_lv_pmos w=1.2u  l=0.13u

* converter
* The pair's bodies sit on its tail node for a lower threshold, as its inputs sit near 0.4 V. Even so
* the current source keeps only 0.14 V and runs in triode, so its current follows that headroom.
XPconvtail conv_tail   bias        vdd       vdd       sg13_lv_pmos w=31.2u l=0.5u  ng=6   $ 110 uA at tt, 80 uA at ss_hot
XPconvp    conv_out    outp        conv_tail conv_tail sg13_lv_pmos w=4u    l=0.2u  ng=2
XPconvn    conv_mirror outn        conv_tail conv_tail sg13_lv_pmos w=4u    l=0.2u  ng=2
XNmirror   conv_mirror conv_mirror vss       vss       sg13_lv_nmos w=1.2u  l=0.3u
XNconv     conv_out    conv_mirror vss       vss       sg13_lv_nmos w=1.2u  l=0.3u

* output inverters
* The first stage's P/N of 1.4 makes up for the converter's slower rising edge.
XNstage1   stage1      conv_out    vss       vss       sg13_lv_nmos w=0.5u  l=0.13u
XPstage1   stage1      conv_out    vdd       vdd       sg13_lv_pmos w=0.7u  l=0.13u
XNstage2   stage2      stage1      vss       vss       sg13_lv_nmos w=0.5u  l=0.13u
XPstage2   stage2      stage1      vdd       vdd       sg13_lv_pmos w=1u    l=0.13u
XNout      dout        stage2      vss       vss       sg13_lv_nmos w=1.5u  l=0.13u        $ 20 fF of tree root and wire
XPout      dout        stage2      vdd       vdd       sg13_lv_pmos w=3u    l=0.13u
.ends rx_frontend
