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
ss_hot and 7.53 at ss_cold (``build/lane/CORNER``, schematic).

Where the time went
-------------------

A new baseline ran at tt on the same deck (``build/lanecost/baseline``, schematic, one
ngspice thread). Its transistor lane took 1,385 CPU seconds for 103 ns (206 bits), 6.72
a bit, and the whole bench 1,545. It stored 24,052 time points, 4.3 ps apart on average
against the largest step of 5 ps. The same deck run to 20.5 ns with ngspice's acct
option (``build/lanecost/profile``) took 4,804 time points, rejected none, and needed
15,397 Newton iterations, 3.2 a point. Loading the device equations took 85 % of its
279 s of analysis, factoring 8.5 %, solving 2.8 % and the truncation error 2.4 %. The
largest step set nearly every step, and the cost is Newton iterations times devices.

The deck's 1,327 MOS devices, an instance with a multiplier counted once as ngspice
evaluates it, lie in the blocks given in the next table.

.. list-table::
   :header-rows: 1

   * - Block
     - MOS devices
   * - Shared TX clock buffers and dividers, with the other lanes' clock-pin loads
     - 140
   * - d3 serializer
     - 280
   * - d3 and aggressor drivers, clock lane mux and driver
     - 88
   * - Four front ends (besides 72 rppd and 4 cap_cmim)
     - 196
   * - Aggressors' replicas on d2 and d4
     - 28
   * - Clock tree and the eight other lanes' leaf loads
     - 90
   * - d3 receive lane (six demux stages 348, two dividers 72, samplers 48, latch 14, replica 14, others 9)
     - 505

Attempts
--------

Each attempt made one change and ran at tt in its own folder under
``build/lanecost/``, on the schematic, with up to four of them and other work sharing
the 8-core machine. Under that load a Newton iteration cost between 16.8 and 20.6 ms of
CPU from run to run, and the same deck run twice took 17.3 and 18.9 ms. A change of less
than about a tenth is therefore read from the iteration and device counts rather than
from the CPU seconds. The attempts after ``step40`` kept the 20 ps step and are set
against ``step20`` for their cost, and the last four against ``finalA-tt``. Every
figure is set against the baseline. The sample places and the model's error
percentages lie near zero. The places are compared in ps against 2 % of the 500 ps unit
interval (10 ps), and the error percentages in points against 2 points, which a 2 %
move of the transistor figure they are taken from gives. The attempts are given in
the next table, with their largest moves.

