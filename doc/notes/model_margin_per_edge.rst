Model margin at ss_cold: setup and hold per data edge, and the converter's run memory
=====================================================================================

1. Design
---------

The link model (model/link.py) and the transistor lane (sim/lane.py) both state a
sampler's margin from the data crossings at its pin and its clock edges, less the
sampler's setup and hold from the block bench rx_flop_setup. Each clock edge's bit is
bounded by the latest crossing before it and the earliest after it. Where one side is
more than one UI away, that side is placed one UI from the other side's crossing.

The block bench finds setup and hold for rising and for falling data at the sampler's
pin. Both the model and the lane used to take the worse of each, setup from one data
edge and hold from the other. They now take each crossing's own figures: a setup
margin uses the setup of the crossing before the clock edge, a hold margin the hold of
the crossing after it. A side placed one UI from the other side stands for a crossing
of the opposite direction and takes that direction's figure. The replica inverts the
rising sampler's data and not the falling one's, so a rising pad crossing reaches the
rising sampler's pin falling and the falling sampler's pin rising.

.. list-table:: Sampler setup and hold at the pin (ps), block bench on the extraction
   :header-rows: 1

   * - Corner
     - Rising data, setup and hold
     - Falling data, setup and hold
     - Worse edge's pair
   * - tt
     - 43.9, -43.5
     - -36.0, 36.4
     - 43.9, 36.4
   * - ss_hot
     - 63.9, -63.5
     - -55.3, 55.7
     - 63.9, 55.7
   * - ss_cold
     - 63.8, -63.4
     - -51.0, 51.4
     - 63.8, 51.4
   * - ff_hot
     - 35.6, -35.2
     - -30.4, 30.8
     - 35.6, 30.8
   * - ff_cold
     - 32.9, -32.5
     - -25.4, 25.8
     - 32.9, 25.8

Each data edge's window is under 1 ps wide, but rising data must arrive well before the
clock pin and falling data may arrive well after it. The worse-edge pair makes a window
of 115 ps at ss_cold that no data edge has. The latch and demux slacks and the
SystemVerilog model keep the worse-edge pair (flop_setup_ps, flop_hold_ps), so the
logic bench's parameters are unchanged.

2. Failing case
---------------

On the redrawn sampler, ``python3 -m sim.lane --corner ss_cold --extracted`` on commit
b3e9fe4 gave model_margin_error_pct = 23.8 against the row's 20 %. The rising sampler
had 80.7 ps in the model and 105.9 ps on the transistors.

3. Trace
--------

The same run was repeated with its block figures and model prediction saved, and each
sampler's worst margin was traced to the crossing that bounds it.

.. list-table:: Worst margins at ss_cold (ps), worse-edge pair on b3e9fe4 and per edge on d50ef17
   :header-rows: 1

   * - Sampler, side
     - Lane, pair
     - Model, pair
     - Lane, per edge
     - Model, per edge
     - Bounding crossing, per edge
   * - rise, setup
     - 105.9
     - 80.7
     - 105.9
     - 80.7
     - one UI before a falling pin crossing, a rising pad edge after a long run
   * - rise, hold
     - 190.8
     - 195.3
     - 194.8
     - 196.0
     - one UI after a rising pin crossing
   * - fall, setup
     - 140.9
     - 120.4
     - 140.9
     - 120.4
     - a rising pin crossing, a rising pad edge after two or more bits
   * - fall, hold
     - 155.5
     - 158.5
     - 165.4
     - 159.2
     - a falling pin crossing

The per-edge model figures at ss_cold come from the saved block figures with the
per-edge setup and hold, the lane's from the run on d50ef17.

Both sides used the same setup and hold, so the pairing could not open a gap between
model and lane. Both setup gaps lie on rising pad edges that follow runs of two bits
or more. For those edges the model takes the converter's delay from the block run's
isolated edge after a settled level, 472.3 ps. The transistor lane's own delay from the
pad at the threshold to dout grows with the run before the edge and stays well short of
that.

