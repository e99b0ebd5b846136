The model row's circuit fault
=============================

1 Design
--------

The model row's circuit fault is a slip in a netlist that is never drawn, and it must
bring ``model_sampling_margin`` or ``model_eye_height`` below its limit at all five
corners while the model bench still ends normally, its training run included. The
model bench's block runs include four such netlists: the channel (``tsv_path.sp``), the
clock tree, the replica and the leaf load. The leaf load hangs only on the eight leaves
that the bench does not measure, so the slips were sought in the other three.

No slip was found that does this. Ten were tried, and the fault stays on the pending
list. This note gives the runs, the reason and the cost that such a fault would add.

2 Runs
------

Every run below is ``signoff sim signoff/towstack.toml model --corner CORNER --out
DIR`` on a copy of commit 208e754 with one slip applied, after ``make extract``. The
drawn cells are simulated from their extractions and the other leaves from their
schematics. The unpatched bench gave the margins below (setup and hold of each sampler).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising sampler (ps)
     - Falling sampler (ps)
     - Bench CPU s
   * - tt
     - 145.3 and 212.8
     - 171.8 and 188.2
     - 108.8
   * - ss_hot
     - 75.4 and 186.6
     - 128.6 and 136.7
     - 107.5
   * - ss_cold
     - 84.8 and 197.8
     - 144.1 and 140.9
     - 139.1
   * - ff_hot
     - 172.1 and 203.5
     - 159.1 and 212.8
     - 131.1
   * - ff_cold
     - 183.6 and 224.7
     - 196.4 and 215.6
     - 111.3

3 Slips tried
-------------

The margin column gives the two printed ``sampling_margin_ps`` values (rising, then
falling sampler). A bench that stopped printed no figure that signoff takes.

.. list-table::
   :header-rows: 1

   * - Slip
     - Corner
     - Margin (ps) or stop
   * - replica's dummy root typed m=50 for m=5
     - ff_cold, tt
     - -8.92 and 2.91, -17.28 and -13.06
   * -
     - ss_hot
     - stops: d3's dout edge after a seven-bit run comes later than two unit intervals
   * - channel's d2 to d3 coupling typed 2.0p for 2.0f
     - ff_cold
     - stops: d3's far pad still moves by 6.46 mV before its edge
   * - d3's TSV inductor typed 14.6n for 14.6p
     - ff_cold
     - 177.31 and 190.10, not caught
   * - clock lane to d4 coupling typed 2.0p, lower end
     - ff_cold
     - 200.16 and 158.02, not caught
   * -
     - ss_hot
     - stops: a clock-row dout edge comes later than two unit intervals
   * - the same coupling at the upper end
     - ff_cold
     - 200.41 and 158.23, not caught
   * - tree branch to d3's leaf typed 20.6k for 20.6
     - ff_cold
     - 95.17 and 68.14, not caught
   * - tree trunk, last section, typed 20.6k
     - ff_cold
     - -5.86 and 33.28
   * -
     - ss_hot
     - stops: d3's tree leaf stops switching
   * - tree trunk, middle section, typed 20.6k
     - ff_cold
     - -7.70 and 15.43, then training fails (every lane in error)
   * -
     - ss_hot
     - stops: d3's tree leaf stops switching
   * - tree trunk, first section, typed 20.6k
     - ff_cold
     - 72.96 and 41.36, then training fails
   * -
     - ss_hot
     - stops: d3's tree leaf stops switching
   * - replica's leaf wire typed 41.2k for 41.2
     - ff_cold, tt
     - 69.99 and 13.61 (not caught), 19.89 and -45.73
   * -
     - ss_hot
     - stops: the replica's rising output swings only from 0.15 to 0.64 V

4 Why no slip is caught at every corner
---------------------------------------