.. list-table::
   :header-rows: 1

   * - Attempt (folder)
     - Change
     - CPU s a bit
     - Lane CPU s
     - Bench CPU s
     - Points accepted
     - Points rejected
     - Newton iterations
     - Largest moves against the baseline
     - Kept
   * - ``step10``
     - largest step 10 ps
     - 4.26
     - 878
     - 1,055
     - 13,752
     - 0
     - 51,092
     - none by more than 0.3 %
     - no, 20 ps is cheaper
   * - ``step20``
     - largest step 20 ps
     - 3.32
     - 683
     - 871
     - 9,557
     - 766
     - 40,123
     - demux setup slack -4.5 ps (0.9 %), rising margin -1.5 ps (0.8 %), places -1.1 and +1.0 ps, model errors +0.40 and -0.32 points
     - yes
   * - ``step40``
     - largest step 40 ps
     - 3.45
     - 711
     - 872
     - 8,915
     - 1,314
     - 40,545
     - rising margin -5.1 ps (2.7 %), falling margin -4.1 ps (2.2 %), model margin error +2.3 points
     - no, as many iterations and margins moved over 2 %
   * - ``reltol``
     - reltol 2e-3 instead of 1e-3
     - 3.22
     - 664
     - 843
     - 8,726
     - 320
     - 35,179
     - falling margin +2.1 ps (1.1 %), eye height -5.7 mV (0.7 %), places -1.0 and +1.5 ps, model errors +0.77 and -1.15 points
     - yes, 12 % fewer iterations
   * - ``trtol``
     - trtol 12 instead of 7
     - 3.27
     - 674
     - 854
     - 8,768
     - 282
     - 35,909
     - falling margin +1.9 ps (1.0 %), one demux input's hold slack +4.7 ps (1.6 %), places -1.0 and +1.5 ps
     - yes, 10 % fewer iterations
   * - ``segments``
     - vntol 1e-5 or abstol 1e-10 on the reltol deck, 25 ns only
     - not run
     - 159 and 183, against 164
     - not run
     - 2,145
     - 81
     - 8,387 and 8,464, against 8,499
     - not measured
     - no, 1 % fewer iterations or none
   * - ``leafload``
     - each leaf load's eight gate-only devices as one NMOS and one PMOS of four fingers with the same total width, 48 devices fewer
     - 3.36
     - 692
     - 864
     - 9,557
     - 766
     - 40,123
     - none, every figure as in ``step20`` and the waveforms within 0.1 uV of it
     - yes
   * - ``aggload``
     - the aggressors' replicas cut to the load their front ends see (``rx_replica_load``), 12 devices fewer
     - 3.43
     - 706
     - 888
     - 9,557
     - 766
     - 40,010
     - none, every figure as in ``step20``
     - yes
   * - ``demux``
     - one set of clock-phase inverters for each demux clock, shared by its two or four stages with an estimated phase wire, 32 devices fewer
     - 3.55
     - 731
     - 920
     - 9,557
     - 764
     - 40,031
     - energy +0.021 pJ a bit (2.1 %), 250 MHz setup slacks -11 to -13 ps (1.3 %)
     - no, see below
   * - ``warmup``
     - warm-up of 16 bits instead of 40, stop at 91 ns (182 bits)
     - 3.57
     - 650
     - 853
     - 8,470
     - 673
     - 35,481
     - eye height -3.7 mV (0.5 %), places -1.2 and +0.7 ps, still 128 bits compared
     - yes, 12 % fewer iterations for the bench
   * - ``rel3-tt``
     - reltol 3e-3 on the final deck below
     - 3.06
     - 557
     - 753
     - 7,604
     - 0
     - 29,176
     - falling margin +1.8 ps (1.0 %), eye height -6.7 mV (0.9 %), one demux input's hold slack +6.0 ps (2.0 %)
     - no, 2 % fewer iterations
   * - ``tr20-tt``
     - trtol 20 on the final deck below
     - 3.06
     - 557
     - 755
     - 7,443
     - 0
     - 29,154
     - eye height -6.9 mV (0.9 %), falling margin +1.6 ps (0.9 %), one demux input's hold slack +6.0 ps (2.0 %)
     - no, 2 % fewer iterations
   * - ``aggb-tt``
     - the aggressors' streams as B sources on the same pwl points, on the ``finalA`` deck below
     - 3.09
     - 562
     - 775
     - 6,820
     - 0
     - 27,218
     - falling margin +2.4 ps (1.3 %), eye height -7.2 mV (0.9 %), against ``finalA-tt`` no figure by more than 0.2 % and the places by 0.4 ps
     - yes, 8.6 % fewer iterations
   * - ``finalB-tt``
     - every bench source as a B source on the same pwl points, on the ``finalA`` deck below
     - no cost line
     - no cost line
     - no cost line
     - 4,558
     - 0
     - 19,983
     - none, the RX dividers stopped 3 ns after their release and the bench failed
     - no

The CPU seconds of ``leafload``, ``aggload`` and ``demux`` are above those of
``step20`` although their device counts are lower and their iterations equal. Those
runs met a busier machine, and a saving of 1 to 4 % lies inside the spread.

The shared demux clock phases were dropped. Their 32 devices are 2.4 % of the deck and
gave no saving that the CPU seconds show. The phase wire along two or four stages,
25 and 50 um estimated at 0.2 fF/um, which the local inverters do without, made the
inverters a quarter wider than the stages' sum and added 2.1 % to the lane's energy.
They also change the ports of rx_demux2, a cell the block runs and the model use.

The B sources showed how the step is set. ngspice sets a breakpoint at every corner of
a V source's pwl and restarts from a tenth of the step after each. Without them a
25 ns piece of the deck (``build/lanecost/segments2``) took 1,258 time points and 5,441
iterations instead of 2,103 and 8,113. In the whole run (``finalB-tt``) 4,548 of its 4,557 steps were at
the 20 ps limit, none was rejected, and the RX dividers stopped. The truncation error
therefore does not shorten the step at the transistors' edges. The sources' breakpoints
and the largest step do, which is also why the largest step set the baseline's steps.

