Front-end repairs
=================

The drawn front end was reworked for four findings of the review of the signed-off
specification (F1 to F4). The converter is now two mirror-image converters merged at
stage1, the trim search takes each sample's supply pair in turn, and the amplifier's
outputs are drawn symmetric about ref and tail. Two of the four targets are met on the
extraction (F3, F4). The duty distortion (F1) and the 5 mV residual (F2) are not, and
their attempts are recorded below.

Unless stated otherwise, "before" figures come from commit 9d6c145 and "after" figures
from commit b8cec45, both on the extracted layout. The after run is
``signoff run signoff/frontend.toml -j 3 --out build/signoff-b8cec45``; commit afbec8d
has the same circuit and layout, and its run (``build/signoff-afbec8d``) gave the same
figures. The before run is the same configuration in an export of 9d6c145
(``make layout extract``, then ``signoff sim signoff/frontend.toml delay`` and
``frontend``), with the new frontend bench copied in, so that both use the new search.
Attempts were scratch copies of the schematic run with ``signoff sim
signoff/frontend.toml delay headroom frontend --schematic`` on afbec8d and were not
committed, except the longer converter pair of commit 35015df, which was drawn,
extracted and run like the final design.

1. Circuit
----------

Converter A is the former converter. It pulls conv_out down through one mirror from
conv_p and up through two from conv_n (XNturn, XPturn, XPpull). Converter B is its
mirror image on conv_outb: it pulls down through one mirror from conv_n and up through
two from conv_p. Both share the converter pair and its diodes. stage1 is driven from
conv_out through one inverter and from conv_outb through two of equal strength, so each
pad edge reaches stage1 through one fast and one slow path. The merge and output
inverters have a P/N width ratio of 1.5, which switches within 8 mV of vdd/2 at every
corner, in place of the 1.05 that balanced the old converter at tt alone.

The input pair, loads, trim, cal switch, bias and current sources are unchanged, and so
are the ports. The supply current at tt rose from 724 to 930 uA (operating point,
extracted netlists of 9d6c145 and afbec8d).

2. Duty distortion (F1), not met
--------------------------------

Cause. The old converter's rising output passed two mirrors and its falling output
one, and the difference followed the corner. Driven alone from ideal, symmetric
differential inputs, the new converter with its merge has a duty error of -1.7 to
-7.9 ps at the five corners, so the converter is balanced. What remains comes from the
amplifier. The pad drives one side of the pair, and at ff_hot the pad side's output
rises about 30 ps sooner than it falls, because the tail node dumps its charge into
the pad device as it turns on. During the falling pad edge both converter halves are
then briefly off, and conv_tail must follow the outputs' common mode. That delays
both converters on the same pad edge, which the mirror-image merge cannot cancel. The
effect grows with the tail current, which at ff_hot is 37 % above tt.

Fix. The two mirror-image converters of section 1. duty_distortion is now a project
row of at most 15 ps at every corner in the front end's configuration.

The next table gives the delay bench's duty distortion in ps.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - before, extracted (9d6c145)
     - 6.9
     - 7.9
     - 27.0
     - 43.4
     - 3.4
   * - after, schematic (b8cec45)
     - 0.8
     - 4.0
     - 11.5
     - 41.9
     - 11.2
   * - after, extracted (b8cec45)
     - 2.8
     - 10.7
     - 22.4
     - 50.5
     - 12.3

Attempts that failed, on the schematic with the mirror-image converters:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Duty distortion (ps), tt / ss_hot / ss_cold / ff_hot / ff_cold
     - Outcome
   * - 1. keep-alive current of one 4/0.3 um finger into each converter diode
     - 1.0 / 4.8 / 9.3 / 37.9 / 8.9
     - ff_hot barely moves
   * - 2. as 1, keep-alive of two fingers and a converter source of 16 fingers
     - 1.9 / 2.5 / 7.8 / 36.4 / 11.1
     - the converter source keeps only 195 mV at ss_hot, under the 215 mV row
   * - 3. tail current of 32, 36 or 48 fingers, loads of 7.0 to 9.4 um
     - best range 33 ps (32 fingers: +17.6 / +25.0 / +26.2 / -6.7 / +8.0, signed)
     - ff_hot and ss_cold move in opposite directions
   * - 4. bias, tail and converter source at 0.15, 0.2, 0.4, 0.5 or 0.8 um length, same W/L
     - ff_hot 36 to 68
     - longer fingers make ff_hot worse, shorter ones move the error to ss_cold (53 ps at 0.15 um)
   * - 5. input pair at 0.3 um length, or 16 um wide
     - ff_hot 30.5, 31.9
     - ff_hot still over 15 ps, gain lower
   * - 6. 100 or 300 fF on the tail, NMOS clamps of 1 or 4 um across outp and outn
     - ff_hot 47, 57 and 40, 37
     - no help