.. list-table:: Converter delay, pad at the threshold to dout, ss_cold (ps)
   :header-rows: 1

   * - Run before the edge (bits)
     - Lane, rising pad
     - Lane, falling pad
     - Model, rising pad
     - Model, falling pad
   * - 1
     - 404.7
     - 393.5
     - 411.1
     - 391.4
   * - 2
     - 419.9
     - 397.8
     - 472.3
     - 396.8
   * - 3
     - 429.4
     - 397.6
     - 472.3
     - 396.8
   * - 4
     - 435.8
     - 397.5
     - 472.3
     - 396.8
   * - 5 and 6
     - 441.2
     - 397.3
     - 472.3
     - 396.8

PRBS7 holds at most six zeros before a one, so no rising edge in the lane comes after a
settled level. With the lane's delays of this table put in place of the model's two,
as a check only, the model gave 111.5 and 151.1 ps against 105.9 and 140.9, errors of
5.3 and 7.2 %, and places of -26.9 and 11.3 ps against -29.5 and 5.4. The term that
carries the error is therefore the converter's rising delay after runs of two to six
bits. Which node of the front end holds the run was not traced. Whether the same term
carried the former sampler's 16.8 % was not run.

4. Fix and results
------------------

Setup and hold are now taken per data edge in the model and in the lane (commit
d50ef17). The lane was run on that commit on the extractions with
``python3 -m sim.lane --corner CORNER --extracted --dir build/lane_CORNER``.

.. list-table:: Lane on the extractions, d50ef17
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - bit_errors (of 128)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sampling_margin_ps, rise and fall samplers
     - 164.0, 171.0
     - 108.3, 122.7
     - 105.9, 140.9
     - 179.6, 153.0
     - 194.7, 197.5
   * - sample_place_ps, sample_place_fall_ps
     - -14.4, -7.8
     - -34.4, -18.0
     - -29.5, 5.4
     - 1.2, -30.2
     - -5.5, -4.3
   * - model_sampling_margin_ps, rise and fall
     - 159.2, 169.5
     - 110.4, 130.9
     - 80.7, 120.4
     - 186.5, 155.2
     - 188.0, 195.2
   * - model_eye_error_pct
     - 5.4
     - 6.9
     - 4.9
     - 3.8
     - 4.9
   * - model_margin_error_pct
     - 2.9
     - 6.7
     - 23.8
     - 3.8
     - 3.5

At tt, ss_hot and ss_cold every figure equals the one before the change, from b3e9fe4
at ss_cold and from 959a667 at tt and ss_hot (Sampler and retiming latch: resize and
layout, section 4). At these corners the worst margin is a setup margin on rising pin
data, whose setup the worse-edge pair took as well, so no printed figure changed. Only
hold margins grew, by 4 to 10 ps at ss_cold. The ff corners were not run before the
change. At ff_hot the rising sampler's worst margin is its hold, 179.6 ps.

The model bench on the schematic, ``python3 -m sim.model_bench --corner ss_cold --dir
build/model_ss_cold`` on d50ef17, gave sampling margins of 75.9 and 117.4 ps and a
training time of 13.9 us.

The row model_margin_agreement is not met at ss_cold: 23.8 % against 20 %. The change
that removes the term is in the model's converter delay. The block runs would measure
the converter's delay after runs of one to six bits of each level, on a front end fed a
pattern that holds them, and the model would take each crossing's delay by its run in
place of the settled one. Section 5 adds that block run.

5. Converter delay by run
-------------------------

The block runs now measure the converter's delay after runs of one to seven bits of
each level (commit 800e545). A runs deck in sim/blocks.py drives d3 of one row with
row s's route and loads, the other three lanes held low, at the bench's 500 ps unit
interval. Its pattern holds runs of ones and zeros of seven bits down to one, each
length once, and a closing one, 57 bits in all. The delay from the pad at the threshold
to dout is taken for every edge as fe_data_rise_ps and fe_data_fall_ps are taken, and
listed by the run before it as fe_run_rise_ps and fe_run_fall_ps. The first edge, after
the settled low, is left out.

The runs shorten along the pattern because the converter also remembers the runs
before the last one. With the runs lengthening instead, each short run came straight
after the settled start, and the rising delay after one bit came out 10 to 16 ps above
the lane's own at tt, ss_hot and ss_cold. With the runs shortening, the rising delay
lies within 7 ps of the lane's at every run at those corners, and the falling delay
within 3.5 ps.

