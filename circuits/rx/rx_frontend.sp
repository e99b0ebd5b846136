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

* trim ladder from vdrv, 21 uA
* A code step is vdrv/111, two ladder units. The switched and fine segments are built from
* one 1/5 um unit, so the steps hold their ratio over corners; only the ends differ.
* trim4 and trim3 move the fine taps by shorting one of a pair of segments, the pair
* keeping the ladder's total, and the tree below picks one of the eight fine taps.
XRbottom   lad0        vss         vss                 rppd         w=1u    l=26u   b=0    $ 80 units
XRlow4     lad1        lad0        vss                 rppd         w=1u    l=10.24u b=0   $ two units, 0.24 um for the heads of one
XNlow4     lad1        trimb4      lad0      vss       sg13_lv_nmos w=80u   l=0.13u ng=16  $ 0.3 mV at 21 uA, 0.1 step
XRlow3     tap0        lad1        vss                 rppd         w=1u    l=5u    b=0
XNlow3     tap0        trimb3      lad1      vss       sg13_lv_nmos w=80u   l=0.13u ng=16
XRfine0    tap1        tap0        vss                 rppd         w=1u    l=5u    b=0 m=8  $ one step
XRfine1    tap2        tap1        vss                 rppd         w=1u    l=5u    b=0 m=8
XRfine2    tap3        tap2        vss                 rppd         w=1u    l=5u    b=0 m=8
XRfine3    tap4        tap3        vss                 rppd         w=1u    l=5u    b=0 m=8
XRfine4    tap5        tap4        vss                 rppd         w=1u    l=5u    b=0 m=8
XRfine5    tap6        tap5        vss                 rppd         w=1u    l=5u    b=0 m=8
XRfine6    tap7        tap6        vss                 rppd         w=1u    l=5u    b=0 m=8
XRhigh3    lad2        tap7        vss                 rppd         w=1u    l=5u    b=0
XNhigh3    lad2        trim3       tap7      vss       sg13_lv_nmos w=80u   l=0.13u ng=16
XRhigh4    lad3        lad2        vss                 rppd         w=1u    l=10.24u b=0
XNhigh4    lad3        trim4       lad2      vss       sg13_lv_nmos w=80u   l=0.13u ng=16
XRtop      vdrv        lad3        vss                 rppd         w=1u    l=26u   b=0

* fine tap tree, no dc current
XNsel0a    sel1a       trimb0      tap0      vss       sg13_lv_nmos w=2u    l=0.13u        $ the ladder, not the tree, sets the settling
XNsel0b    sel1a       trim0       tap1      vss       sg13_lv_nmos w=2u    l=0.13u
XNsel0c    sel1b       trimb0      tap2      vss       sg13_lv_nmos w=2u    l=0.13u
XNsel0d    sel1b       trim0       tap3      vss       sg13_lv_nmos w=2u    l=0.13u
XNsel0e    sel1c       trimb0      tap4      vss       sg13_lv_nmos w=2u    l=0.13u
XNsel0f    sel1c       trim0       tap5      vss       sg13_lv_nmos w=2u    l=0.13u
XNsel0g    sel1d       trimb0      tap6      vss       sg13_lv_nmos w=2u    l=0.13u
XNsel0h    sel1d       trim0       tap7      vss       sg13_lv_nmos w=2u    l=0.13u
XNsel1a    sel2a       trimb1      sel1a     vss       sg13_lv_nmos w=2u    l=0.13u
XNsel1b    sel2a       trim1       sel1b     vss       sg13_lv_nmos w=2u    l=0.13u
XNsel1c    sel2b       trimb1      sel1c     vss       sg13_lv_nmos w=2u    l=0.13u
XNsel1d    sel2b       trim1       sel1d     vss       sg13_lv_nmos w=2u    l=0.13u
XNsel2a    ref         trimb2      sel2a     vss       sg13_lv_nmos w=2u    l=0.13u
XNsel2b    ref         trim2       sel2b     vss       sg13_lv_nmos w=2u    l=0.13u
XCref      ref         vss                             cap_cmim     w=30u   l=30u          $ holds the pair's kickback

* cal reference, half a step above vdrv/2
* In cal mode the pad input sits half a step above the middle of the ladder, so the
* search ends within half a step of zero once cal is low. Each half is four series
* segments, drawn in common centroid. A segment is shorter than a quarter of the
* single bar it replaces by the length of its extra heads, which keeps both halves.
XRcaltop1  vdrv        c1          vss                 rppd         w=2u    l=34.85u b=0   $ 110 units in four, 11 uA
XRcaltop2  c1          c2          vss                 rppd         w=2u    l=34.85u b=0
XRcaltop3  c2          c3          vss                 rppd         w=2u    l=34.85u b=0
XRcaltop4  c3          calref      vss                 rppd         w=2u    l=34.85u b=0
XRcalbot1  calref      d1          vss                 rppd         w=2u    l=35.5u  b=0   $ 112 units in four
XRcalbot2  d1          d2          vss                 rppd         w=2u    l=35.5u  b=0
XRcalbot3  d2          d3          vss                 rppd         w=2u    l=35.5u  b=0
XRcalbot4  d3          vss         vss                 rppd         w=2u    l=35.5u  b=0

