Front-end layout
================

1. Floorplan
------------

``layout/rx_frontend.py`` draws rx_frontend from the kit's PCells (library SG13_dev) and
writes ``build/gds/rx_frontend.gds`` and its abstract ``build/lef/rx_frontend.lef``
(``make layout``). The block is 117.5 um wide and 136.0 um tall, with its lower left
corner at the origin. The bottom band holds the 30 x 30 um reference capacitor at the
left, the cal divider beside it, the trim unit array, the two columns of ladder ends and
the bias resistor at the right edge. The four 80 um shorting switches sit above the
capacitor and the fine tap tree above them.

The amplifier row follows, with the control inverters' NMOS at the left end, then the
cal switch, the input pair's well and the loads. The converters and output stage form
one group to the right of the loads, above the trim array, in three short rows. The
loads of the converter pair and the NMOS of all mirrors and inverters stand in the
amplifier row: converter B's mirrors, its first inverter and the merging inverter on
the left, then converter A's mirrors, stage1 and the output inverter. The converter
pair stands flipped above its loads in its own well, and the mirrors' and inverters'
PMOS stand flipped just above their NMOS. The converter
source sits flipped above the pair. The source row on top is one n-well on vdd with the
control inverters' PMOS, the bias diode and the tail's two halves.

Each device terminal of the amplifier, trim and control circuits drops on Metal3 to a
Metal4 trunk in the channel above or below its row, and Metal5 risers join a net's
trunks in different channels. A net has one track on each side of a channel, so a wire
going up never crosses one coming down. Inside the converter group, the loads and the
converter pair share a channel of two tracks (conv_p and conv_n), and the pair's sources
and the converter source share one of three (vdd, conv_tail and bias). The mirrors and
inverters are wired on Metal1 and Metal2, with one exception. Each NMOS and its PMOS
meet on a Metal2 drain strap, each inverter's gates on a Metal1 strap, and a Metal2
link between the rows carries conv_outb, stage1b, conv_out and stage1 to the next
stage's gates. The merging inverter's output reaches stage1's strap on a Metal4 jumper
over converter A's mirrors, so that conv_out and conv_outb stay on their short links. The script stops before
writing if two nets come closer than a layer's spacing, naming both.

2. Matched devices
------------------

The matched groups and their arrangement are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
     - Reason
   * - Input pair
     - each side two halves of two 6 um fingers, ref pad pad ref, a dummy at either end,
       in its own n-well on tail
     - a linear gradient adds equally to both sides
   * - Converter pair
     - each side two 4 um halves, n p p n, a dummy at either end, own n-well on conv_tail,
       flipped above the converter's loads
     - as for the input pair; outn's halves take the ends here as outp's do in the
       input pair, so both outputs see the dummies alike
   * - Output tracks
     - above the input pair, from the bottom, pad_gate, tail, outp, ref, outn and a
       second tail track; each tail dummy drops to both tail tracks
     - each output lies between ref and the tail, which moves with the pad
   * - Converters A and B
     - mirrors and inverters in two groups of the same order, B left of A
     - both converter outputs have links of the same length
   * - Loads
     - outn and outp side by side between two dummies tied to vss, between the input
       pair and the converter
     - both see the same neighbours
   * - Cal divider
     - four series segments a half, T B B T T B B T, a dummy at either end
     - calref follows the ratio alone
   * - Trim units
     - one row of eight parallel units per fine step, trim3's single units in the middle
       of the rows above and below, whose other places are dummies shorted onto tap0 and
       tap7, a dummy column at either side
     - every step is made of the same units with the same surroundings
   * - Bias, tail and converter source
     - one 4/0.3 um finger in one row
     - the mirror ratios follow the finger, not the corner

The cal divider's halves were single bars of 140.2 and 142.8 um. Each is now four
segments of 34.85 and 35.5 um in the schematic as in the layout, shorter than a quarter
of the bar by the length of the extra heads. An operating point of both versions side by
side gives calref within 2 uV of the bar version's 201.834 mV at typ, wcs and bcs and at
-40, 27 and 125 C (scratch decks in ``build/layout/divider/``).

3. Failures met
---------------

The DRC failures of the first layout are listed in the next table with their causes and
fixes. LVS passed from the first run.

.. list-table::
   :header-rows: 1

   * - Rule
     - Count
     - Cause
     - Fix
   * - pSD.b, EXTB.b
     - 82 each
     - resistors stacked head to head leave 0.14 um between their implant and
       EXTBlock ends, under the 0.31 um minimum
     - pSD and EXTBlock drawn in one piece along each stack
   * - LU.a
     - 3
     - the source row had well ties only at its ends, more than 20 um from the tail and
       converter source
     - three more ties along the row
   * - LU.b
     - 6
     - the switches and tap tree had one substrate tie at their left end
     - a tie at the right end of both rows
   * - Pin.f_M4
     - 1
     - the pad's pin box stuck out of its trunk, which has one drop
     - the pin box kept within the trunk
   * - M3.b, V3.a, V3.b
     - 2, 3, 2
     - in the converter group, two drops of one net came within a via of each other
       and each placed its own via on the trunk
     - one via for drops that close, and Metal3 filled between them

