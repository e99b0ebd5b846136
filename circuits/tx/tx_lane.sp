* ------------------------------------------------------------------------------
* tx_lane.sp    one data lane: 8:1 tree and pad driver
* ------------------------------------------------------------------------------
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b pad vdd vdrv vss
Xser  d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b serial vdd vss tx_serializer
Xdrv  serial pad vdd vdrv vss tx_driver
.ends tx_lane
