* ------------------------------------------------------------------------------
* rx_frontend.sp    pad amplifier, trim, cal switch and CMOS converter
* ------------------------------------------------------------------------------
* A higher trim code lowers outp - outn, as would a lower pad: while dout is high in cal mode, raise the code.
.subckt rx_frontend pad vdd vdrv vss cal trim4 trim3 trim2 trim1 trim0 outp outn dout

* control complements
XNcal    calb   cal    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XPcal    calb   cal    vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XNt4     trimb4 trim4  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XPt4     trimb4 trim4  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XNt3     trimb3 trim3  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XPt3     trimb3 trim3  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XNt2     trimb2 trim2  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XPt2     trimb2 trim2  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XNt1     trimb1 trim1  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XPt1     trimb1 trim1  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XNt0     trimb0 trim0  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XPt0     trimb0 trim0  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u

* reference, vdrv/2
XRrefh   vdrv   ref    vss  rppd w=0.5u  l=38u  b=0
XRrefl   ref    vss    vss  rppd w=0.5u  l=38u  b=0
XCref    ref    vss    cap_cmim w=30u l=30u

* cal switch
XNsig    padin  calb   pad    vss  sg13_lv_nmos w=6u    l=0.13u
XNtie    padin  cal    ref    vss  sg13_lv_nmos w=0.5u  l=0.13u

* bias
XPbias   pbias  pbias  vdd  vdd  sg13_lv_pmos w=5.2u  l=0.5u  ng=13
XRbias   pbias  vss    vss  rppd w=0.5u  l=46u  b=0

* input pair
XPtail   tail   pbias  vdd  vdd  sg13_lv_pmos w=83.2u l=0.5u  ng=16
XPpad    outn   padin  tail vdd  sg13_lv_pmos w=24u   l=0.2u  ng=4
XPref    outp   ref    tail vdd  sg13_lv_pmos w=24u   l=0.2u  ng=4
XRoutp   outp   vss    vss  rppd w=1u    l=7.5u  b=0
XRoutn   outn   vss    vss  rppd w=1u    l=7.5u  b=0

* trim current cells
XPu0     cell0  pbias  vdd  vdd  sg13_lv_pmos w=0.4u  l=0.5u  m=1
XPu1     cell1  pbias  vdd  vdd  sg13_lv_pmos w=0.4u  l=0.5u  m=2
XPu2     cell2  pbias  vdd  vdd  sg13_lv_pmos w=0.4u  l=0.5u  m=4
XPu3     cell3  pbias  vdd  vdd  sg13_lv_pmos w=0.4u  l=0.5u  m=8
XPu4     cell4  pbias  vdd  vdd  sg13_lv_pmos w=0.4u  l=0.5u  m=16

* trim steering
XSn0     outn   trimb0 cell0 vdd sg13_lv_pmos w=0.3u  l=0.13u
XSp0     outp   trim0  cell0 vdd sg13_lv_pmos w=0.3u  l=0.13u
XSn1     outn   trimb1 cell1 vdd sg13_lv_pmos w=0.3u  l=0.13u
XSp1     outp   trim1  cell1 vdd sg13_lv_pmos w=0.3u  l=0.13u
XSn2     outn   trimb2 cell2 vdd sg13_lv_pmos w=0.3u  l=0.13u
XSp2     outp   trim2  cell2 vdd sg13_lv_pmos w=0.3u  l=0.13u
XSn3     outn   trimb3 cell3 vdd sg13_lv_pmos w=0.6u  l=0.13u
XSp3     outp   trim3  cell3 vdd sg13_lv_pmos w=0.6u  l=0.13u
XSn4     outn   trimb4 cell4 vdd sg13_lv_pmos w=1.2u  l=0.13u
XSp4     outp   trim4  cell4 vdd sg13_lv_pmos w=1.2u  l=0.13u

* converter
XPctail  ctail  pbias  vdd  vdd  sg13_lv_pmos w=31.2u l=0.5u  ng=6
XPcp     cx     outp   ctail ctail sg13_lv_pmos w=4u  l=0.2u  ng=2
XPcn     cmir   outn   ctail ctail sg13_lv_pmos w=4u  l=0.2u  ng=2
XNcm     cmir   cmir   vss  vss  sg13_lv_nmos w=1.2u  l=0.3u
XNcx     cx     cmir   vss  vss  sg13_lv_nmos w=1.2u  l=0.3u
XNa      ca     cx     vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
XPa      ca     cx     vdd  vdd  sg13_lv_pmos w=0.7u  l=0.13u
XNb      cb     ca     vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
XPb      cb     ca     vdd  vdd  sg13_lv_pmos w=1u    l=0.13u
XNo      dout   cb     vss  vss  sg13_lv_nmos w=1.5u  l=0.13u
XPo      dout   cb     vdd  vdd  sg13_lv_pmos w=3u    l=0.13u
.ends rx_frontend