Result
------

The kept changes together are a largest step of 20 ps, reltol 2e-3, trtol 12, the
merged leaf loads, the aggressors' replica loads, a warm-up of 16 bits and the
aggressors' streams as B sources. The clock, tree input and reset sources keep their
breakpoints. The runs of the combinations are given in the next table, ``combo``
without the shorter warm-up and the B sources, ``finalA`` without the B sources, and
``aggb`` and ``final`` with every kept change.

.. list-table::
   :header-rows: 1

   * - Run (folder)
     - Bits
     - CPU s a bit
     - Lane CPU s
     - Whole bench CPU s
     - Points accepted
     - Points rejected
     - Newton iterations
   * - baseline, tt (``baseline``)
     - 206
     - 6.72
     - 1,385
     - 1,545
     - 24,052 stored
     - not counted
     - not counted
   * - ``combo-tt``
     - 206
     - 2.70
     - 556
     - 720
     - 8,550
     - 77
     - 33,627
   * - ``combo-ss_cold``
     - 206
     - 2.69
     - 553
     - 724
     - 8,399
     - 0
     - 32,696
   * - ``finalA-tt``
     - 182
     - 2.83
     - 515
     - 662
     - 7,582
     - 71
     - 29,774
   * - ``finalA-tt-repeat``
     - 182
     - 3.10
     - 564
     - 759
     - 7,582
     - 71
     - 29,774
   * - ``finalA-ss_cold``
     - 182
     - 2.79
     - 507
     - 681
     - 7,445
     - 0
     - 28,942
   * - ``aggb-tt``
     - 182
     - 3.09
     - 562
     - 775
     - 6,820
     - 0
     - 27,218
   * - ``aggb-ss_cold``
     - 182
     - 2.79
     - 508
     - 721
     - 6,682
     - 0
     - 26,636
   * - ``final-tt``
     - 182
     - 2.94
     - 535
     - 734
     - 6,820
     - 0
     - 27,218

``finalA-tt-repeat`` ran the deck of ``finalA-tt`` again and printed the same figures
and counts, but took 9.5 % more CPU seconds, with the machine fully loaded. The
``aggb`` runs met the same load. ``final-tt`` ran the ``aggb`` deck again from the
final sources with less other work on the machine. It printed the same figures and
counts in 5 % fewer CPU seconds.

At tt the final deck (``aggb-tt`` and ``final-tt``) moved no printed figure by 2 % or more against the
baseline. The falling sampler's margin moved +2.4 ps (1.3 %), the eye height -7.2 mV
(0.9 %), the rising margin -1.6 ps (0.8 %) and the energy -0.2 %. Of the latch and demux
inputs' slacks, one hold slack moved +4.2 ps (1.4 %). The sample places moved -0.7 and
+1.7 ps, and the model's eye and margin errors +0.98 and -1.28 points, as the transistor
eye and margins they are taken from moved. There were no bit errors in 128 bits. At
ss_cold (``aggb-ss_cold``), set against the earlier run at that corner
(``build/lane/ss_cold``, 7.53 CPU s a bit), no printed figure moved by more than 0.7 %,
the places by -0.19 and +0.65 ps and the model's errors by +0.67 and +0.30 points, with
no bit errors in 128 bits.

The final deck takes 27,218 Newton iterations at tt and 26,636 at ss_cold, against
about 77,000 that the baseline's 20.5 ns piece gives for its 103 ns. Its CPU seconds a
bit, 2.94 at tt and 2.79 at ss_cold, are inside the 3 and 5 planned for the
lane, and the whole bench takes about half its former CPU seconds. At tt the margin
depends on the load beside the run. At the 20.6 ms an iteration cost in ``aggb-tt`` the
same deck took 3.09 a bit. The leaf loads are also in the block runs, and the model
bench at tt (``build/lanecost/model-tt``) printed the same 19 figures as on the former
tree (``build/lanecost/model-tt-baseline``). The front end's extraction is not in these
runs, and the other corners were not run with the final deck.

With the extracted front end
----------------------------

