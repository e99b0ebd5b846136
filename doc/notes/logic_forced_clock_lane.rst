Forced repair naming the clock lane
===================================

With CTRL bit 2 set and CTRL bits 7:4 at 9, a clean bring-up (logic bench, case
``forced_clock_lane``) ended in step 6 with error code 4, the clock lane's calibration
failed, while CAL_FAIL read 0x000.

Cause: the sequencer added the forced lane to its ten-bit dead-lane set, whose bit 9 is
the clock lane, so the repair rule took the forced lane for a failed clock lane. Fix:
the forced lane is taken into the nine-bit set of the lanes d0 to d7 and the spare, so
values 9 to 15 force nothing and the link comes up ready with no repair.
