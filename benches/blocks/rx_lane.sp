rx_lane block bench: clock tree, replica and lane d3 from two converters
* ------------------------------------------------------------------------------
* rx_lane.sp    block bench of the RX clock tree and lane
* ------------------------------------------------------------------------------
.include circuits/rx/rx_clkbuf.sp
.include circuits/rx/rx_flop.sp
.include circuits/rx/rx_latch.sp
.include circuits/rx/rx_demux2.sp
.include circuits/rx/rx_div2.sp
.include circuits/rx/rx_clock_tree.sp
.include circuits/rx/rx_replica.sp
.include circuits/rx/rx_leafload.sp
.include circuits/rx/rx_lane.sp

* Setup and hold of rx_flop at the corner, from the flop setup bench at tt. A
* script running another corner puts that corner's figures here.
.csparam flop_setup_ps = 23.8
.csparam flop_hold_ps  = -20.2

* supplies by group
Vtree   vddtree  0        {vdd}
Vlane   vddlane  0        {vdd}
Vbench  vddbench 0        {vdd}

* Converters of the clock lane and d3, each loaded by its root. The sources are
* inverted, so the root falls at 1 ns and din carries PRBS7 with edges 250 ps
* before the clock's.
Vclk    clksrc   0        pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
Rclk    clksrc   clkcv    200
XPc     root     clkcv    vddbench vddbench sg13_lv_pmos w=3u    l=0.13u
XNc     root     clkcv    0        0        sg13_lv_nmos w=1.5u  l=0.13u
Vdat    datsrc   0        pwl(
+ 0 0  3.73n 0  3.77n {vdd}  6.73n {vdd}  6.77n 0  7.23n 0
+ 7.27n {vdd}  9.73n {vdd}  9.77n 0  10.73n 0  10.77n {vdd}  12.73n {vdd}
+ 12.77n 0  13.23n 0  13.27n {vdd}  13.73n {vdd}  13.77n 0  14.23n 0
+ 14.27n {vdd}  15.73n {vdd}  15.77n 0  17.73n 0  17.77n {vdd}  18.73n {vdd}
+ 18.77n 0  19.23n 0  19.27n {vdd}  20.73n {vdd}  20.77n 0  21.23n 0
+ 21.27n {vdd}  21.73n {vdd}  21.77n 0  22.73n 0  22.77n {vdd}  23.73n {vdd}
+ 23.77n 0  25.23n 0  25.27n {vdd}  25.73n {vdd}  25.77n 0  26.23n 0
+ 26.27n {vdd}  26.73n {vdd}  26.77n 0  27.23n 0  27.27n {vdd}  28.23n {vdd}
+ 28.27n 0  30.73n 0  30.77n {vdd}  31.23n {vdd}  31.27n 0  31.73n 0
+ 31.77n {vdd}  33.73n {vdd}  33.77n 0  35.23n 0  35.27n {vdd}  36.73n {vdd}
+ 36.77n 0  37.23n 0  37.27n {vdd}  38.23n {vdd}  38.27n 0  38.73n 0
+ 38.77n {vdd}  39.73n {vdd}  39.77n 0  40.73n 0  40.77n {vdd}  41.23n {vdd}
+ 41.27n 0  42.23n 0  42.27n {vdd}  42.73n {vdd}  42.77n 0  43.23n 0
+ 43.27n {vdd}  43.73n {vdd}  43.77n 0  44.73n 0  44.77n {vdd}  45.23n {vdd}
+ 45.27n 0  47.23n 0  47.27n {vdd}  47.73n {vdd}  47.77n 0  48.73n 0
+ 48.77n {vdd}  50.23n {vdd}  50.27n 0  51.23n 0  51.27n {vdd}  51.73n {vdd}
+ 51.77n 0  52.23n 0  52.27n {vdd}  53.23n {vdd}  53.27n 0  53.73n 0
+ 53.77n {vdd}  54.23n {vdd}  54.27n 0  55.73n 0  55.77n {vdd}  56.23n {vdd}
+ 56.27n 0  57.73n 0  57.77n {vdd}  58.73n {vdd}  58.77n 0  59.73n 0
+ 59.77n {vdd}  60.73n {vdd}  60.77n 0  61.23n 0  61.27n {vdd}  61.73n {vdd}
+ 61.77n 0  62.23n 0  62.27n {vdd}  62.73n {vdd}  62.77n 0  63.23n 0
+ 63.27n {vdd}  63.73n {vdd}  63.77n 0  67.23n 0  67.27n {vdd}  70.23n {vdd}
+ 70.27n 0  70.73n 0  70.77n {vdd}  73.23n {vdd}  73.27n 0  74.23n 0
+ 74.27n {vdd}  76.23n {vdd}  76.27n 0  76.73n 0  76.77n {vdd}  77.23n {vdd}
+ 77.27n 0  77.73n 0  77.77n {vdd}  79.23n {vdd}  79.27n 0  81.23n 0
+ 81.27n {vdd}  82.23n {vdd}  82.27n 0  82.73n 0  82.77n {vdd}  84.23n {vdd}
+ 84.27n 0  84.73n 0  84.77n {vdd}  85.23n {vdd}  85.27n 0  86.23n 0
+ 86.27n {vdd}  87.23n {vdd}  87.27n 0  88.73n 0  88.77n {vdd}  89.23n {vdd}
+ 89.27n 0  89.73n 0  89.77n {vdd}  90.23n {vdd}  90.27n 0  90.73n 0
+ 90.77n {vdd}  91.73n {vdd}  91.77n 0  94.23n 0  94.27n {vdd}  94.73n {vdd}
+ 94.77n 0  95.23n 0  95.27n {vdd}  97.23n {vdd}  97.27n 0  98.73n 0
+ 98.77n {vdd}  100.23n {vdd}  100.27n 0  100.73n 0  100.77n {vdd}  101.73n {vdd}
+ 101.77n 0  102.23n 0  102.27n {vdd}  103.23n {vdd}  103.27n 0  104.23n 0
+ 104.27n {vdd}  104.73n {vdd}  104.77n 0  105.73n 0  105.77n {vdd}  106.23n {vdd}
+ 106.27n 0  106.73n 0  106.77n {vdd}  107.23n {vdd}  107.27n 0  108.23n 0
+ 108.27n {vdd}  108.73n {vdd}  108.77n 0  110.73n 0  110.77n {vdd}  111.23n {vdd}
+ 111.27n 0  112.23n 0  112.27n {vdd}  113.73n {vdd}  113.77n 0  114.73n 0
+ 114.77n {vdd} )
Rdat    datsrc   datcv    200
XPd     din      datcv    vddbench vddbench sg13_lv_pmos w=3u    l=0.13u
XNd     din      datcv    0        0        sg13_lv_nmos w=1.5u  l=0.13u