The front end's extraction joined the lane in all four of its places, as Magic's netlist
with each device's fingers merged (``make extract``, 76 devices and 1,078 capacitors a
front end), and the lane and model benches now solve with KLU. The next table gives the
cost lines of the lane at the five corners on the extraction
(``signoff sim signoff/towstack.toml lane --corner CORNER``, runs ``build/coord/lx-CORNER``)
and on the schematic (``--schematic``, runs ``build/coord/ls-CORNER``), all ten run side
by side on the 8-core machine, each on one thread.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, CPU s a bit
     - Extracted, whole bench (CPU s)
     - Schematic, CPU s a bit
     - Schematic, whole bench (CPU s)
   * - tt
     - 3.08
     - 795
     - 2.76
     - 715
   * - ss_hot
     - 2.75
     - 736
     - 2.62
     - 694
   * - ss_cold
     - 2.83
     - 751
     - 2.73
     - 712
   * - ff_hot
     - 3.41
     - 850
     - 3.16
     - 789
   * - ff_cold
     - 3.21
     - 823
     - 3.09
     - 777

The extraction takes the same time points and Newton iterations as the schematic
(27,150 against 27,218 at tt, 26,492 against 26,636 at ss_cold). Its factor time is
about a third longer over the extraction's capacitors, and its CPU seconds a bit 4 to
11 % more. At tt an iteration cost 20.6 ms on the extraction and 18.5 ms on the
schematic in these runs, and the schematic's ranged from 16.8 to 20.6 ms with the
machine's load in the attempts above. The tt figure on the extraction therefore sits at
the 3 planned and follows the load beside the run. ss_cold stays well inside its 5.

Block runs and typical characterisation
---------------------------------------

Each lane run characterises the front end at typical, runs the logic's calibration
on the model and makes the block runs of its corner before the lane deck. In the
clean-clone CI run on 04a77f0 this part took 192 to 226 CPU s against the 90
allotted. It was profiled at tt and ss_hot on 208e754 with the drawn cells'
extractions (``python3 -m sim.lane --corner CORNER --extracted --dir DIR``, under a
wrapper that records each ngspice run's CPU seconds from the children's resource
usage, runs ``base-tt`` and ``base-ss_hot``). The machine was shared with other work
throughout, at a load average of 2 to 16, so every comparison below sets runs made side
by side at the same time against each other.

Where the time went
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Run
     - What it simulates
     - tt, CPU s
     - ss_hot, CPU s
   * - Front end at typical, cal mode
     - 32 front ends, one operating point
     - 8.0
     - 7.8
   * - Front end at typical, pad sweep
     - 32 front ends, 961 dc points of 0.25 mV
     - 58.8
     - 57.5
   * - Calibration at typical and at the corner
     - one front end, 32 operating points each
     - 3.1
     - 3.5
   * - Front end at the corner
     - five front ends, 867 dc points and an ac sweep
     - 7.3
     - 6.6
   * - Link
     - 20 front ends, 6 ns, 408 time points
     - 42.5
     - 38.8
   * - Runs
     - four front ends, 29.8 ns
     - 9.3
     - 10.9
   * - Roots
     - two front ends and the clock tree, 5 ns
     - 1.7
     - 2.3
   * - Sampler
     - 44 transients of 2.95 ns at a largest step of 2 ps
     - 28.9
     - 28.2
   * - Whole part, from the lane's cost line
     - with the logic's calibration
     - 163
     - 160

Three things set the cost. The pad sweep solved 32 front ends at every one of 961
points, although each front end flips near one voltage only. Reading a deck takes
longer than its size suggests: 0.3 CPU s for one extracted front end, 1.05 for eight
and 5.3 for 32. The link deck's operating point took 1,295 Newton iterations of
ngspice's dynamic gmin stepping, against 1,510 for its whole transient. The sampler
bench stepped 2 ps for 1 ns before its first clock edge and took 66,584 time points.

Changes
~~~~~~~

Typical front end. One front end is simulated, its trim bits and cal input driven by
sources that are altered between codes in one run. Each code gets its cal-mode
operating point and a coarse pad sweep of 4 mV over the full 0.08 to 0.32 V. A second
run sweeps each code over a window of 8 mV on the same 0.25 mV grid as before, from
half a coarse step below the coarse point under the flip to half a step above the one
over it. The threshold is thus read from the same pad voltages as the full sweep's,
and a code whose dout does not flip once and upward over its coarse sweep or its
window still stops the lane. The thresholds and the trip differences agree with the
full sweep within 0.2 nV, the cal-mode differences within 0.03 nV, and the offset
(-3.5337 mV) and trim step (3.5858 mV) to their fifth decimal.