The 10/0.16 um converter pair of section 3 made it worse still, 7.7 / 18.2 / 34.3 /
52.6 / 10.0 ps on the extraction of 35015df. The target needs an amplifier whose two
outputs switch alike with a single-ended pad, which these sizes cannot give. The row is
proposed for the pending list with these figures.

3. Offset after trim (F2), not met
----------------------------------

Cause. The first stage's gain is 2.26 (ff_hot) to 3.18 (ff_cold), so the converter's
offset, divided by a gain that falls by a third from cold to hot, moves the threshold
between the search's temperature and the corner's. The old converter also had a
systematic offset from the unequal drain voltages of its mirrors.

Fix. In the mirror-image converters that systematic offset has opposite signs and
cancels at stage1, and the independent mismatch of the two sets of mirrors averages.
The first stage was not changed, so its gain (tt 2.91, ss_hot 2.56, bandwidth 2.20 GHz
at ss_hot on the extraction) is as before. A project row offset_after_trim_half of at
most 5 mV at every corner stands beside the locked 10 mV row.

The next table gives the worst residual after trim over 30 samples in mV, both with
the search of section 4.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - before, extracted (9d6c145)
     - 3.62
     - 4.18
     - 2.63
     - 6.13
     - 4.87
   * - after, extracted (b8cec45)
     - 2.98
     - 4.12
     - 3.12
     - 4.63
     - 5.38

Two of the 150 samples exceed 5 mV, both at ff_cold (5.38 and 5.13 mV). Before trim the worst offsets are
7.41 / 9.13 / 8.13 / 9.53 / 6.18 mV. The trim spans -57.4 to +53.9 mV at tt and at
least -54.9 to +49.9 mV at every corner, with 6.5 mV to spare beyond 40 mV and a step
at ss_hot (a scratch sweep of codes 0 and 31 on the extraction).

Attempts, on the schematic with the mirror-image converters:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst residual (mV)
     - Outcome
   * - 1. converter pair 16/0.26 um, a longer pair of four times the area
     - 5.08 / 6.12 / 4.38 / 2.92 / 6.12, with the old search
     - 88 ps slower at tt, duty distortion 48 ps at ss_cold
   * - 2. mirrors at twice their length, same W/L
     - 2.88 at ss_hot
     - 555 ps delay and 135 ps spread at tt
   * - 3. mirrors at 1.33 times their length
     - 5.37 at ff_hot, 3.63 at ss_hot
     - 65 ps slower at tt, duty distortion 61 ps at ff_hot
   * - 4. converter pair 16/0.13 um
     - 5.11 at ff_hot, 4.38 at ss_hot
     - 36 ps slower at tt
   * - 5. input pair 48/0.2 um for gain
     - not run for offset
     - gain 3.21 at ss_hot but only 2.37 at ff_hot, bandwidth 1.65 GHz at ss_hot
   * - 6. converter pair 11/0.18 um
     - 3.88 at ff_cold, 4.12 at ff_hot
     - 36 ps slower at tt, duty distortion 29 ps at ss_cold
   * - 7. converter pair 10/0.16 um, drawn (35015df), extracted
     - 3.23 / 4.62 / 2.88 / 4.38 / 4.63
     - met, but the lane's block runs at ss_hot stopped: the amplifier's output still
       moved 4.00 mV in the 0.3 ns before an edge, over the 0.5 % of swing the link
       model's superposition allows; amplifier bandwidth 1.91 GHz at ss_hot
   * - 8. converter pair 9/0.145 um, drawn and extracted, not committed
     - 5.63 at ff_cold, 4.37 at ff_hot, 4.38 at ss_hot
     - the lane's block runs at ss_hot passed

The rms residual over the 30 samples at ff_cold is 1.9 to 2.4 mV in every extracted
variant (1.95 mV before the repairs, 2.42 in the final design, 2.25 in attempt 7, 2.28
in attempt 8), so the worst of 30 samples near 5 mV is set by one or two samples and
none of these sizes moves it with a margin. Up to 1.9 mV of it is the trim's
quantization: the residual lies within half a step of zero at the search's condition. A finer step, or mirrors large
enough to halve the drift (attempt 2), would be needed. The final design keeps the
8/0.13 um pair, which has the best delay and duty distortion and a working lane, with
its worst residual 0.38 mV over the target at ff_cold.

4. Trim search at the sample's supply pair (F3)
-----------------------------------------------

