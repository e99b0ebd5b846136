Word search ran at every 250 MHz edge
=====================================

The clean case of the logic bench (``python3 -m sim.logic``, RTL on the model) took 28
to 31 CPU seconds for 16 us of simulated time.

Cause: the upper tier's search of the 16 rotations of nine lanes for the training
word was a combinational block that Icarus evaluated at every edge of rx_ck250, about
150 function calls each 4 ns, although alignment reads it for some 20 words of a
bring-up. Fix: the search returns nothing outside the alignment state. The logic is
unchanged, and the same case then took 12 CPU seconds.
