rx_frontend block bench
* ------------------------------------------------------------------------------
* rx_frontend.sp    gain, delay, duty, headroom and trim of rx_frontend
* ------------------------------------------------------------------------------
.include circuits/rx/rx_frontend.sp

* supplies
Vdd      vdd    0      {vdd}
Vdrv     vdrv   0      {vdrv}

* cal low, trim code 15, half a step below the trim's zero
Vcal     cal    0      0
Vtrim4   trim4  0      0
Vtrim3   trim3  0      {vdd}
Vtrim2   trim2  0      {vdd}
Vtrim1   trim1  0      {vdd}
Vtrim0   trim0  0      {vdd}

* pattern source: 20 bits of 1010, then PRBS7 from seed 1111111
* It rests at vdrv/2 until 0.94 ns, which is also the operating point of the ac analysis.
Vsrc     src    0      dc {vdrv/2} ac 1 pwl(
+ 0 {vdrv/2}  0.94n {vdrv/2}  1n {vdrv}  1.47n {vdrv}  1.53n 0  1.97n 0  2.03n {vdrv}
+ 2.47n {vdrv}  2.53n 0  2.97n 0  3.03n {vdrv}  3.47n {vdrv}  3.53n 0  3.97n 0  4.03n {vdrv}
+ 4.47n {vdrv}  4.53n 0  4.97n 0  5.03n {vdrv}  5.47n {vdrv}  5.53n 0  5.97n 0  6.03n {vdrv}
+ 6.47n {vdrv}  6.53n 0  6.97n 0  7.03n {vdrv}  7.47n {vdrv}  7.53n 0  7.97n 0  8.03n {vdrv}
+ 8.47n {vdrv}  8.53n 0  8.97n 0  9.03n {vdrv}  9.47n {vdrv}  9.53n 0  9.97n 0  10.03n {vdrv}
+ 10.47n {vdrv}  10.53n 0  10.97n 0  11.03n {vdrv}  14.47n {vdrv}  14.53n 0  17.47n 0
+ 17.53n {vdrv}  17.97n {vdrv}  18.03n 0  20.47n 0  20.53n {vdrv}  21.47n {vdrv}  21.53n 0
+ 23.47n 0  23.53n {vdrv}  23.97n {vdrv}  24.03n 0  24.47n 0  24.53n {vdrv}  24.97n {vdrv}
+ 25.03n 0  26.47n 0  26.53n {vdrv}  28.47n {vdrv}  28.53n 0  29.47n 0  29.53n {vdrv}
+ 29.97n {vdrv}  30.03n 0  31.47n 0  31.53n {vdrv}  31.97n {vdrv}  32.03n 0  32.47n 0
+ 32.53n {vdrv}  33.47n {vdrv}  33.53n 0  34.47n 0  34.53n {vdrv}  35.97n {vdrv}  36.03n 0
+ 36.47n 0  36.53n {vdrv}  36.97n {vdrv}  37.03n 0  37.47n 0  37.53n {vdrv}  37.97n {vdrv}
+ 38.03n 0  38.97n 0  39.03n {vdrv}  41.47n {vdrv}  41.53n 0  41.97n 0  42.03n {vdrv}
+ 42.47n {vdrv}  42.53n 0  44.47n 0  44.53n {vdrv}  45.97n {vdrv}  46.03n 0  47.47n 0
+ 47.53n {vdrv}  47.97n {vdrv}  48.03n 0  48.97n 0  49.03n {vdrv}  49.47n {vdrv}  49.53n 0
+ 50.47n 0  50.53n {vdrv}  51.47n {vdrv}  51.53n 0  51.97n 0  52.03n {vdrv}  52.97n {vdrv}
+ 53.03n 0  53.47n 0  53.53n {vdrv}  53.97n {vdrv}  54.03n 0  54.47n 0  54.53n {vdrv}
+ 55.47n {vdrv}  55.53n 0  55.97n 0  56.03n {vdrv}  57.97n {vdrv}  58.03n 0  58.47n 0
+ 58.53n {vdrv}  59.47n {vdrv}  59.53n 0  60.97n 0  61.03n {vdrv}  61.97n {vdrv}  62.03n 0
+ 62.47n 0  62.53n {vdrv}  62.97n {vdrv}  63.03n 0  63.97n 0  64.03n {vdrv}  64.47n {vdrv}
+ 64.53n 0  64.97n 0  65.03n {vdrv}  66.47n {vdrv}  66.53n 0  66.97n 0  67.03n {vdrv}
+ 68.47n {vdrv}  68.53n 0  69.47n 0  69.53n {vdrv}  70.47n {vdrv}  70.53n 0  71.47n 0
+ 71.53n {vdrv}  71.97n {vdrv}  72.03n 0  72.47n 0  72.53n {vdrv}  72.97n {vdrv}  73.03n 0
+ 73.47n 0  73.53n {vdrv}  73.97n {vdrv}  74.03n 0)

