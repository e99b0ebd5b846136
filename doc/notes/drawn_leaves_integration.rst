Drawn leaves in the lane, the tests and the faults
==================================================

1 Design
--------

rx_frontend, rx_clkbuf, rx_flop and rx_latch are drawn, and every configuration and
standalone ``--extracted`` run simulates their merged extractions (``make extract``,
``sim/spice.py``'s DRAWN). The failures below were met while the four were joined in
one lane. Each names its cause and its fix.

2 Lane tests read the build folder
----------------------------------

Two tests of ``tests/test_lane.py`` stood in a stub extraction for the front end and
took every other leaf from its schematic. Once three more leaves were drawn, the lane
asked for their extractions, which ``make test`` builds only after pytest has run. On
a clean clone both tests failed, and in a worked tree they read whatever
``build/extracted`` held. The netlist-log test now gives every drawn leaf a stub, and the
extraction test declares the front end the only drawn cell, so neither reads the build
folder. The whole suite passed on a fresh clone of commit 1002035 (577 passed, one
listed miss).

3 Tree against replica on a swallowed pulse
-------------------------------------------

The lane's tree_replica_ps measure paired each dout edge of d3 with the next crossing of
its replica output and failed when none came before dout's next edge. At 2.5 Gb/s on
the slow corners a narrowed lone bit never reaches the replica's output, or reaches it
late, so the whole lane25 run stopped without figures. Such an edge is now left out and
counted in the log, and the measure still fails when a window holds no edge of either
kind. The design note on the lane at 2.5 Gb/s gives the runs.

4 The model's circuit fault
---------------------------

The planted slip that typed the driver's pull-down 3.6u wide for 36u moved the model's
sampling margin to -27.88 ps at ss_hot in the run on c6734c9. With the repaired front
end and the resized sampler, the same driver no longer pulls the forwarded clock's pad
below the threshold at ss_hot, and the model bench ends on a missing dout crossing in
its clock row (``signoff sim signoff/towstack.toml model --corner ss_hot`` on a patched
clone of commit 1002035 with the runs deck of 4433391). A stopped bench is no catch.
Milder driver slips, and two slips in the replica, which is never drawn, were tried on
patched clones of the same tree.

.. list-table::
   :header-rows: 1

   * - Slip
     - Corners run
     - Result
   * - pull-down at 12u or l of 0.3u
     - ss_hot
     - margin 110.6 and 97.2 ps, not caught
   * - pull-down at 6u
     - ss_hot
     - margin 22.1 ps, not caught
   * - pull-down at 4.5u
     - ss_hot
     - bench stops on a threshold-shift check
   * - replica branch typed 41.2k for 41.2
     - tt, ss_hot
     - -21.3 ps at tt, bench stops at ss_hot
   * - replica root typed m=1 for m=5
     - ss_hot, ss_cold, ff_hot
     - bench stops at both slow corners, 41.3 ps at ff_hot

Every slip that moves the margin far enough also stops a block run at a slow corner,
because the block runs end on the first missing crossing. The fault was taken out of
``signoff/towstack.toml``, and the model row's circuit fault stands on the pending list
until a slip is found whose figure the model prints at every corner.
