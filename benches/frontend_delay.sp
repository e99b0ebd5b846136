rx_frontend pad to dout delay over a 2 Gb/s pattern
* ------------------------------------------------------------------------------
* frontend_delay.sp    pad to dout delay, spread and duty of rx_frontend
* ------------------------------------------------------------------------------
.include circuits/rx/rx_frontend.sp
.options klu

* supplies
Vdd      vdd    0      {vdd}
Vdrv     vdrv   0      {vdrv}

* cal low, trim code 15
Vcal     cal    0      0
Vtrim4   trim4  0      0
Vtrim3   trim3  0      {vdd}
Vtrim2   trim2  0      {vdd}
Vtrim1   trim1  0      {vdd}
Vtrim0   trim0  0      {vdd}

* Pattern 0011 0101 1100 1010 0111 1000 0100 1011 at 500 ps a bit from 1 ns, after
* two bits low, with the driver's 30 ps edges. The levels are the far-end swing of
* 0.8 vdrv about vdrv/2, near the worst channel's main cursor.
.param vlo = {0.1*vdrv}
.param vhi = {0.9*vdrv}
Vsrc     src    0      pwl(0 {vlo}
+                          2.00n {vlo} 2.03n {vhi}   3.00n {vhi} 3.03n {vlo}
+                          3.50n {vlo} 3.53n {vhi}   4.00n {vhi} 4.03n {vlo}
+                          4.50n {vlo} 4.53n {vhi}   6.00n {vhi} 6.03n {vlo}
+                          7.00n {vlo} 7.03n {vhi}   7.50n {vhi} 7.53n {vlo}
+                          8.00n {vlo} 8.03n {vhi}   8.50n {vhi} 8.53n {vlo}
+                          9.50n {vlo} 9.53n {vhi}   11.50n {vhi} 11.53n {vlo}
+                          13.50n {vlo} 13.53n {vhi} 14.00n {vhi} 14.03n {vlo}
+                          15.00n {vlo} 15.03n {vhi} 15.50n {vhi} 15.53n {vlo}
+                          16.00n {vlo} 16.03n {vhi} 17.00n {vhi} 17.03n {vlo})
Rchan    src    pad    400

X1       pad vdd vdrv 0 cal trim4 trim3 trim2 trim1 trim0 outp outn dout rx_frontend

* clock tree root and 20 um of wire
XRwire   dout   root   Rparasitic r=10
XCwire   root   0      cparasitic c=4f
Croot    root   0      15f

.control
tran 2p 18.5n 0 5p

* Delay of each edge from the pad's crossing of vdrv/2 to dout's of vdd/2, over the
* nine rising and nine falling edges of the pattern
let mid = mean(v(vdrv))/2
let half = mean(v(vdd))/2
let rise_sum = 0
let rise_min = 1
let rise_max = 0
let fall_sum = 0
let fall_min = 1
let fall_max = 0
let k = 1
while k <= 9
  meas tran pad_up when v(pad)=$&mid rise=$&k
  meas tran dout_up when v(dout)=$&half rise=1 td=$&pad_up
  let delay = dout_up - pad_up
  let rise_sum = rise_sum + delay
  if delay < rise_min
    let rise_min = delay
  end
  if delay > rise_max
    let rise_max = delay
  end

  meas tran pad_down when v(pad)=$&mid fall=$&k
  meas tran dout_down when v(dout)=$&half fall=1 td=$&pad_down
  let delay = dout_down - pad_down
  let fall_sum = fall_sum + delay
  if delay < fall_min
    let fall_min = delay
  end
  if delay > fall_max
    let fall_max = delay
  end
  let k = k + 1
end

* Spread is the wider of the rising and falling edges' ranges; duty distortion is
* the difference of their means, the error in a lone bit's width.
let rise_ps = rise_sum/9*1e12
let fall_ps = fall_sum/9*1e12
let spread_ps = (rise_max - rise_min)*1e12
if fall_max - fall_min > rise_max - rise_min
  let spread_ps = (fall_max - fall_min)*1e12
end
let duty_ps = abs(rise_ps - fall_ps)
set rise_ps = "$&rise_ps"
set fall_ps = "$&fall_ps"
set spread_ps = "$&spread_ps"
set duty_ps = "$&duty_ps"
echo "delay_rise_ps = $rise_ps"
echo "delay_fall_ps = $fall_ps"
echo "delay_spread_ps = $spread_ps"
echo "duty_distortion_ps = $duty_ps"
.endc
.end
