Sampler aperture depends on the data edge
=========================================

In the first rx_flop, rising data needed 47 ps of setup and falling data 6 ps. The
master's NMOS input is gated by clkb, which switches one inverter before the PMOS gate's
clki, so the two data polarities were sampled about 40 ps apart. Fix: the master's NMOS
input pair is 1.0 um instead of 0.4 um, which gives 20.6 and 23.8 ps. The latch, demux
and divider took the same change.

Still open: the flop samples about 22 ps before its clock pin's edge at tt (29 ps at
ss_hot, 16 ps at ff_cold), so the lane's samplers sit slightly early in the eye (the
lane prints sample_place_ps). Three changes to the clock inverters were tried and
none kept: a weaker first inverter moved only the falling-data setup, later keeper
phases moved it by about 2 ps, and two more inverters overshot to 35 ps late.
