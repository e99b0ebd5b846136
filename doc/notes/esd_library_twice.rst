ESD library loaded twice
========================

The channel model first included ``sg13g2_esd.lib`` itself. Every corner section of the
kit's ``cornerDIO.lib`` already includes that library, so the diodes were defined twice
and ngspice warned of redefined subcircuits; the sign-off tool also drops a deck's own
model includes.

Fix: neither the channel model nor its bench includes the ESD library. The diodes come
from the corner header.
