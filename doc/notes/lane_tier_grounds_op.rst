Lane operating point with a ground source for each tier
=======================================================

Once the lane bench gave each tier its own vdrv and ground source, with every block
returning through its tier's 0 V ground source, the transient's operating point failed
at ss_cold: dynamic gmin stepping, true gmin stepping and source stepping all failed,
and ngspice stopped on a lower-tier ESD diode (``diodevdd_2kv``) with "timestep too
small". The same deck passed at tt and ss_hot. With both grounds tied straight to node
0 and nothing else changed, the ss_cold operating point converged in 43 CPU seconds;
with only the upper tier behind its source it failed again.

Cause: no node of the deck but the ground sources touches node 0, and at -40 C the
stepping could not bring the kit's ESD diodes in without such a path.

Fix: the lane deck sets ``.option rshunt=1e12``, 1 TOhm from every node to node 0.
Against the deck with both grounds tied to node 0, it moved no analog node of the ss_cold
operating point (pads, amplifier outputs, references, supply currents) by more than
0.1 uV. Only the latches took other but equally valid stable states, which the warm-up
flushes.