* rough channel
Rchan    src    pad    400
Cchan    pad    0      300f

X1       pad vdd vdrv 0 cal trim4 trim3 trim2 trim1 trim0 outp outn dout rx_frontend

* clock tree root and 20 um of wire
XRwire   dout   root   Rparasitic r=10
XCwire   root   0      cparasitic c=4f
Croot    root   0      15f

.control
* Figures are kept as shell variables, because vectors do not outlive a change of plot.

* gain and bandwidth, pad to outp - outn
ac dec 40 10meg 20g
let gain = vm(outp,outn)/vm(pad)
let gain_db = db(gain[0])
set gain_db = "$&gain_db"
let gain_3db = gain[0]/sqrt(2)
meas ac f3db when gain=$&gain_3db fall=1
let bandwidth_ghz = f3db/1e9
set bandwidth_ghz = "$&bandwidth_ghz"

* transient
tran 5p 75.5n 0 5p
meas tran vdd_v find v(vdd) at=1n
meas tran vdrv_v find v(vdrv) at=1n
let pad_mid = vdrv_v/2
let dout_mid = vdd_v/2

* delay and duty on the 1 GHz clock, cycles 5 to 9
let rise_sum = 0
let fall_sum = 0
let high_sum = 0
let cycle = 5
while cycle < 10
  let start = cycle*1n - 0.2n
  meas tran pad_rise when v(pad)=$&pad_mid rise=1 td=$&start
  meas tran dout_rise when v(dout)=$&dout_mid rise=1 td=$&pad_rise
  meas tran pad_fall when v(pad)=$&pad_mid fall=1 td=$&pad_rise
  meas tran dout_fall when v(dout)=$&dout_mid fall=1 td=$&pad_fall
  let rise_sum = rise_sum + dout_rise - pad_rise
  let fall_sum = fall_sum + dout_fall - pad_fall
  let high_sum = high_sum + dout_fall - dout_rise
  let cycle = cycle + 1
end
let delay_rise_ps = rise_sum/5*1e12
let delay_fall_ps = fall_sum/5*1e12
let dout_delay_ps = (delay_rise_ps + delay_fall_ps)/2
let duty_error_ps = high_sum/5*1e12 - 500
let duty_error_pct = duty_error_ps/10

* eye of outp - outn and of dout over the PRBS7 bits, best sampling phase
* The phases span two bits so that the best one is found whatever the delay.
linearize v(src) v(outp) v(outn) v(dout)
let vdiff = v(outp) - v(outn)
let step = 5p
let eye_best = -1
let eye_width = 0
let dout_best = -1
let phase = 0
while phase < 1n
  let high_min = 10
  let low_max = -10
  let dout_high_min = 10
  let dout_low_max = -10
  let bit = 0
  while bit < 127
    let tbit = 11n + bit*0.5n
    let label = v(src)[floor((tbit + 0.25n)/step + 0.5)] > pad_mid
    let index = floor((tbit + phase)/step + 0.5)
    let sample = vdiff[index]
    let dout_sample = v(dout)[index]
    if label
      let high_min = min(high_min, sample)
      let dout_high_min = min(dout_high_min, dout_sample)
    else
      let low_max = max(low_max, sample)
      let dout_low_max = max(dout_low_max, dout_sample)
    end
    let bit = bit + 1
  end
  let opening = high_min - low_max
  if opening > 0
    let eye_width = eye_width + 10p
  end
  let eye_best = max(eye_best, opening)
  let dout_best = max(dout_best, dout_high_min - dout_low_max)
  let phase = phase + 10p
