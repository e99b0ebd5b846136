* ------------------------------------------------------------------------------
* rx_replica.sp    half-scale copy of one clock-tree path for the data
* ------------------------------------------------------------------------------
.subckt rx_replica in out_rise out_fall vdd vss

* Each stage is half the tree's in units of rx_clkbuf and drives half its load:
* one live branch at half the wire's capacitance and twice its resistance, and
* the other two as one wire of the tree's into dummy stages. A dummy stage drives
* the load of the stages it stands for: an unloaded one switches early and its
* gate-drain charge made the stage ahead 4 ps slower than the tree's.

* root stage, with the other half of the tree root's input as a dummy
X1      in      root    vdd  vss  rx_clkbuf m=5
Xd1     in      dummy1  vdd  vss  rx_clkbuf m=5
XCd1    dummy1  vss     cparasitic c=52f       $ one and a half trunks with their stage inputs

* one of the tree root's two retime flop clock pins (rx_clock_tree)
XNd2    vss     root    vss  vss  sg13_lv_nmos w=0.74u l=0.13u
XPd2    vdd     root    vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u

* live trunk, 120 um
XC10    root    vss     cparasitic c=2f
XR10    root    ta      Rparasitic r=41.2
XC11    ta      vss     cparasitic c=4f
XR11    ta      tb      Rparasitic r=41.2
XC12    tb      vss     cparasitic c=4f
XR12    tb      trunk   Rparasitic r=41.2
XC13    trunk   vss     cparasitic c=2f

* other two trunks
XC14    root    vss     cparasitic c=4f
XR14    root    oa      Rparasitic r=20.6
XC15    oa      vss     cparasitic c=8f
XR15    oa      ob      Rparasitic r=20.6
XC16    ob      vss     cparasitic c=8f
XR16    ob      otrunk  Rparasitic r=20.6
XC17    otrunk  vss     cparasitic c=4f
Xd10    otrunk  dummy10 vdd  vss  rx_clkbuf m=4
XCd10   dummy10 vss     cparasitic c=40f       $ two half-scale second stages' branches and leaf stages

* second stage
X2      trunk   mid     vdd  vss  rx_clkbuf m=2

* live branch, 40 um
XC20    mid     vss     cparasitic c=2f
XR20    mid     branch  Rparasitic r=41.2
XC21    branch  vss     cparasitic c=2f

* other two branches
XC22    mid     vss     cparasitic c=4f
XR22    mid     obranch Rparasitic r=20.6
XC23    obranch vss     cparasitic c=4f
Xd20    obranch dummy20 vdd  vss  rx_clkbuf m=2
XCd20   dummy20 vss     cparasitic c=19f       $ two half-scale leaf wires and pins, dummy gate 0.5/1.8 um

* Leaf stage of one unit. The rise sampler's data pin (0.6/1.6 um) carries more
* gate than the clock pin it stands for (0.4/0.8 um), so each tree leaf carries a
* dummy gate for twice the difference (rx_lane, rx_leafload).
X3      branch  leaf    vdd  vss  rx_clkbuf m=1

* leaf wire, 40 um
XC30    leaf    vss     cparasitic c=2f
XR30    leaf    out_rise Rparasitic r=41.2
XC31    out_rise vss    cparasitic c=2f

* Copy of the fall sampler's clock inverter in rx_lane, one unit as there. It
* drives the fall sampler's data pin, which the tree's inverter meets as the
* clock pin and a dummy (rx_lane).
X4      out_rise out_fall vdd vss rx_clkbuf m=1
.ends rx_replica

* ------------------------------------------------------------------------------
* Input stage of the replica as the load of an aggressor's front end
* ------------------------------------------------------------------------------
* The aggressors' replicas drive nothing that is measured, so only the load
* their front ends see is kept: the root stage with its dummy, its three trunks,
* and the second stage where the live trunk ends, with its load.
.subckt rx_replica_load in vdd vss

* root stage, with the tree root's input load
X1      in      root    vdd  vss  rx_clkbuf m=5
Xd1     in      dummy1  vdd  vss  rx_clkbuf m=5
XCd1    dummy1  vss     cparasitic c=52f
XNd2    vss     root    vss  vss  sg13_lv_nmos w=0.74u l=0.13u
XPd2    vdd     root    vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u

* live trunk, 120 um
XC10    root    vss     cparasitic c=2f
XR10    root    ta      Rparasitic r=41.2
XC11    ta      vss     cparasitic c=4f
XR11    ta      tb      Rparasitic r=41.2
XC12    tb      vss     cparasitic c=4f
XR12    tb      trunk   Rparasitic r=41.2
XC13    trunk   vss     cparasitic c=2f

* other two trunks
XC14    root    vss     cparasitic c=4f
XR14    root    oa      Rparasitic r=20.6
XC15    oa      vss     cparasitic c=8f
XR15    oa      ob      Rparasitic r=20.6
XC16    ob      vss     cparasitic c=8f
XR16    ob      otrunk  Rparasitic r=20.6
XC17    otrunk  vss     cparasitic c=4f
Xd10    otrunk  dummy10 vdd  vss  rx_clkbuf m=4
XCd10   dummy10 vss     cparasitic c=40f

* second stage with a half-scale second stage's load
X2      trunk   mid     vdd  vss  rx_clkbuf m=2
XCd2    mid     vss     cparasitic c=20f
.ends rx_replica_load
