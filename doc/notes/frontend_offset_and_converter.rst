Front-end offset, kickback and converter
========================================

Input pair at minimum length. A 16/0.13 um input pair gave 3.2 mV of offset sigma
instead of the 2.2 mV expected from its area. The kit's mismatch model draws a length
error of about 2 nm for every device, which does not shrink with width. Fix: the pair
is 24/0.2 um (4 fingers), 1.2 to 1.4 mV sigma.

Reference kickback. With a 0.5 pF bypass the reference moved 18 mV peak to peak. The
single-ended pad drive swings the pair's tail by about 130 mV, which couples through the
reference device's gate capacitance. Fix: a 1.35 pF cap_cmim, 8 mV peak to peak.

Converter duty cycle. A five-transistor comparator with 0.13 um devices and two
inverters gave 37 to 41 ps of duty error at three corners, because its rising edge is
slower. Fix: three inverters with the first skewed to P/N 1.4, a larger converter
current and a 1.2/0.3 um mirror, -5 to +16.5 ps over the five corners.

Gain for calibration. With one inverter after the comparator, dout needed 3.6 mV at the
pad to go from 10 % to 90 %, more than a trim step, so the code next to zero left dout
mid-rail. Fix: three inverter stages, 0.08 mV.

Converter offset. 0.13 um devices gave 5.7 mV sigma referred to the pad and a fixed
offset from -4.9 mV (ff_hot) to +4.5 mV (ss_cold), from the unequal drain voltages of
the mirror. Fix: a 4/0.2 um pair and a 1.2/0.3 um mirror, 3.8 mV sigma.

Converter headroom. The converter's current source ran in triode at every corner. The
converter, its trim and the tail's headroom were redesigned, as told in the note on the
front end's trim and headroom; the paragraphs above describe the earlier circuit.

Figures are from the front-end block bench and scratch mismatch runs with the kit's
mismatch sections at the corners named, on the schematic.