Transient block decks. The link, runs and roots decks take ten fixed gmin steps for
their operating points. The link deck's took 161 Newton iterations instead of 1,295,
and its waveforms and those of the runs and roots decks agree with the dynamic
stepping's within 1 uV. The operating points of all three decks converged this way at
all five corners (operating points only, code 16). The calibration and front-end
decks keep the dynamic stepping: ten fixed steps were slower on the calibration decks
and failed on the front end with cal low, as the attempts below give.

Front end at the corner. One swept front end is switched between the four codes in
the same way. The first run sweeps the found code from 0 to 0.45 V for the transfer
and each code coarsely over 0.12 to 0.28 V in 2 mV steps. The second sweeps each code
over 6 mV on the former 0.25 mV grid around its rise, and runs the ac sweep on its own
front end. The thresholds, gain and bandwidth agree within 1e-10 of their values at tt
and ss_hot, and to their sixth decimal at ss_cold, ff_hot and ff_cold (code 16). One
point of the transfer curve moved by 0.03 mV in 408.

Sampler. The setup and hold bench steps at most 5 ps instead of 2 ps, and its first
clock edge comes 0.3 ns after the operating point instead of 1 ns. The circuit is at
its operating point until then, so the earlier start moved no figure by 1 fs at tt.
The time points fell from 66,584 to 21,542. At ss_cold, ff_hot and ff_cold the
setup and hold times moved by 0.04, 0.37 and 0.41 ps at most, in runs of the bench
alone beside the former one's. The crossing-corner runs use the same bench and take
the same change.

Lane at another rate. At 2.5 Gb/s the link model is not compared, and the lane takes
only the trim code at typical and the sampler's setup and hold from the block runs.
Such a lane now runs the search at typical and the sampler only. At tt
(``python3 -m sim.lane --corner tt --extracted --rate 2.5``, runs ``base25-tt`` and
``new25-tt`` side by side) its two stages took 10 and 14 CPU s against 62 and 130.
Its lane deck took the same 5,987 time points and 23,861 iterations, and its rows
moved as at 2 Gb/s, the sampling margins by -0.35 and -0.34 ps and the demux setup
slack by -0.34 ps, with the sampler then at a largest step of 4 ps. No other corner
was run at this rate.

The changes together were set against the former code in runs of the whole part
alone, made side by side (``pb-tt-7`` against ``pn-tt-7``, ``pb-ss_hot-7`` against
``pn-ss_hot-8``). The CPU seconds of each ngspice run are given in the next table.

.. list-table::
   :header-rows: 1

   * - Run
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
   * - Front end at typical, cal mode and coarse sweeps
     - 7.1
     - 4.5
     - 6.7
     - 6.1
   * - Front end at typical, pad sweep or windows
     - 58.5
     - 3.3
     - 56.6
     - 2.9
   * - Logic's calibration and the bench's own work
     - 3.2
     - 3.8
     - 4.6
     - 4.5
   * - Calibration at typical and at the corner
     - 2.5
     - 2.6
     - 2.8
     - 2.7
   * - Front end at the corner
     - 7.1
     - 3.6
     - 7.9
     - 3.1
   * - Link
     - 48.8
     - 33.4
     - 54.0
     - 34.6
   * - Runs
     - 18.6
     - 13.3
     - 16.7
     - 13.9
   * - Roots
     - 1.9
     - 2.1
     - 1.9
     - 3.3
   * - Sampler
     - 32.9
     - 12.4
     - 34.3
     - 14.5
   * - Whole part
     - 180.7
     - 79.0
     - 185.6
     - 85.6