* rx_div_rstb into the tree's retime, released between root rising edges, so the
* dividers start on the leaf rising edge after 7 ns (7.25 ns at tt). The kit's
* standard cells for the retime are included by the script that runs this deck.
Vrst    rstsrc   0        pwl(0 0 4.58n 0 4.62n {vdd})
Rrst    rstsrc   rstb     200

* tree, with d3 on leaf 4 and the other lanes' clock and reset pins on the rest
Xtree   root     rstb
+ leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8
+ rstb0 rstb1 rstb2 rstb3 rstb4 rstb5 rstb6 rstb7 rstb8 vddtree 0 rx_clock_tree
Xload0  leaf0    vddtree  0        rx_leafload
Xload1  leaf1    vddtree  0        rx_leafload
Xload2  leaf2    vddtree  0        rx_leafload
Xload3  leaf3    vddtree  0        rx_leafload
Xload5  leaf5    vddtree  0        rx_leafload
Xload6  leaf6    vddtree  0        rx_leafload
Xload7  leaf7    vddtree  0        rx_leafload
Xload8  leaf8    vddtree  0        rx_leafload
Xrload0 rstb0    vddtree  0        rx_resetload
Xrload1 rstb1    vddtree  0        rx_resetload
Xrload2 rstb2    vddtree  0        rx_resetload
Xrload3 rstb3    vddtree  0        rx_resetload
Xrload5 rstb5    vddtree  0        rx_resetload
Xrload6 rstb6    vddtree  0        rx_resetload
Xrload7 rstb7    vddtree  0        rx_resetload
Xrload8 rstb8    vddtree  0        rx_resetload
Xlane   din      leaf4    rstb4    q0 q1 q2 q3 q4 q5 q6 q7 ck4 vddlane 0 rx_lane

