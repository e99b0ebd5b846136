Front-end trim and headroom
===========================

Converter source in triode (L1). The five-transistor converter put its current source
at 0.10 to 0.14 V against a saturation voltage of 0.18 to 0.22 V. Lowering the
amplifier's common mode could not fix it. In the static state where the converter's
output sits at the high rail, the mirror forces equal currents in both halves of the
pair, so the tail node rises to the higher input (twice the common mode) plus the
pair's gate voltage. Fix: each half of the converter's pair drives its own NMOS diode,
one diode is mirrored to the output and the other through a PMOS mirror, so the tail
follows the lower input. The converter's pair is 8/0.13 um for a low gate voltage, and
its source keeps 61 mV above saturation at ss_hot with the pad low, 73 mV with it high.

Systematic offset of the new converter. With 0.3 um PMOS mirror devices the NMOS
mirror that feeds them sat 0.33 V below its diode, and the input-referred offset moved
from 2.5 mV (ss, -40 C, 1.26 V) to 6.4 mV (ss_hot) and from 2.3 to 6.6 mV on ff, which
the search at the opposite extreme cannot remove. Fix: the PMOS mirror is 6/0.2 um with
two fingers, which lifts that node near its diode; the systematic offset now moves by at
most 1.2 mV between a corner and its search condition.

Duty cycle of the new converter. Its pull-up passes two mirrors and its pull-down one,
and the difference follows the corner. At code 15 the duty error is -10.3 ps at
ss_cold, 0.6 ps at tt, 6.3 ps at ss_hot and 35.5 ps at ff_hot. A wider PMOS mirror,
longer NMOS mirrors and a keep-alive current in the diodes each traded this spread
against the offset drift above, and the drift was kept small. The converter was later
doubled into two mirror-image halves, as told in the note on the front-end repairs.

Tail headroom (L2). At ss_hot with the pad high the amplifier's tail had 9 mV above
saturation, and it was in triode at vdd 1.14 V with vdrv 0.42 V. Fix: the input pair's
bodies sit on its tail in their own n-well, and the tail runs at 2.2 uA/um. It now keeps
82 mV at vdd 1.14 V with vdrv 0.42 V and 105 mV at ss_hot.

Bias fingers (L3). The bias diode had 0.4 um fingers and the tails 5.2 um ones, so the
mirror ratio moved by up to 23 % over the corners. Fix: the diode, the amplifier's tail
and the converter's source all use one 4/0.3 um finger (4, 40 and 12 fingers).

Trim step following gm (L4). Current steering into the amplifier's loads gave a step of
1.97 mV at ss_cold and 3.44 mV at ff_hot, and a span of only -28 to +33 mV at ss_cold.
Fix: the reference input takes a tap of an rppd ladder from vdrv. A step is vdrv/111,
3.39 to 3.78 mV, and the span reaches at least -50.1 and +54.8 mV at every corner. Three
trim bits select one of eight fine taps through an NMOS tree that carries no current;
trim3 and trim4 shift the fine taps by shorting one of a pair of segments, the pair
keeping the ladder's total. The shorting switches are 80 um wide, so their 0.3 mV drop
moves a step by at most 0.1 of itself. A full 32-tap tree and ladder would have added
about 64 devices to each of the four front ends in the lane deck.

Half step and cal mode. In cal mode the pad input is tied to a separate divider at
vdrv x 112/222, half a step above the ladder's middle, and the reference input keeps its
tap. The search therefore ends on a code whose threshold, with cal low, lies within half
a step (1.7 to 1.9 mV) of the middle of the pad swing.

Reference settling. With the ladder at 10 uA the reference took about 200 ns to come
within 0.1 mV after a 16-step code change at ss_cold, longer than the logic's 100 ns
per comparison. Fix: the ladder runs at 21 uA. The reference now stays within 0.1 mV of its final
value from 87 ns after a 16-step change and 77 ns after an 8-step one at ss_hot, the
slowest corner (58 and 50 ns at ff_cold).

Figures are from the front-end block bench, scratch operating-point, threshold-sweep
and transient runs at the corners named, and the frontend and headroom benches of the
front end's sign-off configuration, all on the schematic.
