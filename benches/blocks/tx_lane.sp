* ------------------------------------------------------------------------------
* tx_lane.sp    block bench of the transmit lane and clocks
* ------------------------------------------------------------------------------
.include circuits/tx/tx_mux2.sp
.include circuits/tx/tx_div2.sp
.include circuits/tx/tx_clkbuf.sp
.include circuits/tx/tx_driver.sp
.include circuits/tx/tx_clkload.sp
.include circuits/tx/tx_clocks.sp
.include circuits/tx/tx_serializer.sp
.include circuits/tx/tx_lane.sp
.include circuits/tx/tx_clock_lane.sp

* supplies, one source per group
Vclocks   vdd_clocks  0  {vdd}
Vlane     vdd_lane    0  {vdd}
Vdrv      vdrv_lane   0  {vdrv}
Vclane    vdd_clane   0  {vdd}
Vcdrv     vdrv_clane  0  {vdrv}
Vpre      vdd_pre     0  {vdd}
Vpdrv     vdrv_pre    0  {vdrv}

* 1 GHz I and Q pairs, Q 250 ps behind I
VI    si    0  pulse(0      {vdd}  0.25n  40p  40p  460p  1n)
VIb   sib   0  pulse({vdd}  0      0.25n  40p  40p  460p  1n)
VQ    sq    0  pulse(0      {vdd}  0.50n  40p  40p  460p  1n)
VQb   sqb   0  pulse({vdd}  0      0.50n  40p  40p  460p  1n)
RI    si    ini   100
RIb   sib   inib  100
RQ    sq    inq   100
RQb   sqb   inqb  100

* shared clocks
Xclocks  ini inib inq inqb ck1 ck1b ckq ckqb ck2 ck2b ck4 ck4b vdd_clocks 0 tx_clocks

* Other lanes' clock pins: eight more final muxes on I, eight dummies on Q, 16
* muxes on ck2 and 32 on ck4. Their rails are the clocks' supply, so the charge
* they take is counted with the clocks.
XloadI   ck1  ck1b  vdd_clocks 0 tx_clkload m=8
XloadQ   ckq  ckqb  vdd_clocks 0 tx_clkload m=8
Xload2   ck2  ck2b  vdd_clocks 0 tx_clkload m=16
Xload4   ck4  ck4b  vdd_clocks 0 tx_clkload m=32

* row wire, 400 um at 0.2 fF/um on each clock net
Xwire1   ck1   0  cparasitic c=80f
Xwire1b  ck1b  0  cparasitic c=80f
XwireQ   ckq   0  cparasitic c=80f
XwireQb  ckqb  0  cparasitic c=80f
Xwire2   ck2   0  cparasitic c=80f
Xwire2b  ck2b  0  cparasitic c=80f
Xwire4   ck4   0  cparasitic c=80f
Xwire4b  ck4b  0  cparasitic c=80f

* data lane and clock lane, each pad loaded like the channel
Xlane    d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b pad vdd_lane vdrv_lane 0 tx_lane
Xclane   ckq ckqb padc vdd_clane vdrv_clane 0 tx_clock_lane
Xchan    pad   0  cparasitic c=500f
Xchanc   padc  0  cparasitic c=500f

* Predriver split: tx_lane has one vdd for tree and predriver, so a copy of
* tx_driver on its own supply takes the same serial pattern and its vdd current
* stands for the predriver's.
Xcopy    serial_copy pad_copy vdd_pre vdrv_pre 0 tx_driver
Xchancp  pad_copy  0  cparasitic c=500f

