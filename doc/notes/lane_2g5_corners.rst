Lane at 2.5 Gb/s at five corners
================================

1 Runs
------

The mode's rows at 2.5 Gb/s hold at every corner, so the lane25 bench now runs at all
five. Each corner was run once on the circuits of af69a95 with
``python3 -m sim.lane --rate 2.5 --corner CORNER --extracted --dir build/lane25/CORNER``
after ``make extract``, one ngspice thread a run and three runs at a time. The front end
in all four places is its extracted layout (76 devices, 1,078 capacitors, 867 fF of
wiring), and the other nine leaves are schematics. The ff_hot and ff_cold runs were made
with the bench of 9007e48, which prints the same figures and names each sampler's
margin as well. The trim codes from the logic's calibration were 15 for all four front
ends at every corner.

2 Results
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - bit errors / bits compared
     - 0 / 128
     - 2 / 128
     - 0 / 128
     - 0 / 128
     - 0 / 128
   * - eye height (mV)
     - 655.4
     - 352.2
     - 706.3
     - 433.6
     - 832.6
   * - eye width (ps)
     - 363.5
     - 300.2
     - 354.5
     - 345.8
     - 378.6
   * - sampling margin, rising / falling sampler (ps)
     - 129.0 / 123.8
     - 23.9 / 24.1
     - 90.3 / 109.7
     - 133.8 / 98.8
     - 159.7 / 155.1
   * - sampling place, rising / falling sampler (ps)
     - -19.5 / -25.4
     - -43.2 / -41.8
     - -33.0 / -15.2
     - -8.8 / -41.8
     - -7.8 / -14.0
   * - drift from tt, rising / falling sampler (ps)
     -
     - 23.6 / 16.3
     - 13.5 / 10.3
     - 10.8 / 16.4
     - 11.7 / 11.5
   * - energy (pJ/bit)
     - 0.925
     - 0.790
     - 0.752
     - 1.190
     - 1.107

Every figure meets its row at every corner except the errors at ss_hot. The eye, the
margins, the energy at tt and the eight drift goals (at most 48 ps) are met. The link
model prints no figure at 2.5 Gb/s, because its block runs are made at a 500 ps unit
interval, so the two agreement rows of the mode are not measured.

3 Errors at ss_hot
------------------

Both errors are a lone one after four zeros (bits 16 and 28 of the received stream,
dout rising at 12.27 and 17.07 ns). After the run of zeros the amplifier's output
reaches only +169 and +226 mV, against -346 and -303 mV for the zeros before. The
converter decides late on that small overdrive, so dout's pulse is 206 and 210 ps wide
of the 400 ps bit. The replica narrows it to 128 and 153 ps at the rising sampler's
data pin, where it falls only to 0.33 and 0.24 V of 1.14 V. The sampler's clock edge
comes 49 and 54 ps after the pulse's half-supply crossing, and the sampler keeps its
old value. At the other four corners no dout pulse is narrower than 300 ps.

The fix lies in the front end's converter (its delay at small overdrive) and in the
replica's narrowing of short pulses at ss_hot. Neither circuit was changed here.

4 The margin figure at a narrowed bit
-------------------------------------

The sampling margin counts the setup and hold from the half-supply crossings of the
data pin, with the flop's setup and hold from its block run, which drives full-swing
edges. A bit that is narrowed to a runt still crosses half the supply, so the rising
sampler's margin at ss_hot reads 23.9 ps (the 17.4 ns edge, 53.8 ps after the crossing
against a setup of 29.9 ps) although that bit is lost. The margin window also starts at
the reset release plus two words (14.8 ns at this rate), after the first compared bit,
so the 12.6 ns edge with 19 ps is not in the figure. The error count is what judges
this case.

5 Cost
------

The transistor lane took 248 to 266 CPU s for 182 bits (1.37 to 1.46 CPU s a bit) at
tt, ss_hot and ss_cold, with the machine's load rising from 2 to 6.5 during the runs,
and 346 and 374 CPU s (1.90 and 2.06 a bit) at ff_hot and ff_cold at a load of 7 to 10.
The whole bench took 400 to 413 CPU s and 506 to 535 CPU s, of which the front end at
typical, the calibration and the block runs took 147 to 161 CPU s. The five corners
together took 37.6 CPU minutes.

6 On the drawn sampling path
----------------------------

The same five corners were run again on commit 8be08bd with the repaired front end and
the drawn rx_clkbuf, rx_flop and rx_latch, all four on their extractions
(``python3 -m sim.lane --rate 2.5 --corner CORNER --extracted``), eight runs at a time on
eight cores. The lane at ss_hot and ss_cold first stopped in its tree-against-replica
measure. A lone one that the converter narrows does not reach the replica's out_rise
before dout's next edge, or reaches it after that edge, and the measure failed on the
first such pulse. A swallowed pulse is a bit error and not a delay, so the measure now
leaves such edges out and prints how many (20 at ss_hot, 4 at ss_cold). The runs at
those two corners were then repeated on commit 8ae6ac5.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - bit errors / bits compared
     - 0 / 128
     - 11 / 128
     - 0 / 128
     - 0 / 128
     - 0 / 128
   * - eye height (mV) / width (ps)
     - 652.2 / 356.4
     - 351.4 / 289.3
     - 704.1 / 347.8
     - 430.4 / 340.4
     - 829.2 / 373.4
   * - sampling margin, rising / falling sampler (ps)
     - 79.5 / 103.9
     - -41.7 / 41.1
     - 18.4 / 74.9
     - 102.0 / 99.1
     - 130.9 / 137.6
   * - sampling place, rising / falling sampler (ps)
     - -34.5 / -9.1
     - -76.4 / -9.9
     - -50.5 / 7.9
     - -23.5 / -26.2
     - -14.3 / -6.5

The resized sampler takes falling data later than the former one, and the repaired
front end's converter is about 50 ps slower, so the rising sampler's margin at ss_hot
went from 23.9 to -41.7 ps and the errors from 2 to 11. The mode's error and margin
rows stay on the pending list. The drift of both sampling places from tt is at most
41.9 ps (rising sampler at ss_hot) against the 48 ps allowed.

With the divider release retimed at the tree root (clean-clone run of ``.ci/run`` on
commit 140b838) the lane at ss_hot gives 10 errors in 128 and sampling margins of
-25.1 and 2.2 ps. d3's dout is unchanged within 0.2 ps. The retime flops' clock pins on
the tree root and their dummy in the replica make both paths about 5 ps slower, and two
runt pulses at the replica's outputs that crossed the threshold before (peaks of 0.621
and 0.748 V) now stay below it (0.529 and 0.503 V). The figure rests on pulses at the
threshold, so a small change of the circuit moves it by several bits.
