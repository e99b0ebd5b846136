rx_frontend headroom of the current sources
* ------------------------------------------------------------------------------
* frontend_headroom.sp    tail and converter source headroom of rx_frontend
* ------------------------------------------------------------------------------
.include circuits/rx/rx_frontend.sp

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

* pad through the idle driver's impedance
Vsrc     src    0      {vdrv}
Rchan    src    pad    400

X1       pad vdd vdrv 0 cal trim4 trim3 trim2 trim1 trim0 outp outn dout rx_frontend

* clock tree root and 20 um of wire
XRwire   dout   root   Rparasitic r=10
XCwire   root   0      cparasitic c=4f
Croot    root   0      15f

.control
* Source-drain voltage of the amplifier's tail (vdd to tail) and of the converter's
* source (vdd to conv_tail), from node voltages, with the pad high, the pad low, and
* in cal mode where the converter rests balanced.
op
let tail_high = (v(vdd) - v(x1.tail))*1e3
let conv_high = (v(vdd) - v(x1.conv_tail))*1e3
set tail_high = "$&tail_high"
set conv_high = "$&conv_high"

alter vsrc dc = 0
op
let tail_low = (v(vdd) - v(x1.tail))*1e3
let conv_low = (v(vdd) - v(x1.conv_tail))*1e3
set tail_low = "$&tail_low"
set conv_low = "$&conv_low"

let vdd_level = v(vdd)
alter vcal dc = $&vdd_level
alter vtrim4 dc = $&vdd_level
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
op
let tail_cal = (v(vdd) - v(x1.tail))*1e3
let conv_cal = (v(vdd) - v(x1.conv_tail))*1e3
set tail_cal = "$&tail_cal"
set conv_cal = "$&conv_cal"

echo "tail_vsd_pad_high_mv = $tail_high"
echo "tail_vsd_pad_low_mv = $tail_low"
echo "tail_vsd_cal_mv = $tail_cal"
echo "conv_vsd_pad_high_mv = $conv_high"
echo "conv_vsd_pad_low_mv = $conv_low"
echo "conv_vsd_cal_mv = $conv_cal"
.endc
.end
