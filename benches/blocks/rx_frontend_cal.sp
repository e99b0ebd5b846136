rx_frontend cal-mode decision
* ------------------------------------------------------------------------------
* rx_frontend_cal.sp    dout in cal mode at one trim code
* ------------------------------------------------------------------------------
.include circuits/rx/rx_frontend.sp

.param code = 16

* supplies
Vdd      vdd    0      {vdd}
Vdrv     vdrv   0      {vdrv}

* cal high, trim code from its bits
Vcal     cal    0      {vdd}
Vtrim4   trim4  0      {vdd*(floor(code/16) - 2*floor(code/32))}
Vtrim3   trim3  0      {vdd*(floor(code/8)  - 2*floor(code/16))}
Vtrim2   trim2  0      {vdd*(floor(code/4)  - 2*floor(code/8))}
Vtrim1   trim1  0      {vdd*(floor(code/2)  - 2*floor(code/4))}
Vtrim0   trim0  0      {vdd*(code           - 2*floor(code/2))}

* pad held low by the idle driver
Vsrc     src    0      0
Rchan    src    pad    400
Cchan    pad    0      300f

X1       pad vdd vdrv 0 cal trim4 trim3 trim2 trim1 trim0 outp outn dout rx_frontend

* clock tree root and 20 um of wire
XRwire   dout   root   Rparasitic r=10
XCwire   root   0      cparasitic c=4f
Croot    root   0      15f

.control
op
print v(dout)
print v(outp)-v(outn)
.endc
.end