The training run puts the same tree and replica delays, the same pattern term and the
same duty error into the SystemVerilog model, whose samplers check their setup and hold
windows. A shift of the data against the clock that makes the link model's margin
negative therefore also stops the training over most of that range. The link model was
run on the unpatched block figures of each corner with the tree delays raised by a fixed
amount, and the training run (``sim.logic.train``) on the unpatched plusargs with
``tree_delay_ps`` raised by the same amount. Neither scan is kept as a bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Link margin below 0 (ps later)
     - Training stops (ps later)
     - Training runs (ps later)
     - Caught and trained (ps later)
   * - ff_cold
     - 225 to 316
     - 220 to 285
     - 200, 290
     - 290 to 316
   * - ff_hot
     - 205 to 326
     - 260 to 280
     - 220, 300
     - 205 to 220, 300 to 326
   * - tt
     - 207 to 354
     - 220 to 310
     - 200, 315
     - 315 to 354
   * - ss_cold
     - 198 to 414
     - 180 to 340
     - 360
     - 360 to 414
   * - ss_hot
     - 187 to 423
     - 200 to 340
     - 180, 360
     - 360 to 423

The link model's edges are interpolated between steps of 10 to 40 ps. The training was
run from 180 ps up in steps of 5 to 40 ps, and the middle columns give the outermost
shifts at which it stopped and the nearest at which it ran.

A clock-tree slip must therefore delay d3's leaf by 290 to 316 ps at ff_cold and by 360
to 414 ps at ss_cold, 1.14 to 1.43 times as much. The tree's own delay grows 2.2
times between these corners (139 to 300 ps), and so does any delay that a tree stage
adds. A kilo-ohm wire adds a delay that grows less, but its edge then swings only part
of the supply, and the next stage stops switching at ss_hot. The same scans on the
replica's delay put the window for later data at 184 ps to between 200 and 220 at
ff_cold, 145 to between 180 and 200 at tt, and 75 to between 120 and 160 at ss_hot, a
shift that would have to shrink at the slow corners.

The model takes three paths that the training run does not see: the converter's load
in d3, which is the replica's input, the replica's copy of the falling sampler's clock
inverter, and the per-edge spread of the data crossings. The slip on the converter's
load closed the margin by only 9 ps at ff_cold and already stopped the runs deck at
ss_hot, since its delay grows with the corner like a stage's. Taking the inverter
copy's input from an earlier node of the replica moves the falling sampler's data
earlier by at most about 150 ps at ff_cold (166 to 175 ps of replica to that data pin,
less one stage), against a hold margin of 215.6 ps. This was reasoned from the block
figures and not run. The spread comes from the channel, where the slips tried either
left the margins at 158.02 ps or more at ff_cold or stopped the block runs, which need
each far pad to settle within 0.5 % of its swing and to swing at least 50 mV.

The eye height is 542.51 mV at ss_hot against 120. The channel slips that ran left it
at 929.97 to 959.08 mV at ff_cold, against 929.01 unpatched.

5 Cost
------

A fault on a model row reruns the model bench at five corners. The unpatched runs
above took 597.8 CPU s by the bench's own cost lines, on a machine that other work
shared, and the clean-clone run on 04a77f0 recorded 690 CPU s. The two faults on
``signoff/towstack.toml`` reran their rows in 208.3 CPU s (logic bench) and 30.7 s of
wall time (channel deck at tt) in ``signoff run signoff/towstack.toml --only faults`` on
a copy of 208e754, and in 279 CPU s and about 35 CPU s in the clean-clone run. Run
alone, that check also started the lanes on the unpatched copy, and that part was
stopped.
With a model-row fault, the faults would take 837 CPU s (14.0 CPU minutes) by these
runs and 1,004 CPU s (16.7 CPU minutes) by the clean-clone figures, against a cap of
15 CPU minutes.

6 Outcome
---------

The logic and channel faults still stand in places that are never drawn (the RTL and
the channel), and both are caught: 41 logic failures against 0, and 2.80 dB of
channel loss against at least 3.0. The model row's fault stays on the pending list.