* logic inputs: a flop's data pin and 5 fF of wire on each output
XPl0    vddbench q0       vddbench vddbench sg13_lv_pmos w=0.8u  l=0.13u
XNl0    0        q0       0        0        sg13_lv_nmos w=0.4u  l=0.13u
XPl1    vddbench q1       vddbench vddbench sg13_lv_pmos w=0.8u  l=0.13u
XNl1    0        q1       0        0        sg13_lv_nmos w=0.4u  l=0.13u
XPl2    vddbench q2       vddbench vddbench sg13_lv_pmos w=0.8u  l=0.13u
XNl2    0        q2       0        0        sg13_lv_nmos w=0.4u  l=0.13u
XPl3    vddbench q3       vddbench vddbench sg13_lv_pmos w=0.8u  l=0.13u
XNl3    0        q3       0        0        sg13_lv_nmos w=0.4u  l=0.13u
XPl4    vddbench q4       vddbench vddbench sg13_lv_pmos w=0.8u  l=0.13u
XNl4    0        q4       0        0        sg13_lv_nmos w=0.4u  l=0.13u
XPl5    vddbench q5       vddbench vddbench sg13_lv_pmos w=0.8u  l=0.13u
XNl5    0        q5       0        0        sg13_lv_nmos w=0.4u  l=0.13u
XPl6    vddbench q6       vddbench vddbench sg13_lv_pmos w=0.8u  l=0.13u
XNl6    0        q6       0        0        sg13_lv_nmos w=0.4u  l=0.13u
XPl7    vddbench q7       vddbench vddbench sg13_lv_pmos w=0.8u  l=0.13u
XNl7    0        q7       0        0        sg13_lv_nmos w=0.4u  l=0.13u
Cw0     q0       0        5f
Cw1     q1       0        5f
Cw2     q2       0        5f
Cw3     q3       0        5f
Cw4     q4       0        5f
Cw5     q5       0        5f
Cw6     q6       0        5f
Cw7     q7       0        5f

* word clock into the logic's clock buffer and its wire
XPck    vddbench ck4      vddbench vddbench sg13_lv_pmos w=2u    l=0.13u
XNck    0        ck4      0        0        sg13_lv_nmos w=1u    l=0.13u
Cwck    ck4      0        10f

.control
save root din rstb rstb4 vddlane ck4 q0 q1 q2 q3 q4 q5 q6 q7 vtree#branch vlane#branch
save xlane.clkl xlane.clkf xlane.rstbl xlane.drise xlane.dfall xlane.seven xlane.even xlane.sfall
save xlane.c2 xlane.c2b xlane.c4 xlane.c4b xlane.e0 xlane.e1 xlane.o0 xlane.o1
let tstop = 100e-9
tran 2p $&tstop 0 5p
wrdata rx_lane_outputs.txt ck4 q0 q1 q2 q3 q4 q5 q6 q7 din
meas tran supply find v(vddlane) at=10n
let vmid = 0.5*supply

* insertion delays, both edges, after the root's fall at 21 ns and rise at 21.5 ns
meas tran tree_fall trig v(root) val=$&vmid fall=1 td=20.9n targ v(xlane.clkl) val=$&vmid rise=1 td=20.9n
meas tran tree_rise trig v(root) val=$&vmid rise=1 td=21.4n targ v(xlane.clkl) val=$&vmid fall=1 td=21.4n
meas tran treef_rise trig v(root) val=$&vmid rise=1 td=21.4n targ v(xlane.clkf) val=$&vmid rise=1 td=21.4n
meas tran treef_fall trig v(root) val=$&vmid fall=1 td=20.9n targ v(xlane.clkf) val=$&vmid fall=1 td=20.9n
meas tran rep_fall trig v(din) val=$&vmid fall=1 td=20.4n targ v(xlane.drise) val=$&vmid rise=1 td=20.4n
meas tran rep_rise trig v(din) val=$&vmid rise=1 td=20.4n targ v(xlane.drise) val=$&vmid fall=1 td=20.4n
meas tran repf_rise trig v(din) val=$&vmid rise=1 td=20.4n targ v(xlane.dfall) val=$&vmid rise=1 td=20.4n
meas tran repf_fall trig v(din) val=$&vmid fall=1 td=20.4n targ v(xlane.dfall) val=$&vmid fall=1 td=20.4n

