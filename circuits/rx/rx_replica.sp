* ------------------------------------------------------------------------------
* rx_replica.sp    half-scale copy of one clock-tree path for the data
* ------------------------------------------------------------------------------
.subckt rx_replica in out_rise out_fall vdd vss

* Each stage is half the tree's and drives half its load: one live branch,
* dummy gates for the other two, and the wires at half the capacitance and
* twice the resistance. The data pins of the two samplers stand for the leaf's
* clock pins.

* root stage, with a dummy gate making its input load the tree root's
X1      in      root    vdd  vss  rx_clkbuf scale=5
XN1     vss     in      vss  vss  sg13_lv_nmos w=2.5u  l=0.13u
XP1     vdd     in      vdd  vdd  sg13_lv_pmos w=5u    l=0.13u

* live trunk, 120 um
XC10    root    vss     cparasitic c=2f
XR10    root    ta      Rparasitic r=41.2
XC11    ta      vss     cparasitic c=4f
XR11    ta      tb      Rparasitic r=41.2
XC12    tb      vss     cparasitic c=4f
XR12    tb      trunk   Rparasitic r=41.2
XC13    trunk   vss     cparasitic c=2f

* other two trunks
XC14    root    vss     cparasitic c=24f
XN10    vss     root    vss  vss  sg13_lv_nmos w=2u    l=0.13u
XP10    vdd     root    vdd  vdd  sg13_lv_pmos w=4u    l=0.13u

* second stage
X2      trunk   mid     vdd  vss  rx_clkbuf scale=2

* live branch, 40 um
XC20    mid     vss     cparasitic c=2f
XR20    mid     branch  Rparasitic r=41.2
XC21    branch  vss     cparasitic c=2f

* other two branches
XC22    mid     vss     cparasitic c=8f
XN20    vss     mid     vss  vss  sg13_lv_nmos w=1u    l=0.13u
XP20    vdd     mid     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u

* Leaf stage at 1.2 rather than 1: the rise sampler's data pin has 0.6u more
* NMOS gate than the clock pin it stands for.
X3      branch  leaf    vdd  vss  rx_clkbuf scale=1.2

* leaf wire, 40 um
XC30    leaf    vss     cparasitic c=2f
XR30    leaf    out_rise Rparasitic r=41.2
XC31    out_rise vss    cparasitic c=2f

* copy of the fall sampler's clock inverter, with the same load
X4      out_rise out_fall vdd vss rx_clkbuf scale=1
.ends rx_replica

* ------------------------------------------------------------------------------
* Input stage of the replica as the load of an aggressor's front end
* ------------------------------------------------------------------------------
* The aggressors' replicas drive nothing that is measured, so only the load
* their front ends see is kept. That is the root stage with its dummy gate, its
* three trunks, and the second stage's gate where the live trunk ends.
.subckt rx_replica_load in vdd vss

* root stage, with the tree root's input load
X1      in      root    vdd  vss  rx_clkbuf scale=5
XN1     vss     in      vss  vss  sg13_lv_nmos w=2.5u  l=0.13u
XP1     vdd     in      vdd  vdd  sg13_lv_pmos w=5u    l=0.13u

* live trunk, 120 um
XC10    root    vss     cparasitic c=2f
XR10    root    ta      Rparasitic r=41.2
XC11    ta      vss     cparasitic c=4f
XR11    ta      tb      Rparasitic r=41.2
XC12    tb      vss     cparasitic c=4f
XR12    tb      trunk   Rparasitic r=41.2
XC13    trunk   vss     cparasitic c=2f

* other two trunks
XC14    root    vss     cparasitic c=24f
XN10    vss     root    vss  vss  sg13_lv_nmos w=2u    l=0.13u
XP10    vdd     root    vdd  vdd  sg13_lv_pmos w=4u    l=0.13u

* second stage's gate, scale 2
XN2     vss     trunk   vss  vss  sg13_lv_nmos w=1u    l=0.13u
XP2     vdd     trunk   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
.ends rx_replica_load
