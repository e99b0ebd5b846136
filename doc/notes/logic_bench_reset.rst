Reset test that never reset
===========================

The first run of the logic bench counted 398 unknown output bits after reset, and the
model's trim-range check fired on all ten front ends 50 ns into the run.

Cause: the bench declared the lower tier's reset with an initial value of 0. Icarus
gives a declaration's value at time zero without an event, so no asynchronous reset
saw a falling edge, sb_rst_n stayed unknown and so did every upper-tier register. Fix:
the reset starts unknown and the bench drives it low at time zero, as a pad would. No
output bit of either tier is then unknown during or after reset.