* supply power from 20 ns, a whole number of 250 MHz periods
meas tran itree avg i(vtree) from=20n to=$&tstop
meas tran ilane avg i(vlane) from=20n to=$&tstop

* Timing windows at every retiming and demultiplexer input: for each capture
* edge, the last data crossing within one bit before it and the first within
* one bit after it. The latch closes on clkl rising. Where the data repeats a
* bit there is no crossing, and that measure reports out of interval.
set names  = ( latch      demux_even demux_odd   demux_q0q4 demux_q1q5 demux_q2q6 demux_q3q7 sampler_rise sampler_fall )
set dnodes = ( xlane.seven xlane.even xlane.sfall xlane.e0  xlane.o0   xlane.e1   xlane.o1   xlane.drise  xlane.dfall )
set clocks = ( xlane.clkl xlane.c2   xlane.c2    xlane.c4   xlane.c4   xlane.c4   xlane.c4   xlane.clkl   xlane.clkf )
set clockb = ( xlane.clkl xlane.c2b  xlane.c2b   xlane.c4b  xlane.c4b  xlane.c4b  xlane.c4b  xlane.clkl   xlane.clkf )
set bits   = ( 1n         1n         1n          2n         2n         2n         2n         0.5n         0.5n )
let tbegin = 14n
let setup_slack = vector(9)
let hold_slack = vector(9)
let entry = 1
while entry le 9
  set dnode = $dnodes[$&entry]
  set clka = $clocks[$&entry]
  set clkb = $clockb[$&entry]
  let bit = $bits[$&entry]
  let setup = 1
  let hold = 1
  foreach clock $clka $clkb
    let edge = 1
    let more = 1
    while more
      let tclk = -1
      meas tran tclk when v($clock)=$&vmid rise=$&edge from=$&tbegin
      if tclk lt 0
        let more = 0
      else
        let before = tclk - bit
        let after = tclk + bit
        let tdat = -1
        meas tran tdat when v($dnode)=$&vmid cross=LAST from=$&before to=$&tclk
        if tdat gt 0
          if tclk - tdat lt setup
            let setup = tclk - tdat
          end
        end
        if after lt tstop
          let tdat = -1
          meas tran tdat when v($dnode)=$&vmid cross=1 from=$&tclk to=$&after
          if tdat gt 0
            if tdat - tclk lt hold
              let hold = tdat - tclk
            end
          end
        end
        let edge = edge + 1
      end
    end
  end
  let setup_slack[entry-1] = setup*1e12 - flop_setup_ps
  let hold_slack[entry-1] = hold*1e12 - flop_hold_ps
  let entry = entry + 1
end

let tree_ps = 0.5*(tree_fall + tree_rise)*1e12
let replica_ps = 0.5*(rep_fall + rep_rise)*1e12
let tree_fall_path_ps = 0.5*(treef_fall + treef_rise)*1e12
let replica_fall_path_ps = 0.5*(repf_fall + repf_rise)*1e12
let tree_minus_replica = tree_ps - replica_ps
let fall_tree_minus_replica = tree_fall_path_ps - replica_fall_path_ps
let tree_uw = -itree*supply*1e6
let lane_uw = -ilane*supply*1e6
let lane_pj = lane_uw*1e-6/2e9*1e12
echo
echo flop_setup_ps = $&flop_setup_ps
echo flop_hold_ps = $&flop_hold_ps
let entry = 1
while entry le 9
  let setup = setup_slack[entry-1]
  let hold = hold_slack[entry-1]
  echo $names[$&entry]_setup_slack_ps = $&setup
  echo $names[$&entry]_hold_slack_ps = $&hold
  let entry = entry + 1
end
echo tree_delay_ps = $&tree_ps
echo replica_delay_ps = $&replica_ps
echo tree_minus_replica_ps = $&tree_minus_replica
echo tree_fall_clock_delay_ps = $&tree_fall_path_ps
echo replica_fall_data_delay_ps = $&replica_fall_path_ps
echo fall_tree_minus_replica_ps = $&fall_tree_minus_replica
echo tree_power_uw = $&tree_uw
echo lane_power_uw = $&lane_uw
echo lane_energy_pj_per_bit = $&lane_pj
.endc
.end
