TX retiming mux: layout and window bench
========================================

1. Design
---------

tx_mux2 is the retiming 2:1 mux of the TX serialiser: seven of them form each lane's
8:1 tree, and the final one of every lane is clocked by the I buffer. d0 is taken by a
latch and d1 by a master-slave pair, both transparent while clk is low, so both inputs
are taken on clk's rising edge. The select stage drives yb from the d0 latch while clk
is high and from the d1 slave while clk is low. y therefore shows d0 from the rising
edge that takes it, and d1 from the falling edge half a period later. The schematic
holds 40 devices and is unchanged by the drawing.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - d0, d1
     - data, from the stage before or the 500 MHz muxes
   * - clk, clkb
     - clock pair, from tx_clkbuf or tx_div2
   * - y
     - output, into the next stage or the driver's din
   * - vdd, vss
     - supplies, wells tied inside the cell

2. Window bench
---------------

``python3 -m sim.window --cell tx_mux2`` measures setup and hold of both inputs and
both data edges in one ngspice session a corner. The tx_clkbuf schematic, fed by a
1 GHz pair with 40 ps edges through 100 Ohm, drives clk and clkb. Its row's other eight
final muxes and the 500 MHz divider load each net as their clock pins' gates, with 80 fF
of row wire. Each input comes from a 200 Ohm source through an inverter of the mux's
output sizes, and y drives the 2.4/1.2 and 2/1 um gates of the driver's din. While
tx_clkbuf is not drawn, the bench adds its schematic to the sign-off netlist.

d0's clock-to-output runs from the rising edge, and d1's from the falling edge that
shows it. An edge is where that delay leaves 10 % of its value with the data 300 ps
away, placed by seven bisection steps to 1.6 ps of source offset. Each transient holds
one d0 test at the second rising edge and one d1 test at the third. The pairs are chosen
so that y's level before each measured edge is fixed whether the other test passed. The
32 transients took 7.0 to 9.9 CPU seconds a corner inside the sign-off run below, three
corners at once at a load average near 6, and 14.7 to 17.1 in a repeat on commit 6747eed
at a load near 9, where ss_hot alone took 12.5. No unloaded figure was taken.

3. Drawing
----------

``layout/tx_mux2.py`` places seven actives in each row, NMOS below and PMOS above, in one
order: master, the two keepers on one 0.3 um active, slave, select, output, d0 latch, d0
keeper. Each stack shares its diffusion with the inverter it feeds, and the select puts
its two clocked devices at its ends. The 2/1 um output is drawn in two fingers, so the
tallest devices are the select's 1.6/0.8 um. Five Metal1 rows run between the device
rows: clkb along the NMOS side, clk along the PMOS side, and the data nets in the three
rows between, with 0.12 um more than Metal1's space beside each clock row. Where a PMOS
gate is on clkb and its NMOS gate on clk, the PMOS gate turns into the diffusion break
beside it and runs down to clkb's row. Nets with strips in both rows drop on Metal2. The
taps stand left of the master.

The cell is 16.09 x 6.93 um, 111.5 um2, with 27.4 fF of extracted wiring. The clock pins'
wiring is within 5 % between the two nets, so the I buffer sees nearly the same load
on both.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring (fF)
   * - clk
     - 4.57
   * - clkb
     - 4.81
   * - y
     - 1.38
   * - d0, d1
     - 0.77, 0.72
   * - yb, master1b, hold0
     - 4.41, 4.21, 3.68

clk and clkb share 0.62 fF. The first drawing had clk in the middle row of the channel, two rows
above clkb, with 6.74 fF on clk and 5.44 fF on clkb.

4. Results
----------

``signoff run signoff/tx_mux2.toml`` on commit 8d59165 ended SIGNOFF PASS: DRC, LVS,
extraction, abstract and the row at five corners on the mux's extraction with the
buffer's schematic. The schematic figures come from ``python3 -m sim.window --cell
tx_mux2 --corner CORNER`` on the same commit. Setup and hold are in ps at the pins, the
data edge before the clock edge counted positive; a negative hold lets the data change
that long before the edge. The widest window is d0's falling data at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - d0 rise setup, hold
     - d0 fall setup, hold
     - d1 rise setup, hold
     - d1 fall setup, hold
     - Window, extracted
     - Window, schematic
   * - tt
     - 142.6, -102.1
     - 152.6, -107.6
     - 142.8, -141.8
     - 146.1, -145.3
     - 45.0
     - 27.9
   * - ss_hot
     - 209.3, -150.1
     - 219.5, -151.3
     - 217.1, -211.1
     - 213.3, -205.2
     - 68.1
     - 37.5
   * - ss_cold
     - 195.6, -142.9
     - 214.0, -147.7
     - 213.3, -206.8
     - 217.1, -204.5
     - 66.4
     - 34.0
   * - ff_hot
     - 117.7, -85.5
     - 117.9, -80.5
     - 117.8, -117.8
     - 106.5, -106.1
     - 37.5
     - 26.6
   * - ff_cold
     - 103.3, -75.1
     - 107.9, -74.8
     - 103.4, -103.2
     - 99.5, -99.2
     - 33.1
     - 19.9

The row, at most 150 ps, is met by 68.1 ps at ss_hot. d1's window is the master's
aperture alone, -0.1 to 12.7 ps, because its slave has half a period to settle before y
shows it. Clock-to-output on the extraction is 124 to 143 ps at tt and 175 to 204 ps
at ss_hot. The final mux needs up to 219.5 ps of setup at its pins (ss_hot, d0 falling)
and 152.6 ps at tt, more than the 150 ps that the lane's final setup row asks for; its
hold is negative at every corner. The extraction's internal wiring, 2.3 to 4.4 fF on each
latch node against 0.8/0.4 um inverters, adds 14 to 60 ps of setup over the schematic.

5. Failures met
---------------

First bench cost. With the row's muxes and the driver as instances, a 5 ps step ceiling
and one test a transient, the bench took 50 CPU seconds at tt. Gate loads of the same
widths, a 20 ps ceiling (y's delay moved by 0.5 ps) and two tests a transient brought
it to about 10.

Edge placement. With six steps the last bracket of pin offsets came out at 3.1 ps,
wider than the 3 ps that places an edge: near the clock edge the data pin's crossing
moved by about 1.2 ps per ps of source offset. Seven steps fixed it.

Bracket on the extraction. At ss_cold the extraction moved the aperture about 50 ps
toward setup, and d1's rising hold search never left its passing side. The brackets now
reach 150 ps of setup and 110 ps of negative hold at the source.

Listed buffer. With tx_clkbuf listed as a cell without a layout, sign-off left the row
unmeasured. The bench now adds the buffer's schematic itself until it is drawn.

Metal1 notch. A Metal2 drop on a strip beside a diffusion break landed 0.025 um from
the jumper across the break and failed M1.b. Drops on such strips land on the jumper.

Clock imbalance. The first drawing put 1.3 fF more on clk than on clkb, with data rows
on both sides of clk. Moving the clock rows to the channel's edges balanced them, and
the extra space beside them took 0.7 fF off each.