Floating dummies (S1). The first extraction left the dummy resistors at the array's and
the divider's sides and beside the loads on nets of their own. The schematic passed LVS,
since shorted dummies are dropped, but ngspice found those nets singular and the frontend
bench stopped on every sample. Fix: every dummy is tied to vss.

Channel crossings (S2). Before the tracks were split by side, a net used by the rows
both below and above a channel had one track, and its drops crossed the other nets' drops.
The script's spacing check named the pairs before any deck ran. Fix: one track for each
side of a channel, joined by a riser where the net needs both.

Slow converter (S3). A transient of one front end at tt, with the pad driven through
400 Ohm and dout into 20 fF, gave dout 266 ps after the amplifier's crossing on the
schematic but 638 ps on the extraction, while the amplifier itself was within 17 ps.
The converter's NMOS stood in the amplifier row and its PMOS in the source row, so
conv_out, stage1, turn and dout ran through the 20 um channel between the rows, along
the block's trunks and up Metal5 risers to the top channel. Each carried 17 to 25 fF of
wire, mostly to its neighbours in the channel, on nodes that the converter drives with
50 to 100 uA. On the 2 Gb/s pattern of ``benches/frontend_delay.sp`` that layout lost
lone bits at ss_hot and ss_cold, where the pattern's edges no longer paired with dout's.
Fix: the converter and output stage redrawn as the local group of section 1, and the
loads moved between the input pair and the group, which also shortens outp and outn.

The next table gives each converter node's capacitance before and after, the sum of the
capacitors on the node in the merged netlist of ``make extract`` (Magic's wiring
capacitance, device junctions not included). Before is the layout of
``build/layout/signoff-full``, after the one of ``build/layout2/signoff-full``.

.. list-table::
   :header-rows: 1

   * - Node
     - Before (fF)
     - After (fF)
   * - conv_p
     - 11.0
     - 5.5
   * - conv_n
     - 11.4
     - 4.8
   * - turn
     - 17.0
     - 2.6
   * - conv_out
     - 22.9
     - 2.3
   * - stage1
     - 24.8
     - 1.8
   * - dout
     - 17.0
     - 1.2
   * - outp
     - 15.4
     - 9.6
   * - outn
     - 12.6
     - 7.7
   * - conv_tail
     - 24.3
     - 12.7
   * - all nets
     - 933
     - 867

conv_out and stage1 weigh most. With the group drawn but their links still on Metal3
and Metal4 tracks (3.2 and 2.8 fF), removing the wiring capacitors of conv_out alone
shortened the ss_hot delay by about 40 ps and those of stage1 by about 35 ps, so both
now stay on Metal1 and Metal2 (scratch runs in ``build/layout2/exp/``).

Repairs. The second converter, the merging inverter and the symmetric output tracks
of the front-end repairs were drawn in the same places, and their DRC failures were
latch-up ties (LU.a, LU.b) in the mirror row, which grew from four to eight columns;
one tie of each kind now stands in its middle. The next table gives the nodes'
capacitances after the repairs, as above, from ``make extract`` on afbec8d.

.. list-table::
   :header-rows: 1

   * - Node
     - fF
   * - conv_p, conv_n
     - 7.3, 7.2
   * - turn, turnb
     - 2.6, 2.6
   * - conv_out, conv_outb
     - 2.3, 2.3
   * - stage1, stage1b
     - 3.5, 1.8
   * - dout
     - 1.1
   * - outp, outn
     - 9.2, 9.3
   * - conv_tail
     - 12.9
   * - all nets
     - 881

4. Delay
--------

``benches/frontend_delay.sp`` drives the pad through 400 Ohm with a 2 Gb/s pattern of
runs and lone bits (0011 0101 1100 1010 0111 1000 0100 1011) with 30 ps edges, from
0.1 to 0.9 vdrv, at trim code 15 with cal low and dout loaded like the clock tree's
root. Each edge's delay runs from the pad's crossing of vdrv/2 to dout's crossing of
vdd/2. The rows delay_rise and delay_fall are the means over the nine edges of each
direction, delay_spread the wider of the two directions' ranges and duty_distortion the
difference of the two means. duty_distortion is bound to 15 ps at every corner since
the repairs; the others are printed.

