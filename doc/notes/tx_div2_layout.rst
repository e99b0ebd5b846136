TX divider layout
=================

1. Design
---------

tx_div2 is the master-slave divide-by-two of the shared TX clocks, used twice in
tx_clocks: 1 GHz to 500 MHz on the I buffer's ck1 pair, and 500 MHz to 250 MHz. Both
latches are differential. A clocked inverter stack drives each side at once, and a weak
0.3 um cross-coupled pair holds the state. Each slave side drives a 5/2.5 um inverter and
a 20/10 um output inverter, so q and qb switch together. The schematic is unchanged by
the drawing.

.. list-table::
   :header-rows: 1

   * - Port
     - First divider
     - Second divider
   * - clk, clkb
     - ck1 and ck1b from the I buffer
     - ck2 and ck2b
   * - q, qb
     - ck2 and ck2b: 18 muxes' clock pins, the second divider, row wire
     - ck4 and ck4b: 36 muxes' clock pins, row wire
   * - vdd, vss
     - supplies, wells tied inside the cell
     - as the first

2. Drawing
----------

``layout/tx_div2.py`` draws the cell from the kit's sg13_lv_nmos and sg13_lv_pmos
PCells, NMOS below and PMOS above, gates on a 0.51 um pitch. The left half drives
masterb, slave, qbi and q. The right half is its mirror image about the master stacks'
shared supply strip and drives master, slaveb, qi and qb. From the outer edge inwards
each half holds the two buffers, the slave stack, both keepers and the master stack.
The buffers' NMOS are drawn in 1.25 um fingers (8 for the 10 um output device, 2 for
the 2.5 um one), so that each buffer gate is one poly line under a 2.5 um PMOS finger.

Six Metal1 rows run between the device rows: clkb, master, slave, slaveb, masterb and
clk from the NMOS side up. Each cross-coupled net keeps one row across both halves, to
the gates of the other half. The master stacks take clk on their PMOS gates and clkb on
their NMOS gates, the slave stacks the reverse. Each slave PMOS gate turns under its
active into the empty slot beside it and runs down to the clkb row, so that clk and
clkb each have one straight row with no crossing. A drain net runs on Metal2 from its
NMOS strip to its PMOS strip. The output lines are joined on Metal2 over both actives,
and the q and qb pins lie there. The taps sit at both ends, and the rails along the top
and bottom.

The cell measures 23.10 x 7.85 um, 181.3 um2, with 37.9 fF of extracted wiring.

.. list-table::
   :header-rows: 1

   * - Nets
     - Extracted wiring (fF), left and right side
   * - q, qb
     - 5.09, 5.09
   * - qbi, qi
     - 4.59, 4.58
   * - slave, slaveb
     - 6.26, 6.23
   * - masterb, master
     - 4.82, 4.73
   * - clk, clkb
     - 3.06, 2.93

The clock pins stay balanced. Their gates are 2.4 um PMOS and 2.0 um NMOS on clk, and
4.0 um PMOS and 1.2 um NMOS on clkb. The wiring is 3.06 fF on clk and 2.93 fF on clkb,
4.4 % apart. A scratch deck at tt drove the pins from 40 ps sources with 100 fF on each
output and took the charge each pin draws over a clock edge, divided by vdd. The pins
take 4.96 and 5.64 fF on the schematic, and 6.8 to 7.8 fF and 7.0 to 7.9 fF
on the extraction. Each clock row lies next to one latch output's row, so clk couples
1.23 fF to masterb and clkb 1.03 fF to master. The Q buffer's dummy in tx_clocks copies
the divider's clock-pin gates but not this wiring, about 2 fF on each of ck1 and ck1b.

3. Results
----------

``signoff run signoff/tx_div2.toml`` on commit 218a89c passed DRC, LVS, extraction and
the abstract, and ran the toggle bench (``python3 -m sim.toggle --cell tx_div2``) on the
divider's extraction, with tx_clkbuf as its schematic. The run ends SIGNOFF OPEN. The row
is met at every corner, and signoff judges it once tx_clkbuf and tx_mux2 are drawn.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extraction, toggle bench (GHz)
     - Extraction, review deck (GHz)
     - Schematic, review deck (GHz)
   * - tt
     - 2.688
     - 2.734
     - 3.008
   * - ss_hot
     - 1.875
     - 1.875
     - 2.109
   * - ss_cold
     - 1.875
     - 1.875
     - 2.148
   * - ff_hot
     - 3.625
     - 3.633
     -
   * - ff_cold
     - 3.844
     - 3.867
     -

The limit is 1.5 GHz. The bench took 7.5 to 11.6 CPU seconds a corner in the first
sign-off run and 12.6 to 15.2 in the second, the five corners at once with other work on
the machine.

The review deck was a scratch deck outside the repository, run on the extraction of
commit 626dbe9 (the layout is unchanged since). A 100 Ohm pair with 40 ps edges drives a
schematic tx_clkbuf, whose outputs carry tx_clkload m=9 and 80 fF of row wire a net. The
divider's outputs carry tx_clkload m=18, the second divider with tx_clkload m=36 on its
own outputs, and 80 fF a net. alterparam set the clock period for a 1 GHz trial and
seven bisection steps between 1 and 5 GHz, six periods settled and eight judged. A trial
passed where both outputs crossed vdd/2 once an input period and reached 90 % and 10 %
of vdd in every two-period window. The drawing's wiring costs 11 % at ss_hot against the
schematic.

4. Failures met
---------------

First LVS. The qbi and qi drain lines had no via onto the qbi row, so the output
inverters' gates were open from the first buffers' drains. A via now joins each line to
its row.

First DRC. The slave line's via pad on its NMOS strip lay 0.125 um above the Metal1 bar
that joins the slave stack's drain strip to the keeper's, a notch under Metal1's 0.18 um
space. The via now lands on the bar.
