Real-number model over its CPU budget
=====================================

The full-width SystemVerilog model is budgeted at about 5 CPU seconds per 10 us of link
time in Icarus 13, since the logic bench runs some 35 bring-ups of about 10 us each. Its
first version took 15.0 CPU s for 10.2 us, measured with a throw-away bench that drove
random words into the trees and released the dividers.

Cause: every lane had its own tree, replica, samplers, dividers and demux processes,
each woken on every edge of the shared clocks, and the channel formed its far pad from
four transport-delayed copies of the near pad and two of each neighbour, so the far
pad and the front end were woken several times a bit. Calls into the bit-order
package for every bit and every demux output cost about 2 s more. Fix: the nine trees,
replicas, samplers, latches and demuxes that share their clocks are each one process
over a 9-bit or 72-bit vector, one divider pair stands for the nine identical ones,
the channel takes one level a unit interval on a tick just after each bit leaves the
final mux and keeps only the sum of each kind of neighbour, the seven lanes without a
neighbour on the other bit grid use a shorter form of it, the driver is a continuous
assignment, and the bit-order tables are applied by generate-time wiring, reduced to a
plain copy while they are the identity. The soak case of ``tb/phy_model_tb.sv``
(calibration, release and PRBS7 on nine lanes up to 10 us) then took 2.9 to 4.5 CPU s
in ten runs on a shared machine with a load average of 13 on its 8 cores.

A version with the ten channels in one row module, joined by unpacked real-array ports,
took 7.2 CPU s with 1.06 million thread events against 0.73 million for the per-lane
channels, so the per-lane channel modules were kept. The cause of the extra events was
not isolated.
