Replica slower than the clock tree
==================================

The first replica was 4 to 6 ps slower than the tree. The rising sampler's data pin
carries 0.6 um more NMOS gate than the clock pin it mirrors, so the replica's leaf stage
carried about 1.1 fF more than the tree's.

Fix: the replica's leaf stage is scaled 1.2, and a 0.6 um dummy gate on the falling
sampler's clock inverter output matches the mirrored inverter's load. Tree minus
replica is now 0.07 ps on the rising path and 0.8 ps on the falling path at tt (RX lane
block bench, schematic), against 10 ps budgeted.

The unit clock stage replaced the scaled leaf: the replica's leaf is now one unit of
rx_clkbuf and every tree leaf carries a dummy gate for the data pin's difference (design
note on the unit clock stage of the RX tree and replica, section 2).