* Data inputs in place of the RTL: PRBS7, serial bit k of each 8-bit group on dk.
* Each group changes 200 ps after a rising edge of ck4 (tt) and is taken on the
* following falling edge.
Vd0   s0  0  pwl(
+ 0 0  12.087n 0  12.137n {vdd}  16.087n {vdd}  16.137n 0  20.087n 0
+ 20.137n {vdd}  24.087n {vdd}  24.137n 0  36.087n 0  36.137n {vdd}  52.087n {vdd}
+ 52.137n 0  60.087n 0  60.137n {vdd}  64.087n {vdd}  64.137n 0
+ )
Rd0   s0  d0  200
Vd1   s1  0  pwl(
+ 0 0  12.087n 0  12.137n {vdd}  16.087n {vdd}  16.137n 0  20.087n 0
+ 20.137n {vdd}  28.087n {vdd}  28.137n 0  36.087n 0  36.137n {vdd}  48.087n {vdd}
+ 48.137n 0  52.087n 0  52.137n {vdd}  56.087n {vdd}  56.137n 0  60.087n 0
+ 60.137n {vdd}  64.087n {vdd}  64.137n 0
+ )
Rd1   s1  d1  200
Vd2   s2  0  pwl(
+ 0 0  8.087n 0  8.137n {vdd}  28.087n {vdd}  28.137n 0  32.087n 0
+ 32.137n {vdd}  36.087n {vdd}  36.137n 0  52.087n 0  52.137n {vdd}  64.087n {vdd}
+ 64.137n 0
+ )
Rd2   s2  d2  200
Vd3   s3  0  pwl(
+ 0 0  12.087n 0  12.137n {vdd}  16.087n {vdd}  16.137n 0  24.087n 0
+ 24.137n {vdd}  28.087n {vdd}  28.137n 0  36.087n 0  36.137n {vdd}  44.087n {vdd}
+ 44.137n 0  48.087n 0  48.137n {vdd}  56.087n {vdd}  56.137n 0  60.087n 0
+ 60.137n {vdd}  64.087n {vdd}  64.137n 0
+ )
Rd3   s3  d3  200
Vd4   s4  0  pwl(
+ 0 0  4.087n 0  4.137n {vdd}  12.087n {vdd}  12.137n 0  16.087n 0
+ 16.137n {vdd}  32.087n {vdd}  32.137n 0  36.087n 0  36.137n {vdd}  44.087n {vdd}
+ 44.137n 0  56.087n 0  56.137n {vdd}  64.087n {vdd}  64.137n 0
+ )
Rd4   s4  d4  200
Vd5   s5  0  pwl(
+ 0 0  4.087n 0  4.137n {vdd}  8.087n {vdd}  8.137n 0  16.087n 0
+ 16.137n {vdd}  20.087n {vdd}  20.137n 0  24.087n 0  24.137n {vdd}  36.087n {vdd}
+ 36.137n 0  40.087n 0  40.137n {vdd}  52.087n {vdd}  52.137n 0  60.087n 0
+ 60.137n {vdd}
+ )
Rd5   s5  d5  200
Vd6   s6  0  pwl(
+ 0 {vdd}  4.087n {vdd}  4.137n 0  12.087n 0  12.137n {vdd}  16.087n {vdd}
+ 16.137n 0  20.087n 0  20.137n {vdd}  24.087n {vdd}  24.137n 0  28.087n 0
+ 28.137n {vdd}  32.087n {vdd}  32.137n 0  36.087n 0  36.137n {vdd}  64.087n {vdd}
+ 64.137n 0
+ )
Rd6   s6  d6  200
Vd7   s7  0  pwl(
+ 0 0  24.087n 0  24.137n {vdd}  28.087n {vdd}  28.137n 0  48.087n 0
+ 48.137n {vdd}  56.087n {vdd}  56.137n 0
+ )
Rd7   s7  d7  200

