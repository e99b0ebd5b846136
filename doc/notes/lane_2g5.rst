Lane at 2.5 Gb/s
================

1 Run
-----

The specification's stretch line asks for the lane to be error-free at 2.5 Gb/s at
typical with a 156.25 MHz word clock, on transistors. The lane bench takes the rate as
``--rate`` in Gb/s, and the lane25 bench of ``signoff/towstack.toml`` runs
``python3 -m sim.lane --rate 2.5`` at tt alone, the only corner of its two stretch rows.
The deck is the lane deck of every corner: the same circuits, the same channel with the
routes sized for 3 dB at 1 GHz, the same two aggressors and the same trim codes from the
logic's calibration on the model (code 15 for all four front ends). The front end in
all four places is its extracted layout (``make extract``), and the other blocks are
schematics with estimated wire loads.

Only the bench's timing follows the rate. The unit interval is 400 ps, I and Q are
1.25 GHz, and the TX dividers give 625 and 312.5 MHz. The stand-in for the RTL
serialiser changes the tree's inputs one unit interval after each rising edge of the
312.5 MHz clock. The aggressors' bits are launched 0.3 unit intervals after I, and the
RX dividers are released at 21 unit intervals (8.4 ns). The run compares 128 bits after
a warm-up of 16, as at 2 Gb/s, and stops at 72.8 ns (182 bits). The RTL's 156.25 MHz
word clock is the 312.5 MHz clock divided by two in the logic and is not simulated. The
bench checks that every stand-in word changes between 0.4 and 3 unit intervals after a
rising edge of the 312.5 MHz clock, 0.16 to 1.2 ns at this rate.

The samplers' setup and hold (23.8 and -20.2 ps) come from the block runs at the corner,
whose flop bench clocks the flop at 1 GHz. The link model is not run at 2.5 Gb/s. Its
block runs drive the channel and the clock lane at a 500 ps unit interval, so its eye
and margins describe the 2 Gb/s lane, and the lane run prints a line saying so in place
of the ``model_`` figures.

2 Results
---------

The lane at 2.5 Gb/s is error-free at tt. The next table gives its figures beside the
2 Gb/s lane at tt. Both columns come from
``signoff sim signoff/towstack.toml BENCH --corner tt -j 1``, into
``build/signoff-lane25`` and ``build/signoff-lane``, on the extracted front end, run side
by side. The limits named are those of the 2 Gb/s rows, given for reference. The
specification sets no other limit at 2.5 Gb/s than the errors and the bits compared.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit at 2 Gb/s
     - 2.5 Gb/s
     - 2 Gb/s
   * - bit errors / bits compared
     - 0 / at least 127
     - 0 / 128
     - 0 / 128
   * - eye height at the amplifier output (mV)
     - at least 120
     - 655.4
     - 755.7
   * - eye width at the amplifier output (ps)
     - at least 250
     - 363.5 of 400
     - 473.1 of 500
   * - sampling margin, rising / falling sampler (ps)
     - at least 0
     - 129.0 / 123.8
     - 187.6 / 185.2
   * - hold margin, rising / falling sampler (ps)
     - at least 0
     - 205.5 / 210.8
     - 259.2 / 262.3
   * - sampling place, rising / falling sampler (ps)
     - drift at most 60
     - -19.5 / -25.4
     - -14.5 / -19.6
   * - final TX mux setup / hold (ps)
     - at least 150 / at least 0
     - 453.9 / 327.8
     - 653.0 / 328.4
   * - worst latch and demux slack, setup / hold (ps)
     - at least 0
     - 391.7 / 203.0
     - 489.2 / 219.4
   * - clock high time at d3's leaf clock pin (ps)
     - reported
     - 395.6 of 800
     - 497.0 of 1000
   * - energy (pJ/bit)
     - at most 6
     - 0.925
     - 1.012

