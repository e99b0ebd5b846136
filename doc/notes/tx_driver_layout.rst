Pad driver: swing bench and layout
==================================

1. Design
---------

tx_driver is the low-swing pad driver at the end of each transmit lane. Two NMOS pull
the pad between vdrv and vss: the pull-up XNU (60 um in 30 fingers) works as a source
follower from vdrv, and the pull-down XND (36 um in 18 fingers) sinks to vss. A CMOS
predriver on vdd turns their gates: two stages to the pull-up gate up and three to the
pull-down gate down, so that both gates cross together. The ports are unchanged.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
     - Pin in the drawing
   * - din
     - serial data from the final mux of the 8:1 tree
     - Metal1, between the two first stages
   * - pad
     - channel, through the route to the landing pad
     - Metal5 over the output row
   * - vdrv
     - driver rail, 0.38 to 0.42 V
     - Metal3 bar over the pull-up's drains
   * - vdd
     - predriver rail
     - Metal1 rail along the top
   * - vss
     - ground
     - Metal3 bar over the pull-down's sources

The predriver sizes are those of the schematic except XN1, the pull-up chain's first
NMOS, which grew from 1.2 to 1.3 um to match the pad edges of the extraction
(section 4).

2. Swing bench
--------------

``python3 -m sim.tx_driver_swing`` runs one transient a corner. The final mux of the
tree, tx_mux2, takes 1 GHz clocks through 100 Ohm and both data inputs through 200 Ohm,
all with 40 ps edges, and its output drives din. The pad drives one path of
circuits/channel/tsv_path.sp at the row's 531 um routes, with the quiet neighbours'
4.0 fF at each end of the TSV to vss as the row gives its outer lanes. The far end
carries a front end at trim code 16 with cal low on the upper tier's rails (vdrv 5 mV
lower), and its dout drives the replica's root load. The serial pattern is 0000 1111
0000 11 at 2 Gb/s.

The figure pad_swing_mv is the pad's level at the instant din crosses its midpoint
after the four ones, less its level at that instant after the four zeros: the end of
the fourth bit at the driver's input, before the next edge reaches the pad. The bench
also prints the pad's 20-80 % rise and fall times between these levels and the
difference of the din-to-pad delays of the two edges (delay_mismatch_ps, rising less
falling). A pad that does not cross its midpoint rising, falling, rising after din, a
run that is not 4 UI long, or a pad edge more than a UI after its din edge fails the
bench.

The final mux is not drawn yet. The bench adds its schematic while the sign-off
netlist lacks it, as the window bench does for the demultiplexer, so that the row is
judged on the drawn driver, front end and clock stage. Once tx_mux2 is drawn it
belongs in the configuration's cells with its layout and extraction.

3. Drawing
----------

``layout/tx_driver.py`` draws the cell in three bands. The output row at the bottom
holds XND on the left and XNU on the right, each one kit PCell with 2 um fingers, the
pad on the odd strips of both. Every strip is widened to 0.21 um and carries two Via1
and two Via2 cuts to Metal3 through a Metal2 stub. The pad's stubs sit in the upper
half of the row and the rails' in the lower half, under two Metal3 bars along the
row: the pad's above, and vss under XND and vdrv under XNU below. The pad bar is
doubled on Metal4 and Metal5 with a via array at each level. The output gates are
joined by a poly bar above the row with a contact over every gate and a Metal1 strap.

Above lies the vss rail on five ptaps, then the five predriver inverters in one row,
NMOS hanging from a common top edge and PMOS standing on a common bottom edge under the
vdd rail and its ntaps. Each inverter's gates share one poly plate between the rows,
and its drains meet on Metal2 beside it. The pull-down chain runs leftward from din
and the pull-up chain rightward, so the last stages drop on Metal2 straight onto the
two gate straps. The ptap columns at both ends of the output row tie its substrate,
and the left one joins the vss bar to the rail.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 28.94 x 13.42 um
   * - area
     - 388.4 um2
   * - extracted wiring, all nets
     - 49.9 fF
   * - pad
     - 24.3 fF, of which 11.3 to vdrv and 10.6 to vss
   * - up
     - 10.8 fF
   * - down
     - 8.4 fF

The upper right corner above the pull-up's right half is empty: the predriver is
narrower than the output row.