The model takes each data crossing's converter delay from those tables by its
direction and the run before it, in the margins, in the mean data path and in the BER's
decision instants. The clock lane keeps its 1010 delays, fe_clock_rise_ps and
fe_clock_fall_ps. A run longer than seven bits would take the seven-bit delay. It is
the nearest measured, and the settled delay is reached only after nanoseconds of one
level. PRBS7 holds no such run. The
settled figures are still measured and printed, but no longer enter the model. A table
with fewer or more than seven entries, or an entry that is not a finite positive number,
fails the model.

.. list-table:: Converter delay, pad at the threshold to dout, ss_cold on the extraction (ps)
   :header-rows: 1

   * - Run before the edge (bits)
     - Runs deck, rising pad
     - Lane, rising pad
     - Runs deck, falling pad
     - Lane, falling pad
   * - 1
     - 456.8
     - 450.8
     - 436.4
     - 436.2
   * - 2
     - 472.3
     - 471.0
     - 451.3
     - 449.7
   * - 3
     - 481.0
     - 482.2
     - 454.4
     - 452.9
   * - 4
     - 487.2
     - 489.0
     - 455.5
     - 454.5
   * - 5
     - 491.9
     - 495.0
     - 455.9
     - 455.3
   * - 6
     - 495.9
     - 493.5
     - 456.0
     - (none)
   * - 7
     - 499.3
     - (none)
     - 456.0
     - 457.1

The settled delays of the same run are 528.2 ps rising and 454.9 ps falling, and the
clock lane's 1010 delays 458.1 and 434.6 ps. The lane's figures are means over its
edges after 20 ns, read from its saved far pad and dout of d3.

These figures differ from those of section 3, which were run on d50ef17 before the
front end of "Front-end repairs" was merged. On 8be08bd the converter is slower, and the
lane's own margins at ss_cold are 81.5 and 133.7 ps. The two-valued model on the same
block figures gives 52.3 and 111.6 ps there, an error of 35.9 %. That figure, and the
other two-valued figures below, come from the model of 8be08bd run on the block results
that the lane runs on 800e545 saved, not from a lane run on 8be08bd. The lane's
transistor figures do not depend on the model.

.. list-table:: Lane on the extractions, 800e545
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - bit_errors (of 128)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sampling_margin_ps, rise and fall samplers
     - 142.5, 166.7
     - 66.6, 114.2
     - 81.5, 133.7
     - 173.7, 159.2
     - 184.0, 192.0
   * - model_sampling_margin_ps, rise and fall
     - 145.3, 171.8
     - 75.4, 128.6
     - 84.8, 140.9
     - 172.1, 159.2
     - 183.6, 196.4
   * - model_eye_error_pct
     - 5.8
     - 7.7
     - 5.0
     - 4.3
     - 5.3
   * - model_margin_error_pct
     - 3.1
     - 13.2
     - 5.3
     - 1.0
     - 2.3
   * - Two-valued model on the same block figures, rise and fall
     - 135.8, 162.3
     - 68.1, 121.3
     - 52.3, 111.6
     - 174.0, 161.1
     - 176.2, 189.1
   * - Two-valued model's margin error (%)
     - 4.7
     - 6.2
     - 35.9
     - 1.2
     - 4.2
   * - Block runs at the corner (CPU s)
     - 125
     - 128
     - 153
     - 135
     - 147

Each corner was run with ``python3 -m sim.lane --corner CORNER --extracted --dir
build/lane_CORNER``, three at once and then two. The block runs of 8be08bd took 138 CPU
s at ss_cold, run on their own outside the lane. The runs deck took 16 to 19 CPU s at
ss_cold when run alone. The lane's block-run stage varies by some 10 CPU s with the
machine's load: a first run at ss_cold with the runs lengthening took 140 CPU s.

The model bench on the schematic, ``python3 -m sim.model_bench --corner ss_cold --dir
build/model_ss_cold`` on 800e545, gave sampling margins of 83.5 and 141.5 ps and a
training time of 13.9 us. Its runs deck took 11.8 of 106.1 CPU s of block runs.

The row model_margin_agreement is met at every corner. At ss_hot the per-run model is
9 and 14 ps above the lane, and the two-valued one was 1.5 and 7.1 ps from it. The
converter's delays by run agree there with the lane's within 7 ps, so the settled delay
had stood in for a term elsewhere in the path. That term was not traced.