* cal switch
* NMOS only: the pad stays below 0.42 V, where a PMOS switch would not conduct.
XNsignal   pad_gate    calb        pad       vss       sg13_lv_nmos w=6u    l=0.13u        $ costs 11 % of the bandwidth
XNtie      pad_gate    cal         calref    vss       sg13_lv_nmos w=0.5u  l=0.13u

* bias, unit finger 4/0.3 um
XPbias     bias        bias        vdd       vdd       sg13_lv_pmos w=16u   l=0.3u  ng=4   $ 34 uA at tt
XRbias     bias        vss         vss                 rppd         w=0.5u  l=37u   b=0

* input pair
* The pair sits in its own n-well on its tail: without the body effect the tail node
* is lower and the tail keeps its headroom at ss_hot and at vdd 1.14 V with vdrv 0.42 V.
XPtail     tail        bias        vdd       vdd       sg13_lv_pmos w=160u  l=0.3u  ng=40  $ 350 uA, 2.2 uA/um for a low vdsat
XPpad      outn        pad_gate    tail      tail      sg13_lv_pmos w=24u   l=0.2u  ng=4   $ 1.4 mV offset sigma
XPref      outp        ref         tail      tail      sg13_lv_pmos w=24u   l=0.2u  ng=4
XRoutp     outp        vss         vss                 rppd         w=1u    l=7.8u  b=0    $ common mode 0.37 V at tt
XRoutn     outn        vss         vss                 rppd         w=1u    l=7.8u  b=0

* converter
* Each half of the pair drives its own diode, so the tail node follows the lower input
* and the current source stays saturated with the pad high or low. Converter A pulls
* conv_out down through one mirror from conv_p and up through two from conv_n;
* converter B is its mirror image on conv_outb. Each pad edge thus has one fast and
* one slow path, and their average at stage1 does not follow the corner.
XPconvtail conv_tail   bias        vdd       vdd       sg13_lv_pmos w=48u   l=0.3u  ng=12  $ 105 uA at tt
XPconvp    conv_p      outp        conv_tail conv_tail sg13_lv_pmos w=8u    l=0.13u ng=2   $ low vgs for the tail's headroom
XPconvn    conv_n      outn        conv_tail conv_tail sg13_lv_pmos w=8u    l=0.13u ng=2
XNloadp    conv_p      conv_p      vss       vss       sg13_lv_nmos w=1.2u  l=0.3u
XNloadn    conv_n      conv_n      vss       vss       sg13_lv_nmos w=1.2u  l=0.3u

* converter A
XNpull     conv_out    conv_p      vss       vss       sg13_lv_nmos w=2.4u  l=0.3u  ng=2   $ twice the diode's current
XNturn     turn        conv_n      vss       vss       sg13_lv_nmos w=2.4u  l=0.3u  ng=2
XPturn     turn        turn        vdd       vdd       sg13_lv_pmos w=6u    l=0.2u  ng=2   $ lifts turn toward conv_n, which keeps the offset drift low
XPpull     conv_out    turn        vdd       vdd       sg13_lv_pmos w=6u    l=0.2u  ng=2

* converter B, the mirror image
XNpullb    conv_outb   conv_n      vss       vss       sg13_lv_nmos w=2.4u  l=0.3u  ng=2
XNturnb    turnb       conv_p      vss       vss       sg13_lv_nmos w=2.4u  l=0.3u  ng=2
XPturnb    turnb       turnb       vdd       vdd       sg13_lv_pmos w=6u    l=0.2u  ng=2
XPpullb    conv_outb   turnb       vdd       vdd       sg13_lv_pmos w=6u    l=0.2u  ng=2

* merge and output inverters
* stage1 is driven from conv_out through one inverter and from conv_outb through two,
* equal in strength, so it switches midway between the two converters' edges.
XNstage1   stage1      conv_out    vss       vss       sg13_lv_nmos w=0.8u  l=0.13u        $ P/N of 1.5 switches at vdd/2 at every corner
XPstage1   stage1      conv_out    vdd       vdd       sg13_lv_pmos w=1.2u  l=0.13u
XNstage1b  stage1b     conv_outb   vss       vss       sg13_lv_nmos w=0.8u  l=0.13u
XPstage1b  stage1b     conv_outb   vdd       vdd       sg13_lv_pmos w=1.2u  l=0.13u
XNmerge    stage1      stage1b     vss       vss       sg13_lv_nmos w=0.8u  l=0.13u
XPmerge    stage1      stage1b     vdd       vdd       sg13_lv_pmos w=1.2u  l=0.13u
XNout      dout        stage1      vss       vss       sg13_lv_nmos w=1.5u  l=0.13u        $ 20 fF of tree root and wire
XPout      dout        stage1      vdd       vdd       sg13_lv_pmos w=2.25u l=0.13u
.ends rx_frontend
