KLU, gmin stepping and ngspice's two output streams
===================================================

The front end's extraction brought three ngspice failures that the schematic never
showed. Each stopped a bench, and none changed a figure once mended.

1. Factor time. Magic's netlist of one front end holds 1,078 coupling capacitors. With
   ngspice's default solver a front end's 3 ns transient took 2.4 s against 0.6 s with
   KLU, the front-end block deck 64 s against 9 s, and the link block run of twelve
   front ends did not finish in the model bench's 15 minutes. The channel deck, whose
   nine paths each end in a front end, ran for over 30 minutes in a CI run until it was
   stopped; with KLU it takes 59 CPU s at tt. The lane and model decks that hold front
   ends now carry ``.option klu noopiter`` (``spice.KLU``), and
   ``benches/channel.sp`` sets the same. The lane's own
   transient gains less: the first 12 ns of the former 5 ps deck with the extraction
   took 171 CPU s with KLU and 193 without, as device evaluation takes 85 % of the
   lane's time (profile in the design note on the lane's CPU cost).

2. Singular matrix. KLU's first Newton attempt met a singular matrix at inner nodes of
   some operating points (a PSP noise node, an rppd's inner node, the converter's
   diode node). ngspice then went on with gmin stepping and reached the solution, but
   the bench runner fails on that warning, as it should. With ``noopiter`` every
   operating point starts from gmin stepping, and a front-end deck gave the same
   vectors as with the default solver to 1 uV. The front end's trim search still met
   the warning with ``noopiter`` in some mismatch samples, so signoff/frontend.toml and
   its bench keep the default solver. A plain ``.op`` of the whole lane, which leaves
   out the dividers' ``.ic``, did not converge under KLU at all. The lane check now runs
   two steps of the transient, whose operating point takes the ``.ic``.

3. Interleaved streams. ngspice prints its notes on stderr. With both streams in one
   log, ``Note: Starting dynamic gmin stepping`` landed inside a printed line of the
   calibration deck at ff_hot, which then held 31 codes of 32. ``spice.run`` now writes
   stderr to ``NAME.err`` beside ``NAME.log`` and looks for fatal lines in both.