Earlier pairs, with the sampler at 4 ps, gave 156.3 against 70.3 and 186.1 against
79.7 at tt, and 156.6 against 71.1 at ss_hot. The part after the changes takes 0.43 to
0.46 of its former CPU seconds in every pair, the link deck now being 40 % of it. The
same work took from 61 to 93 CPU s at tt from run to run, as the machine's load
changed, and the former code's from 156 to 192. Set against the CI run's 192 to 226
CPU s, the measured ratio gives about 83 to 104 CPU s, so the 90 allotted are not shown
to be met. The full lane runs after the changes (``final-tt``, ``final-ss_hot``) took
the same 6,820 and 6,701 time points and 27,204 and 25,593 Newton iterations in their
lane decks as before.

The model bench makes the same block runs. On the schematic at tt
(``python3 -m sim.model_bench --corner tt``, runs ``model-base-tt`` and
``model-new-tt`` side by side, the sampler at 4 ps) it printed every figure within
0.04 ps or 0.02 mV of the former code's and took 81.8 CPU s against 139.0.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

Only the sampler's setup and hold moved among the block figures, each within the
bench's search resolution of 0.5 ps. Every other block figure agreed within 1e-5 of
its value.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
   * - Setup, rising data
     - 43.881
     - 44.255
     - 63.933
     - 63.871
   * - Setup, falling data
     - -36.018
     - -36.070
     - -55.292
     - -54.955
   * - Hold, rising data
     - -43.490
     - -43.863
     - -63.535
     - -63.498
   * - Hold, falling data
     - 36.403
     - 36.444
     - 55.676
     - 55.341

The lane's rows moved as the sampler's window did, by 0.38 ps or less, and the model's
errors by 0.01 points, in full lane runs after all the changes (``final-tt``,
``final-ss_hot``) against those before. The figures that moved are given in the next table. The eye,
the sample places, the final mux's setup and hold, the energy and the tree-replica
skew printed the same values, with no bit errors in 128 bits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
   * - sampling_margin_rise_ps
     - 142.53
     - 142.16
     - 66.60
     - 66.66
   * - sampling_margin_fall_ps
     - 166.73
     - 166.36
     - 114.18
     - 114.25
   * - demux_setup_slack_ps
     - 427.03
     - 426.66
     - 378.15
     - 378.21
   * - demux_hold_slack_ps
     - 196.20
     - 196.16
     - 257.81
     - 258.15
   * - model_eye_height_mv
     - 797.05
     - 797.07
     - 542.51
     - 542.52
   * - model_eye_error_pct
     - 5.78
     - 5.79
     - 7.66
     - 7.66
   * - model_margin_error_pct
     - 3.05
     - 3.06
     - 13.15
     - 13.14

Attempts not kept
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Ten fixed gmin steps on the 32 front ends with cal low, also with a 1 TOhm shunt
     - singular matrix at a trim-decoder node, both steppings failed
   * - Ten fixed gmin steps on the lane deck
     - singular matrix at dout_d2 at tt and ff_hot
   * - ngspice's default solver for the 32 front ends in cal mode
     - 30.6 CPU s against 18.2 with KLU
   * - reltol 2e-3 and trtol 12 on the link deck, as the lane deck runs
     - 1,300 transient iterations against 1,510, but the victim responses moved by up to 3.5 mV and path_rise_ps by 1.0 ps
   * - The link deck's sources as B sources on the same pwl points
     - 329 time points against 408, but path_fall_ps moved by 14.9 ps and the falling responses by 26 mV, the falling edge being stepped over
   * - Sampler at a largest step of 10 ps
     - 14,785 time points, setup and hold moved by up to 0.81 ps
   * - Sampler at a largest step of 4 ps
     - 26,469 time points, setup and hold within the same 0.41 ps as at 5 ps

The link deck, at 40 % of the part, is what remains. Its twenty front ends are each a
row's real load, and neither its step, its tolerances nor its sources could be changed
without moving its responses. Running the data rows and the clock rows as decks of
their own, which would spare the data rows the clock rows' breakpoints, was estimated
at a tenth of the link deck's CPU seconds and was not tried.

In the clean-clone run of ``.ci/run`` on commit 140b838, on the machine that now runs
the project (8 cores, no other work), the front end at typical with the calibration, the
block runs and the TX dividers' first edge took 65 to 68 CPU s of each 2 Gb/s lane run,
within the 90 allotted, and the whole lane 338 to 395 CPU s a corner against 443 to 530
on 565c18f. Those runs did not change in between, so the machine, not the benches,
closed the gap, and the case left the pending list on that run's figures.
