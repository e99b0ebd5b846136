* ------------------------------------------------------------------------------
* rx_leafload.sp    clock-pin gate load and leaf wire of one lane
* ------------------------------------------------------------------------------
.subckt rx_leafload clk vdd vss

* leaf wire, 40 um
XC1     clk     vss     cparasitic c=4f
XR1     clk     pins    Rparasitic r=20.6
XC2     pins    vss     cparasitic c=4f

* rise sampler, fall clock inverter, retiming latch and 500 MHz divider
XN1     vss     pins    vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP1     vdd     pins    vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN2     vss     pins    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
XP2     vdd     pins    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u
XN3     vss     pins    vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP3     vdd     pins    vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
XN4     vss     pins    vss  vss  sg13_lv_nmos w=0.4u  l=0.13u
XP4     vdd     pins    vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
.ends rx_leafload
