Lane deck over its CPU budget
=============================

The lane deck was planned at 4 CPU seconds a simulated bit at a largest step of 5 ps.
Its first runs took 7.2 s a bit at tt and 11.8 s at ss_cold (206 bits, one ngspice
thread each, five corners side by side on 8 cores), and 6.3 s and 11.0 s in the CI run,
so the ss_cold run takes about 40 minutes against the 45 first planned for the bench's
time-out.

Cause: the deck holds about 1,330 MOS devices, a third more than planned. The RX lane
alone has 505, of which the six demux stages are 348, and the four front ends have 176
with wide input pairs and tail devices. At -40 C the slow corner also needs more time
steps. Fix for now: the lane bench's time-out is 90 minutes and the sign-off run's
length is set by ss_cold. Sharing the clock inverters inside rx_demux2 is the first
saving to try when the deck's cost next matters.

With the tier rails, the front end with the ladder-tap trim and the calls to the logic
and the model, runs made two at a time took 7.24 CPU seconds a bit at tt, 6.97 at
ss_hot and 7.53 at ss_cold (``build/lane/CORNER``, schematic). Each run now also spends
about 90 CPU seconds on the front end at typical and the logic's calibration and about
110 on the block runs at its corner, 1639 to 1752 CPU seconds for the whole bench. The
ss_cold run cost less than in the CI run, where five corners shared the machine; the
two figures were not measured under the same load.
