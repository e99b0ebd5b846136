Singular matrix in the front end's sweep after a trim change
============================================================

The block runs at a corner sweep one front end with cal low at four codes, switching
its trim sources with ``alter`` between the sweeps (``sim/blocks.py``,
``frontend_deck``). On the schematic front end at ss_cold the window sweeps' deck
printed "Warning: singular matrix: check node xfe.sel1d" after a trim change, and the
lane run of ``make lane-schematic`` on commit 1f0c200 stopped, because the project's
ngspice runner fails every run whose log holds "singular matrix". Dynamic gmin stepping
had recovered the point, and the extraction did not meet it.

Cause: with the trim inputs switched, a node of the trim decoder had no DC path at the
first Newton step of the new operating point. Fix: ``.option rshunt=1e12`` in that deck,
1 TOhm from every node to ground, as the lane deck already has. On the same deck and
corner the warning is gone and dout moves by at most 35 uV in every window sweep; the
runs on commit d701a94 and after use it.
