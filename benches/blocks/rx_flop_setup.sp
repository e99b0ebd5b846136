rx_flop_setup block bench: setup and hold time of rx_flop
* ------------------------------------------------------------------------------
* rx_flop_setup.sp    setup and hold time of rx_flop
* ------------------------------------------------------------------------------
.include circuits/rx/rx_flop.sp
.include circuits/rx/rx_clkbuf.sp

* data edge offset from the clock edge, and data levels before and after it
.param offset = 0
.param dfrom  = 0
.param dto    = 1

Vdd     vdd      0        {vdd}

* clock as a tree leaf gives it, rising at the pin at 0.3 ns and 1.3 ns
Vclk    clksrc   0        pulse({vdd} 0 0.28n 40p 40p 460p 1n)
Rclk    clksrc   clkdrv   200
Xclk    clkdrv   clk      vdd  0   rx_clkbuf m=2
Cclk    clk      0        12f

* data through an inverter like the retiming path, one edge near 1.3 ns
Vdat    datsrc   0        pwl(0 {(1-dfrom)*vdd} {1.3n-offset-20p} {(1-dfrom)*vdd} {1.3n-offset+20p} {(1-dto)*vdd})
Rdat    datsrc   datdrv   200
Xdat    datdrv   d        vdd  0   rx_clkbuf m=1

Xflop   d        clk      q    vdd  0   rx_flop

* load of a demultiplexer input
Xload   q        qload    vdd  0   rx_clkbuf m=2

.control
* Search state lives in the const plot, each trial's run is destroyed after it.
* A largest step of 5 ps instead of 2 ps moved no setup or hold time by more than
* 0.41 ps at the five corners, within the search's 0.5 ps. The first clock edge
* comes 0.3 ns after the operating point, which is settled.
setplot const
let result = vector(4)

* Bisect the source offset between a failing and a passing value, then measure
* the offset at the pins. Tests 0 and 1 are setup with rising and falling data
* (pass when q takes the new value), 2 and 3 hold (pass when q keeps the old).
let test = 0
while test lt 4
  let rising = (test eq 0) or (test eq 2)
  let early = test lt 2
  let sign = 2*early - 1
  let from = 1 - rising
  alterparam dfrom = $&from
  alterparam dto = $&rising
  let bad = -150e-12
  let good = 250e-12
  while good - bad gt 0.5e-12
    let trial = 0.5*(bad + good)
    let shift = trial*sign
    alterparam offset = $&shift
    reset
    tran 1p 2.25n 0 5p
    meas tran qend find v(q) at=2.2n
    meas tran supply find v(vdd) at=2.2n
    let high = qend gt 0.5*supply
    set high = $&high
    destroy
    setplot const
    let high = $high
    let taken = (high and rising) or (not high and not rising)
    if (taken and early) or (not taken and not early)
      let good = trial
    else
      let bad = trial
    end
  end
  let shift = good*sign
  alterparam offset = $&shift
  reset
  tran 1p 2.25n 0 5p
  meas tran supply find v(vdd) at=2.2n
  let vmid = 0.5*supply
  meas tran tclk when v(clk)=$&vmid rise=2
  meas tran tdat when v(d)=$&vmid cross=1
  let window = (tclk - tdat)*1e12
  set window = $&window
  destroy
  setplot const
  let result[test] = $window*sign
  let test = test + 1
end

let setup_rise = result[0]
let setup_fall = result[1]
let hold_rise  = result[2]
let hold_fall  = result[3]
let flop_setup = vecmax(result[0,1])
let flop_hold  = vecmax(result[2,3])
echo
echo setup_rise_ps = $&setup_rise
echo setup_fall_ps = $&setup_fall
echo hold_rise_ps = $&hold_rise
echo hold_fall_ps = $&hold_fall
echo flop_setup_ps = $&flop_setup
echo flop_hold_ps = $&flop_hold
.endc
.end