The frontend bench searched a hot corner at -40 C with vdd 1.26 V and vdrv 0.42 V and
a cold corner at 125 C with 1.14 V and 0.38 V. It now searches at the opposite
temperature and at one of the four supply pairs, taken in turn by the sample's seed.
signoff sets SIGNOFF_SEED to the sample's number, 1 to 30 (the header of sample 10
holds seed 10), so seeds 1, 5, 9 and so on take vdd 1.14 V with vdrv 0.38 V, seeds 2,
6, 10 take 1.14 V with 0.42 V, seeds 3, 7, 11 take 1.26 V with 0.38 V and seeds 4, 8,
12 take 1.26 V with 0.42 V. The 30 samples cover the pairs 8, 8, 7 and 7 times. tt is
searched at both temperatures with its sample's pair and keeps the worse residual.
Each sample prints a line such as::

    sample 21 at ff_hot: searched at supply pair 1 of 4, threshold read at 125 C, vdd 1.26 V, vdrv 0.42 V
    trim code 15 found at -40 C, vdd 1.14 V, vdrv 0.38 V; residual +5.806 mV

A missing or garbled SIGNOFF_SEED fails the sample. With the old design the new search
gives 3.62 / 4.18 / 2.63 / 6.13 / 4.87 mV against 3.70 / 4.36 / 2.37 / 6.13 / 4.87 with
the old one, so the worst case did not move.

One schematic sample (ss_hot, seed 16) stopped on a singular matrix at a resistor's
inner node during the cal-mode sweep. ngspice recovered by gmin stepping with the same
decisions, but the runner rightly takes the warning as a failure. Both of the bench's
decks now carry a 1 TOhm shunt on every node; the decisions of that sample are
unchanged with it.

5. Output balance (F4)
----------------------

Cause. outn's track ran between pad_gate and ref and outp's between ref and tail, and
the input pair's outer halves, beside the tail dummies, were outp's, as were the
converter pair's.

Fix. The tracks above the input pair are, from the bottom, pad_gate, tail, outp, ref,
outn and a second tail track, so each output lies between ref and a tail track, and
each tail dummy drops to both tail tracks so that both span the pair. outp's halves
take the input pair's ends and outn's the converter pair's (n p p n), so each output
has one pair's end halves beside the dummies. ``make extract`` prints both outputs'
capacitances and fails when they differ by more than 5 %.

.. list-table::
   :header-rows: 1

   * - Capacitance (fF)
     - outp
     - outn
     - outp to tail
     - outn to tail
   * - before (9d6c145)
     - 9.62
     - 7.70
     - 3.73
     - 2.37
   * - after (afbec8d)
     - 9.17
     - 9.27
     - 3.72
     - 3.35

The two outputs now differ by 1.1 %, and their coupling to the tail by 0.37 fF
against 1.36 fF before. Two drawings on the way did worse: eight-unit
pairs in both places balanced the outputs within 0.8 % but gave 14.7 fF each and made
the extraction 58 ps slower than the schematic at tt, and the order pad_gate, tail,
outn, ref, outp left outp 18 % over outn.

6. Lane, channel and cost
-------------------------

The channel row holds without resizing: 3.047 dB at tt
(``signoff sim signoff/towstack.toml channel --corner tt``, afbec8d, extracted front end,
the same as b8cec45's).

The lane on the extraction (``python3 -m sim.lane --corner tt --extracted --dir
build/lane_tt`` and the same at ss_hot, on b8cec45; afbec8d gave the same figures)
gives the next figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - bit errors of 128
     - 0
     - 0
   * - eye height (mV)
     - 753.5
     - 503.9
   * - eye width (ps)
     - 466.8
     - 418.6
   * - sampling margin, rising / falling sampler (ps)
     - 165.0 / 180.9
     - 106.7 / 140.8
   * - sample place, rising / falling (ps)
     - -27.2 / -12.8
     - -54.6 / -23.6
   * - energy (pJ/bit)
     - 1.117
     - 0.950
   * - model against transistors, eye / margin (% off)
     - 5.8 / 2.8
     - 7.7 / 7.6

The sampling place drifts 27.4 ps (rising) and 10.8 ps (falling) from tt to ss_hot,
against 60 ps. Each lane run cost about 455 CPU s, 1.7 CPU s a bit in the transistor
lane. The model bench at tt (``python3 -m sim.model_bench --corner tt --dir
build/model_tt``) finds code 16, gain 2.90 and bandwidth 2.83 GHz on the schematic,
and trains in 13.9 us.

The front end's benches in CI (150 offset runs, headroom and delay) took 7.9 CPU
minutes (``signoff sim signoff/frontend.toml frontend headroom delay -j 3 --out
build/cost-afbec8d``, afbec8d), against 12 allowed. The machine was not idle: other
work held its load average at 2.4 to 5.0. The whole ``signoff run`` with DRC, LVS and
the layout fault took 6.8 CPU minutes on afbec8d at a load average of 1.7 to 6.1, and
7.3 on b8cec45 at about 3. No run on an unloaded machine was made.
