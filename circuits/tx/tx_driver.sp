* ------------------------------------------------------------------------------
* tx_driver.sp    low-swing NMOS-NMOS pad driver with CMOS predriver
* ------------------------------------------------------------------------------
.subckt tx_driver din pad vdd vdrv vss

* Drive the pull-up gate through two stages and the pull-down gate through
* three. The three-stage branch is sized up so that both gates cross together
* and the pad edges match within a few ps.

* pull-up predriver, tapered by five
XP1  upb     din     vdd  vdd  sg13_lv_pmos w=2.4u  l=0.13u
XN1  upb     din     vss  vss  sg13_lv_nmos w=1.3u  l=0.13u   $ 1.3u: extracted pad edges within 3 ps
XP2  up      upb     vdd  vdd  sg13_lv_pmos w=12u   l=0.13u ng=4
XN2  up      upb     vss  vss  sg13_lv_nmos w=6u    l=0.13u ng=2

* pull-down predriver, tapered by three
XP11 downb   din     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
XN11 downb   din     vss  vss  sg13_lv_nmos w=1u    l=0.13u
XP12 downi   downb   vdd  vdd  sg13_lv_pmos w=6u    l=0.13u ng=2
XN12 downi   downb   vss  vss  sg13_lv_nmos w=3u    l=0.13u
XP13 down    downi   vdd  vdd  sg13_lv_pmos w=15u   l=0.13u ng=6
XN13 down    downi   vss  vss  sg13_lv_nmos w=7.5u  l=0.13u ng=3

* Output pair, about 24 Ohm each at mid-swing at tt and 34 Ohm at ss_hot. The
* pull-up is a source follower whose overdrive shrinks as the pad nears vdrv, so
* it is wider than the pull-down.
XNU  vdrv    up      pad  vss  sg13_lv_nmos w=60u   l=0.13u ng=30
XND  pad     down    vss  vss  sg13_lv_nmos w=36u   l=0.13u ng=18
.ends tx_driver
