TX divider too slow for the final mux
=====================================

The first tx_div2 used single-ended latches with clocked keepers, an inverter for
slaveb and small output buffers. From ck1 to ck2 took 365 ps, and ck2 and ck2b crossed
36 to 40 ps apart. With the 500 MHz divider on ck1b, the 500 MHz outputs changed only
8 ps after the final mux's capture edge at tt.

Cause: the divider and 500 MHz mux delay was about half a 1 GHz period, so the
planned opposite-edge clocking put the change on the capture edge. Fix: differential
latches with weak cross-coupled keepers, output buffers of 10/20 um, and the 500 MHz
divider clocked on ck1. ck1 to ck2 is now 245 ps, the pair crosses within 10 ps, and the
final mux has 654 ps of setup and 327 ps of hold at tt (``benches/blocks/tx_lane.sp``, schematic).