The figures after the front-end repairs are in the note on those repairs. The next
table, for the single converter before them, gives the figures in ps on the extraction
after the fix
(``build/layout2/signoff-full``), on the schematic (``build/layout2/signoff-delay-sch``)
and on the extraction before the fix (``build/layout2/signoff-delay-before``), each as
rise / fall / spread / duty distortion.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, after
     - Schematic
     - Extracted, before
   * - tt
     - 330.8 / 323.9 / 22.2 / 6.9
     - 316.5 / 309.6 / 18.3 / 6.9
     - 685.5 / 688.6 / 50.0 / 3.1
   * - ss_hot
     - 428.7 / 420.8 / 17.9 / 7.9
     - 402.4 / 400.6 / 14.0 / 1.8
     - lone bits lost
   * - ss_cold
     - 413.1 / 386.0 / 50.7 / 27.0
     - 390.2 / 367.1 / 43.0 / 23.1
     - lone bits lost
   * - ff_hot
     - 265.2 / 308.5 / 7.1 / 43.4
     - 258.8 / 296.2 / 5.8 / 37.4
     - 533.7 / 640.0 / 20.9 / 106.2
   * - ff_cold
     - 254.6 / 258.0 / 18.5 / 3.4
     - 249.2 / 247.5 / 15.7 / 1.7
     - 517.0 / 531.1 / 41.2 / 14.0

The extraction is now 5 to 26 ps slower than the schematic, most at ss_hot, its spread
is 1.2 to 7.7 ps wider, most at ss_cold, and its duty distortion at most 6.2 ps larger.
What remains is chiefly conv_p and conv_n, whose tracks run 11 to 16 um from the
converter pair to the mirrors' gates, and the outp and outn trunks from the input pair
to the converter pair. Without the wiring capacitors of conv_p and conv_n the spread
at ss_cold falls from 50.7 to 40.8 ps and both delays by about 24 ps (scratch run in
``build/layout2/exp/``). The schematic's own spread at ss_cold (43 ps) and duty
distortion at ff_hot (37 ps) come from the circuit, not the layout.

5. Abstract
-----------

The layout script writes the LEF abstract from the shapes it drew. The macro is CLASS
BLOCK, with its origin at the block's lower left corner. Each port
is a PIN with the shape of its label: dout on its Metal2 drain strap, the other twelve
on their Metal4 trunks. All other metal of Metal1 to TopMetal1 is listed under OBS, cut
around the pin shapes. The lef check passes with 13 pins and no metal outside a PIN or
OBS. Since the repairs the macro is 117.53 by 135.95 um (``signoff run
signoff/frontend.toml -j 3 --out build/signoff-afbec8d``, afbec8d).

6. Figures
----------

The next table gives the figures of ``signoff run signoff/frontend.toml -j 3 --out
build/signoff-afbec8d`` on afbec8d, after the front-end repairs, all on the extracted
layout (capacitance only, Magic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - area_um2
     - 15,978
     - 117.5 x 136.0 um
   * - wiring_fF
     - 881
     - all nets, Magic's capacitance
   * - tail_vsd, least at hot corners
     - 273.3 / 440.0 / 351.4 mV
     - pad high / pad low / cal, ss_hot at vdd 1.14 V and vdrv 0.42 V, limit 215 mV
   * - tail_vsd, least at tt and cold
     - 237.3 / 414.7 / 303.7 mV
     - same order, ss_cold at vdd 1.14 V and vdrv 0.42 V, limit 170 mV
   * - conv_vsd, least at hot corners
     - 264.3 / 251.9 / 234.0 mV
     - pad high / pad low / cal, ss_hot at vdd 1.14 V and vdrv 0.38 V, limit 215 mV
   * - conv_vsd, least at tt and cold
     - 313.4 / 302.9 / 207.7 mV
     - same order, ss_cold at vdd 1.14 V and vdrv 0.38 V, limit 170 mV

DRC, LVS, pex and lef passed in that run, and the planted layout fault
(``tests/faults/frontend_layout_pair_gate.patch``) failed LVS as it should. Its
offset, delay and duty figures are in the note on the front-end repairs.

The first drawn layout (105.0 x 136.0 um, 14,279 um2, 867 fF,
``build/layout2/signoff-full``) had the same headroom figures to 0.1 mV. In that first
run the frontend bench gave no value on 141 of its 150 samples. The
configuration then solved every deck with KLU, which in some samples meets a singular
matrix at an inner node of a resistor or transistor during the trim search, and the
bench's runner fails on that warning. The front end's configuration and its bench
now keep ngspice's default solver; only the lane and model benches, whose transients
gain most, use KLU. offset_after_trim below comes from a run with the default solver
on the same extracted netlist (``signoff run --only spec``, kept as
``build/layout2/signoff-spec-sparse``). Its worst values over 30 samples are 3.70 /
4.36 / 2.37 / 6.13 / 4.87 mV at tt / ss_hot / ss_cold / ff_hot / ff_cold, with sigmas
of 1.01 / 1.41 / 0.57 / 1.25 / 1.32 mV, against the limit of 10 mV. Its headroom and
delay rows equal those of the whole run. A later run at ff_hot with the committed
code (``signoff sim signoff/frontend.toml frontend --corner ff_hot``,
``build/coord/fe-ffhot``) gave the same 6.13 mV.

``doc/plots/rx_frontend_layout.png`` is made from the GDS by ``make layout-plot``.