* serial stream for the predriver copy, at the tree output's times
Vcopy  scopy  0  pwl(
+ 0 0  6.484n 0  6.524n {vdd}  6.984n {vdd}  7.024n 0  9.484n 0
+ 9.524n {vdd}  10.484n {vdd}  10.524n 0  12.484n 0  12.524n {vdd}  12.984n {vdd}
+ 13.024n 0  13.484n 0  13.524n {vdd}  13.984n {vdd}  14.024n 0  15.484n 0
+ 15.524n {vdd}  17.484n {vdd}  17.524n 0  18.484n 0  18.524n {vdd}  18.984n {vdd}
+ 19.024n 0  20.484n 0  20.524n {vdd}  20.984n {vdd}  21.024n 0  21.484n 0
+ 21.524n {vdd}  22.484n {vdd}  22.524n 0  23.484n 0  23.524n {vdd}  24.984n {vdd}
+ 25.024n 0  25.484n 0  25.524n {vdd}  25.984n {vdd}  26.024n 0  26.484n 0
+ 26.524n {vdd}  26.984n {vdd}  27.024n 0  27.984n 0  28.024n {vdd}  30.484n {vdd}
+ 30.524n 0  30.984n 0  31.024n {vdd}  31.484n {vdd}  31.524n 0  33.484n 0
+ 33.524n {vdd}  34.984n {vdd}  35.024n 0  36.484n 0  36.524n {vdd}  36.984n {vdd}
+ 37.024n 0  37.984n 0  38.024n {vdd}  38.484n {vdd}  38.524n 0  39.484n 0
+ 39.524n {vdd}  40.484n {vdd}  40.524n 0  40.984n 0  41.024n {vdd}  41.984n {vdd}
+ 42.024n 0  42.484n 0  42.524n {vdd}  42.984n {vdd}  43.024n 0  43.484n 0
+ 43.524n {vdd}  44.484n {vdd}  44.524n 0  44.984n 0  45.024n {vdd}  46.984n {vdd}
+ 47.024n 0  47.484n 0  47.524n {vdd}  48.484n {vdd}  48.524n 0  49.984n 0
+ 50.024n {vdd}  50.984n {vdd}  51.024n 0  51.484n 0  51.524n {vdd}  51.984n {vdd}
+ 52.024n 0  52.984n 0  53.024n {vdd}  53.484n {vdd}  53.524n 0  53.984n 0
+ 54.024n {vdd}  55.484n {vdd}  55.524n 0  55.984n 0  56.024n {vdd}  57.484n {vdd}
+ 57.524n 0  58.484n 0  58.524n {vdd}  59.484n {vdd}  59.524n 0  60.484n 0
+ 60.524n {vdd}  60.984n {vdd}  61.024n 0  61.484n 0  61.524n {vdd}  61.984n {vdd}
+ 62.024n 0  62.484n 0  62.524n {vdd}  62.984n {vdd}  63.024n 0  63.484n 0
+ 63.524n {vdd}  66.984n {vdd}  67.024n 0  69.984n 0  70.024n {vdd}  70.484n {vdd}
+ 70.524n 0
+ )
Rcopy  scopy  serial_copy  100

* Divider start state: div1 q (ck2) high and div2 q (ck4) high. ck4 then first
* rises at 3.9 ns, and the data above are launched on that edge.
.ic v(xclocks.xdiv1.slave)={vdd}  v(xclocks.xdiv1.slaveb)=0
+   v(xclocks.xdiv1.master)={vdd} v(xclocks.xdiv1.masterb)=0
.ic v(xclocks.xdiv2.slave)={vdd}  v(xclocks.xdiv2.slaveb)=0
+   v(xclocks.xdiv2.master)=0      v(xclocks.xdiv2.masterb)={vdd}

* Q's dummy divider starts as div1 does
.ic v(xclocks.xdivq.slave)={vdd}  v(xclocks.xdivq.slaveb)=0
+   v(xclocks.xdivq.master)={vdd} v(xclocks.xdivq.masterb)=0

.tran 5p 72.5n 0 5p

.control
run
let vhalf = v(vdd_lane)[0] / 2
let vmid  = v(vdrv_lane)[0] / 2

* divider start state and the ck4 edges that launch and take group 0
meas tran div1_q_start   find v(ck2) at=1p
meas tran div2_q_start   find v(ck4) at=1p
meas tran ck4_first_fall when v(ck4)=$&vhalf fall=1
meas tran ck4_first_rise when v(ck4)=$&vhalf rise=1

* average power by group over 64 ns
let p_driver    = -v(vdrv_lane) * i(Vdrv)
let p_lane_vdd  = -v(vdd_lane) * i(Vlane)
let p_predriver = -v(vdd_pre) * i(Vpre)
let p_clocks    = -v(vdd_clocks) * i(Vclocks)
let p_clane     = -v(vdd_clane) * i(Vclane) - v(vdrv_clane) * i(Vcdrv)
meas tran driver_w     avg p_driver    from=6n to=70n
meas tran lane_vdd_w   avg p_lane_vdd  from=6n to=70n
meas tran predriver_w  avg p_predriver from=6n to=70n
meas tran clocks_w     avg p_clocks    from=6n to=70n
meas tran clock_lane_w avg p_clane     from=6n to=70n

