Route length follows the amplifier input
========================================

The route was first sized to 593 um a tier against a 15 fF stand-in for the amplifier
input, which gave 3.05 dB. With the real front end (55 fF to 62 fF while its input pair
was being sized) the loss moved by about 0.012 dB per fF, so the 3.0 to 3.1 dB window
holds only within about 4 fF.

Cause: the far-end load is part of the insertion loss, and the front end's input pair is
large for matching. Fix: the channel bench loads every far end with ``rx_frontend`` and
prints ``amp_input_farad``, and the route is sized against the front end as committed
(524.4 um a tier for 3 dB, 702.3 um for 5 dB, against a 62.7 fF input). Any change of the front end's input pair,
and its extracted layout later, calls for the route to be sized again.

The extracted front end's input is 59.3 fF at tt, 3.6 fF below the schematic's, and
those routes gave 2.98 dB into it, under the 3.0 dB row. ``make channel-size`` now loads
the routes with the extraction (``build/extracted/rx_frontend_merged.spice``) and sized
them to 531.0 um for 3.05 dB and 709.4 um for 5.05 dB
(``python3 -m sim.channel_size 524.4 702.3``, three steps).