end
let eye_height_mv = eye_best*1e3
let eye_width_ps = eye_width*1e12
let dout_swing_v = dout_best
set eye_height_mv = "$&eye_height_mv"
set eye_width_ps = "$&eye_width_ps"
set dout_swing_v = "$&dout_swing_v"

* supply power over the PRBS7 bits
setplot tran1
meas tran ivdd avg i(vdd) from=11n to=74.5n
meas tran ivdrv avg i(vdrv) from=11n to=74.5n
let power_mw = -(ivdd*vdd_v + ivdrv*vdrv_v)*1e3
let energy_pj_per_bit = power_mw/2
set power_mw = "$&power_mw"
set energy_pj_per_bit = "$&energy_pj_per_bit"
set delay_rise_ps = "$&delay_rise_ps"
set delay_fall_ps = "$&delay_fall_ps"
set dout_delay_ps = "$&dout_delay_ps"
set duty_error_ps = "$&duty_error_ps"
set duty_error_pct = "$&duty_error_pct"
let pad_high = vdrv_v
let pad_lo = vdrv_v/2 - 0.1
let pad_hi = vdrv_v/2 + 0.1
set pad_high = "$&pad_high"
set pad_lo = "$&pad_lo"
set pad_hi = "$&pad_hi"
set pad_mid = "$&pad_mid"
set dout_mid = "$&dout_mid"
set vdd_level = "$&vdd_v"

* headroom, Vds - Vdsat of the tail and the converter's source, pad high and low
alter vsrc dc = $pad_high
op
let tail_high = @n.x1.xptail.nsg13_lv_pmos[vsat]*1e3
let conv_high = @n.x1.xpconvtail.nsg13_lv_pmos[vsat]*1e3
set tail_high = "$&tail_high"
set conv_high = "$&conv_high"
alter vsrc dc = 0
op
let tail_low = @n.x1.xptail.nsg13_lv_pmos[vsat]*1e3
let conv_low = @n.x1.xpconvtail.nsg13_lv_pmos[vsat]*1e3
set tail_low = "$&tail_low"
set conv_low = "$&conv_low"

* trim span, pad threshold at codes 0 and 31
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
dc vsrc $pad_lo $pad_hi 0.25m
meas dc threshold0 when v(dout)=$dout_mid rise=1
set threshold0 = "$&threshold0"
alter vtrim4 dc = $vdd_level
alter vtrim3 dc = $vdd_level
alter vtrim2 dc = $vdd_level
alter vtrim1 dc = $vdd_level
alter vtrim0 dc = $vdd_level
dc vsrc $pad_lo $pad_hi 0.25m
meas dc threshold31 when v(dout)=$dout_mid rise=1
let trim_low_mv = ($threshold0 - $pad_mid)*1e3
let trim_high_mv = (threshold31 - $pad_mid)*1e3
let trim_step_mv = (threshold31 - $threshold0)/31*1e3

echo "gain_db = $gain_db"
echo "bandwidth_ghz = $bandwidth_ghz"
echo "delay_rise_ps = $delay_rise_ps"
echo "delay_fall_ps = $delay_fall_ps"
echo "dout_delay_ps = $dout_delay_ps"
echo "duty_error_ps = $duty_error_ps"
echo "duty_error_pct = $duty_error_pct"
echo "eye_height_mv = $eye_height_mv"
echo "eye_width_ps = $eye_width_ps"
echo "dout_swing_v = $dout_swing_v"
echo "power_mw = $power_mw"
echo "energy_pj_per_bit = $energy_pj_per_bit"
echo "tail_headroom_pad_high_mv = $tail_high"
echo "tail_headroom_pad_low_mv = $tail_low"
echo "conv_headroom_pad_high_mv = $conv_high"
echo "conv_headroom_pad_low_mv = $conv_low"
echo "trim_low_mv = $&trim_low_mv"
echo "trim_high_mv = $&trim_high_mv"
echo "trim_step_mv = $&trim_step_mv"
.endc
.end
