Plots made on the front end's schematic
=======================================

After the lane and the channel deck moved to the extracted front end, ``make plots``
still drew the channel loss and the eye at tt on the front end's schematic. A lane run
started alone (``python3 -m sim.lane``) builds its cell netlist from ``circuits/`` when
signoff has set no header and netlist, and ``sim/channel_plot.py`` ran the channel deck
with its own include of ``circuits/rx/rx_frontend.sp``, which signoff replaces by the
extraction but a plain ngspice run does not. Both titles carried "schematic" as a
fixed string, which no run checked.

Fix: a lane run started alone takes ``--extracted``, which puts the merged extraction
of ``make extract`` in place of the front end's schematic, and ``make plots`` and
``make r8`` pass it. The channel plot replaces the deck's include by the merged
extraction, as ``make channel-size`` does. The eye's title names the netlist that the
lane's own "front end netlist" line reports, and the number of unit intervals drawn, and
the channel plot's title names its netlist too. The eyes at tt and ss_hot then printed
the same figures as the sign-off run on commit c6734c9, and the channel read 3.05 and
5.05 dB at 1 GHz.

``make lane``, ``make lane25`` and ``make model`` still start alone on the front end's
schematic, and their logs say so.
