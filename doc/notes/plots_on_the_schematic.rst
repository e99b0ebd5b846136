Plots made on the front end's schematic
=======================================

After the lane and the channel deck moved to the extracted front end, ``make plots``
still drew the channel loss and the eye at tt on the front end's schematic. A lane run
started alone (``python3 -m sim.lane``) builds its cell netlist from ``circuits/`` when
signoff has set no header and netlist, and ``sim/channel_plot.py`` ran the channel deck
with its own include of ``circuits/rx/rx_frontend.sp``, which signoff replaces by the
extraction but a plain ngspice run does not. Both titles carried "schematic" as a
fixed string, which no run checked.

Fix: ``make plots`` writes the corner's header and a cell netlist of the merged
extraction and the other blocks' schematics, and hands them to each lane run as signoff
does. The channel plot replaces the deck's include by the merged extraction, as
``make channel-size`` does. Both titles name the netlist that was simulated, and the
eye's title the number of unit intervals drawn. The eyes at tt and ss_hot then printed
the same figures as the sign-off run on commit c6734c9, and the channel read 3.05 and
5.05 dB at 1 GHz.

``make lane`` and ``make r8`` still start the lane alone, so they simulate the front
end's schematic.