The tightest figure is the falling sampler's setup margin, 123.8 ps. Against 2 Gb/s the
samplers lose about 60 ps of margin, of which 50 ps is the shorter half unit interval,
about 5 ps the eye closing further and about 5 ps the samplers sitting earlier in the
eye. The eye closes by 36.5 ps of its 400 ps against 26.9 of 500 at 2 Gb/s, and loses
100 mV of height. The shorter bits settle less through the channel and the amplifier,
which is the likely cause, though no run took the two apart. The final TX mux
loses 200 ps of setup with the shorter period, and its hold is set by the divider and
mux delay after the I edge, which does not depend on the rate. The worst demux setup
slack (the odd stream on the 625 MHz clock) loses 97.5 ps, and the worst hold slack
moves from the retiming latch (218.1 ps at 2.5 Gb/s) to the even stream on the inverted
625 MHz clock. The energy a bit falls by 9 %, because the front ends' and references'
static current is spread over more bits, while the switched parts take the same energy
a bit.

The same bench was run once more by ``make lane25`` on the front end's schematic
(``build/lane25/tt``). It gave 0 errors in 128 bits, 666.1 mV and 362.7 ps of eye,
margins of 130.9 and 124.8 ps, and 0.925 pJ/bit. Every figure lay within 2 % of the
extracted run's, and the sampling places within 1.0 ps. Its eye plot is
``build/lane25/tt/eye_tt.png``.

3 Bench timing
--------------

A 16 ns piece of the 2.5 Gb/s deck on the front end's schematic with code 15
(``build/probe25``) gave the edges that the bench's timing rests on. The 312.5 MHz clock
first rises at 3.237 ns, 0.637 ns after three I periods from I's first rising edge,
against the 0.65 ns that the bench assumes. The first stand-in word therefore changes
0.41 ns after that edge and 1.18 ns before the falling edge that takes it. The RX
dividers' reset crosses half the supply at 8.421 ns, 0.18 ns after a leaf clock rising
edge and 0.62 ns before the next. The dividers' master latch is opaque while the clock
is high, so the release is taken on the next rising edge, and the first 625 MHz edge
followed at 9.285 ns.

4 Model
-------

No ``model_`` figure exists at 2.5 Gb/s, and the model's agreement rows are judged only
by the lane bench at 2 Gb/s. Making the model follow the rate needs the block runs'
channel and clock-lane runs at the new unit interval. Their pulse responses would
superpose at any rate, but the clock lane's crossings and edge slopes come from a 1010
pattern at 1 GHz.

5 Cost
------

At 2.5 Gb/s the transistor lane took 418 CPU s for 72.8 ns (182 bits), 2.30 CPU s a bit,
with 5,986 time points accepted, 17 rejected and 23,751 Newton iterations. The whole
bench took 618 CPU s, of which the front end at typical and the calibration took 84 and
the block runs 116, and ``signoff sim`` took 623 CPU s (user and system) in 10 minutes
24 seconds. The 2 Gb/s lane beside it took 481 CPU s for 91 ns (2.64 a bit), 675 for the
bench and 680 for ``signoff sim`` in 11 minutes 21 seconds. The lane25 bench is held to
40 minutes like the lane bench. At 2.5 Gb/s the same 182 bits span a fifth less time.
The deck takes 326 Newton iterations a nanosecond against 299 at 2 Gb/s, so a bit costs
about 13 % less.

6 The 2 Gb/s lane
-----------------

The rate's default, 2.0, gives the former deck byte for byte. The deck that the 2 Gb/s
run above wrote (``build/signoff-lane/spec/lane/tt/lane.sp``) equals the deck that the
bench built before the rate became a parameter, from the same header, cell netlist and
codes. Its figures equal those of the README's Results at tt, and its model figures
(5.42 % on the eye height and 1.73 % on the margin) are unchanged. The 2.5 Gb/s deck
differs from it in 17 of the bench's own lines: the clock, stand-in, aggressor and
reset sources, the transient's stop time and the clocks' comment. The comment in which
signoff names the bench differs too.
