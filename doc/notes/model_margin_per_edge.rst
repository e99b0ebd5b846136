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
place of the settled one. That takes a new block run, not yet built.
