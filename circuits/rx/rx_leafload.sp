* ------------------------------------------------------------------------------
* rx_leafload.sp    clock-pin gate load and leaf wire of one lane
* ------------------------------------------------------------------------------
.subckt rx_leafload clk vdd vss

* leaf wire, 40 um
XC1     clk     vss     cparasitic c=4f
XR1     clk     pins    Rparasitic r=20.6
XC2     pins    vss     cparasitic c=4f

* The four clock pins as one device of each type, which ngspice evaluates once.
* The rise sampler, the retiming latch and the 500 MHz divider take 0.4/0.8 um
* (NMOS/PMOS) each and the fall clock inverter 0.5/1 um. Four in parallel at the
* mean width keep the total gate width and the count of device edges.
XN1     vss     pins    vss  vss  sg13_lv_nmos w=0.425u l=0.13u m=4  $ 1.7 um of NMOS gate
XP1     vdd     pins    vdd  vdd  sg13_lv_pmos w=0.85u  l=0.13u m=4  $ 3.4 um of PMOS gate

* dummy gate of every lane's leaf, for the replica's data pins (rx_lane)
XN2     vss     pins    vss  vss  sg13_lv_nmos w=0.5u   l=0.13u   $ twice 1.1 less 0.85 um
XP2     vdd     pins    vdd  vdd  sg13_lv_pmos w=1.8u   l=0.13u   $ twice 2.6 less 1.7 um
.ends rx_leafload

* ------------------------------------------------------------------------------
* Reset leaf wire and divider pins of one lane
* ------------------------------------------------------------------------------
.subckt rx_resetload rstb vdd vss

* leaf wire, 40 um
XC1     rstb    vss     cparasitic c=4f
XR1     rstb    pins    Rparasitic r=20.6
XC2     pins    vss     cparasitic c=4f

* the rstb pins of the lane's two rx_div2
XN1     vss     pins    vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=2
XP1     vdd     pins    vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u m=2
.ends rx_resetload