* energy per bit: lane groups at 2 Gb/s, shared clocks per payload bit of 8 lanes
let driver_fj     = driver_w / 2e9 * 1e15
let predriver_fj  = predriver_w / 2e9 * 1e15
let serializer_fj = (lane_vdd_w - predriver_w) / 2e9 * 1e15
let clocks_fj     = clocks_w / 16e9 * 1e15
let clock_lane_fj = clock_lane_w / 16e9 * 1e15
echo "driver_fj_per_bit = $&driver_fj"
echo "predriver_fj_per_bit = $&predriver_fj"
echo "serializer_fj_per_bit = $&serializer_fj"
echo "clocks_fj_per_payload_bit = $&clocks_fj"
echo "clock_lane_fj_per_payload_bit = $&clock_lane_fj"

linearize v(ck1) v(pad) v(padc) v(vdd_lane) v(vdrv_lane)
let ui    = 500p
let step  = time[1] - time[0]
let iend  = length(time) - 2
let vhalf = v(vdd_lane)[0] / 2
let vmid  = v(vdrv_lane)[0] / 2

* expected serial stream, d0 .. d7 of each group in turn
compose expected values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0
+ 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0
+ 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1
+ 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0
let nbits = length(expected)
let first = 6

* group 0 leaves on the first rising edge of ck1 after 3 ns
let i = floor(3n / step)
while (v(ck1)[i] gt vhalf) or (v(ck1)[i+1] le vhalf)
  let i = i + 1
end
let ck1_ref = time[i] + step * (vhalf - v(ck1)[i]) / (v(ck1)[i+1] - v(ck1)[i])

* pad delay from the first rising data edge
let i = floor((ck1_ref + first * ui) / step)
while (v(pad)[i] gt vmid) or (v(pad)[i+1] le vmid)
  let i = i + 1
end
let pad_delay = time[i] + step * (vmid - v(pad)[i]) / (v(pad)[i+1] - v(pad)[i]) - ck1_ref - first * ui

* pad level at the centre of every bit against the expected stream
let errors = 0
let n = 0
while n lt nbits
  let i = floor((ck1_ref + pad_delay + (n + 0.5) * ui) / step + 0.5)
  if (v(pad)[i] gt vmid) ne expected[n]
    let errors = errors + 1
  end
  let n = n + 1
end

* Clock-lane edge after each data edge. Conditions leave bare comparisons such
* as i lt iend unbracketed: ngspice reads (i lt iend) as one vector name.
let edges  = 0
let laglo  = 1
let laghi  = 0
let lagsum = 0
let n = 1
while n lt nbits
  if expected[n] ne expected[n-1]
    let i = floor((ck1_ref + pad_delay + (n - 0.3) * ui) / step)
    while (v(pad)[i] - vmid) * (v(pad)[i+1] - vmid) gt 0 and i lt iend
      let i = i + 1
    end
    let tdata = time[i] + step * (vmid - v(pad)[i]) / (v(pad)[i+1] - v(pad)[i])
    let i = i + 1
    while (v(padc)[i] - vmid) * (v(padc)[i+1] - vmid) gt 0 and i lt iend
      let i = i + 1
    end
    let lag = time[i] + step * (vmid - v(padc)[i]) / (v(padc)[i+1] - v(padc)[i]) - tdata
    if lag lt laglo
      let laglo = lag
    end
    if lag gt laghi
      let laghi = lag
    end
    let lagsum = lagsum + lag
    let edges = edges + 1
  end
  let n = n + 1
end
let pad_delay_ps     = pad_delay * 1e12
let clock_lag_ps     = lagsum / edges * 1e12
let clock_lag_min_ps = laglo * 1e12
let clock_lag_max_ps = laghi * 1e12

echo "bits_compared = $&nbits"
echo "bit_errors = $&errors"
echo "pad_delay_ps = $&pad_delay_ps"
echo "data_edges = $&edges"
echo "clock_lag_ps = $&clock_lag_ps"
echo "clock_lag_min_ps = $&clock_lag_min_ps"
echo "clock_lag_max_ps = $&clock_lag_max_ps"
.endc
.end