Sign-off extracts capacitance only. An extraction with wire resistance (parasitics
"rc" in a copy of the configuration, outside sign-off) gave the output resistance at
half of vdrv in the table below, against the same devices with capacitance only. The
swing bench on that netlist gave the same swing within 0.1 mV at every corner, as the
pad carries no DC load, and edges 1 to 3 ps slower. Its operating point at tt stopped
on a singular-matrix warning at a fragment of the down net, so that run added
rshunt=1e12 as the lane does, which in turn stopped ff_hot, run without it.

.. list-table::
   :header-rows: 1

   * - Output resistance (Ohm)
     - tt, pull-up
     - tt, pull-down
     - ss_hot, pull-up
     - ss_hot, pull-down
   * - capacitance only
     - 23.7
     - 23.7
     - 34.5
     - 33.8
   * - with wire resistance
     - 25.8
     - 26.7
     - 36.6
     - 36.7

4. Failures met
---------------

Contacts outside the gate bars. The first drawing's gate bars ended at the outer gates'
edges, and the 0.16 um contacts over those 0.13 um gates stuck out of the poly (Cnt.g).
The bars now reach 0.1 um past the outer gates.

Pad wiring. In the first drawing each strip's Metal2 ran the whole finger, so the pad's
and the rails' Metal2 ran side by side 0.30 um apart over every finger, and vdrv had a
Metal4 stripe beside the pad's. The pad carried 40.5 fF of wiring. With the stubs in
separate halves and vdrv's pin on its Metal3 bar it carries 24.3 fF.

Edge match. The schematic's pad edges matched within 0.4 ps at tt and ss_hot. On the
extraction the rising edge's delay exceeded the falling edge's by 2.1 to 5.0 ps at the
five corners. At ss_hot the extracted devices without any wiring capacitor already gave
4.5 ps, from their drawn junctions, and the extraction without the up net's 10.8 fF
gave -1.5 ps against 3.7 ps with it. XN1 at 1.3 um turns upb down sooner and brings the
extracted difference to -1.6 to 3.1 ps. At 1.5 um it went to -6.5 ps at ss_hot, so the
step was kept small. On the schematic alone the difference is now -5.6 ps at ss_cold
and -3.1 ps at ss_hot, 2.8 ps at ff_hot.

Pull-down return. With the vss pin on the Metal1 rail, the extraction with wire
resistance gave the pull-down 10.0 Ohm more than its devices at tt, against 2.1 Ohm for
the pull-up: the current crossed the vss bar, the left column's vias and the rail to
the pin. The vss pin is now the Metal3 bar over XND's sources, and the pull-down gains
3.0 Ohm.

Final mux in the configuration. Listed as a cell without a layout, tx_mux2 made
sign-off take the row as met on the schematic only. The bench now adds its schematic
itself (section 2).

5. Results
----------

``signoff run signoff/tx_driver.toml`` on commit ce17d68 ended SIGNOFF PASS: DRC, LVS,
extraction, abstract and the pad swing row at five corners on the drawn driver's, the
front end's and the clock stage's extractions, with the schematic final mux. The
limit is 360 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdrv (mV)
     - pad_swing_mv
     - rise_ps, fall_ps
     - delay_mismatch_ps
     - CPU s
   * - tt
     - 400
     - 400.08
     - 21.9, 14.2
     - -0.69
     - 5.5
   * - ss_hot
     - 380
     - 380.03
     - 31.5, 20.2
     - -0.76
     - 5.7
   * - ss_cold
     - 380
     - 379.96
     - 38.4, 18.2
     - -1.58
     - 4.9
   * - ff_hot
     - 420
     - 420.26
     - 18.3, 13.1
     - 3.06
     - 4.9
   * - ff_cold
     - 420
     - 420.13
     - 16.1, 11.2
     - 0.72
     - 4.5

The pad settles to vdrv and vss within 0.1 mV by the end of each run, so the swing
follows vdrv and the row keeps 20 mV at the slow corners. The din-to-pad delay is 89
ps at ff_cold and 175 ps at ss_hot. The CPU times were taken inside that run, with the
five corners at once and other work on the machine.

The lane was not run with the drawn driver: its configuration and sim/spice.py still
name the driver's schematic.
