towstack datasheet
==================

1 Description
-------------

towstack carries a 128-bit word at 125 MHz from a logic die to a stacked memory die over
eight 2 Gb/s lanes, with a spare lane for repair and a lane that forwards a 1 GHz
half-rate clock. It is built in IHP SG13G2 on the 1.2 V core supply and a 0.4 V driver
rail, each within 5 %, from -40 to 125 C. This edition of the datasheet covers one data
lane and the clock lane on transistors. The logic, the link model and the layout are
not built yet (section 8).

2 Design choices
----------------

The main choices and their reasons are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Choice
     - Reason
   * - Forwarded half-rate clock through the same path as the data
     - Driver, channel, amplifier, converter and buffer depth are identical, so the
       sampling point follows process, supply and temperature with no retraining.
   * - Replica of the clock tree in each data lane
     - The data reach the samplers with the tree's delay. The replica's first stage
       loads its converter like the tree root, and the falling sampler's clock
       inverter is mirrored in it.
   * - Clock lane launched on Q
     - Its edges leave a quarter period (250 ps) after the data edges, so the
       samplers take the data in the middle of the eye.
   * - Low-swing NMOS push-pull driver on 0.4 V
     - The channel is short and unterminated, so a 0.4 V swing is enough and costs
       about 0.03 pJ/bit on the driver rail.
   * - PMOS-input amplifier with rppd loads
     - The pad sits between 0 and 0.4 V, where a PMOS pair has headroom; rppd loads
       keep the output common mode and gain over corners.
   * - 5-bit trim by binary-weighted current steering
     - Spans -40 to +40 mV in 2.6 mV steps at tt; the code is found once, at bring-up,
       through the cal switch at the converter output.
   * - Retiming latch on the rising sampler
     - Both sampler streams change on the falling edge, so the 500 MHz demux captures
       half a 1 GHz period away from every data change.
   * - Balanced 1 -> 3 -> 9 clock tree
     - Every leaf carries the farthest lane's 200 um of wire, so no lane is favoured.
   * - Shared TX divider chain without reset
     - One chain serves ten trees. The tree's first stage takes the RTL's word on the
       falling edge of the returned 250 MHz clock, 2 ns after it changes.

3 Blocks and ports
------------------

Each leaf block is one SPICE subcircuit in one file. The ports and the device count of
each are listed below (MOS devices as written; m multiplies a device).

.. list-table::
   :header-rows: 1
   :widths: 15 45 10 30

   * - Block
     - Ports
     - MOS
     - Function
   * - tx_clkbuf
     - in inb out outb vdd vss
     - 12
     - buffers I or Q to ten final muxes
   * - tx_div2
     - clk clkb q qb vdd vss
     - 32
     - master-slave divide by two, no reset
   * - tx_mux2
     - d0 d1 clk clkb y vdd vss
     - 40
     - takes both inputs on the rising edge, sends d0 while clk is high and d1 while
       it is low
   * - tx_driver
     - din pad vdd vdrv vss
     - 12
     - predriver on vdd, NMOS pull-up and pull-down on vdrv
   * - rx_frontend
     - pad vdd vdrv vss cal trim4 trim3 trim2 trim1 trim0 outp outn dout
     - 44
     - amplifier, rppd loads, rppd reference from vdrv, trim, cal switch, converter
   * - rx_clkbuf
     - in out vdd vss (scale)
     - 2
     - one inverting stage of tree and replica
   * - rx_flop
     - d clk q vdd vss
     - 24
     - master-slave flop, rising edge
   * - rx_latch
     - d clk q vdd vss
     - 14
     - latch, transparent while clk is low
   * - rx_demux2
     - d clk clkb q0 q1 vdd vss
     - 58
     - 1:2 demux; both outputs change as clk falls
   * - rx_div2
     - clk rstb q qb vdd vss
     - 36
     - divide by two, held at 0 while rstb is low

The trim code acts as follows: a higher code raises the pad threshold, so while dout
is high in cal mode the code must go up. The tree's leaf k serves lane k in the row
order s, d0 to d7. Serial bit k of each 8-bit group enters the tree on dk and leaves
the demux on qk, up to one rotation of the group that the word alignment removes.

4 Channel
---------

The channel is the project's own model of one unterminated path: minimum-width Metal2
to Metal5 routing as a ladder of the kit's Rparasitic and cparasitic (0.515 Ohm/um,
0.20 fF/um), a landing pad of 150 fF with the kit's ESD diodes, the TSV (2.7 mOhm with a
skin branch, 17.1 pH, 23.8 fF through its liner with a substrate-loss branch, 4.0 fF
and 4.5 pH to each neighbour), the upper pad and the upper routing. The route is
524.4 um a tier for 3 dB at 1 GHz and 702.3 um for 5 dB, both sized against the front
end's 62.7 fF input. Its loss by corner is given below (channel bench, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Loss, 524.4 um (dB)
     - Loss, 702.3 um (dB)
     - One-bit pulse peak (V)
   * - tt
     - 3.05
     - 5.05
     - 0.380
   * - ss_hot
     - 4.90
     - 7.51
     - 0.351
   * - ss_cold
     - 2.21
     - 3.84
     - 0.391
   * - ff_hot
     - 4.28
     - 6.67
     - 0.362
   * - ff_cold
     - 1.85
     - 3.27
     - 0.394

The pulse peak is the far pad's response to one 500 ps bit of 0.4 V from an ideal
source. The channel's pulse response agrees with the inverse FFT of its ac response
within 0.02 % of the peak at tt (``tests/test_channel.py``, 15 fF far-end loads).

5 Lane results
--------------

The lane bench simulates d3 and the clock lane through four channel paths with both
neighbours toggling on PRBS7 of other seeds, all on transistors, and compares 128 bits
after a warm-up of 40. Every figure below comes from ``python3 -m sim.lane --corner
CORNER`` on the schematic with estimated wire loads, trim code 15 from the search at
typical on both front ends.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - bit errors / bits compared
     - 0 / 127
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0 / 128
   * - eye height (mV)
     - 120
     - 769
     - 502
     - 839
     - 581
     - 917
   * - eye width (ps)
     - 250
     - 470
     - 426
     - 464
     - 454
     - 480
   * - sampling margin, rising (ps)
     - 0
     - 207
     - 152
     - 186
     - 204
     - 225
   * - sampling margin, falling (ps)
     - 0
     - 199
     - 175
     - 200
     - 193
     - 213
   * - sampling place, rising (ps)
     - drift 60
     - -9.0
     - -34.4
     - -16.4
     - -11.6
     - -1.3
   * - sampling place, falling (ps)
     - drift 60
     - -14.2
     - -16.0
     - -6.6
     - -20.9
     - -10.3
   * - sampler setup / hold (ps)
     -
     - 23.8 / -20.2
     - 29.9 / -28.1
     - 30.7 / -26.7
     - 17.7 / -14.3
     - 16.4 / -15.3

Eye height and width are taken at the amplifier output (outp - outn). The sampling
margin is the smaller of setup and hold margin over every sampled bit, against the
sampler's own setup and hold found at the same corner by ``benches/blocks/
rx_flop_setup.sp``. The sampling place is the clock edge against the centre of the data
eye at the sampler's input. The samplers sit early by 1 to 34 ps, mostly because
rx_flop takes its data about 22 ps ahead of its clock pin at tt (see the design notes).
The bench assumes no quadrature error between I and Q; an error would move the
sampling place one for one.

6 Energy
--------

The energy per bit of d3 at tt is 0.93 pJ/bit against a limit of 6 and a budget of
about 2.0. It is split by supply group below (lane bench at tt, schematic). Shared groups count
one eighth.

.. list-table::
   :header-rows: 1

   * - Group
     - Energy (pJ/bit)
     - Counted share
     - Budget (pJ/bit)
   * - driver rail
     - 0.030
     - 1
     - 0.15 with the predriver
   * - predriver
     - 0.090
     - 1
     -
   * - 8:1 serializer
     - 0.044
     - 1
     - 0.5
   * - shared TX clock buffers and dividers
     - 0.983
     - 1/8
     - 0.2 (share)
   * - front end and its reference
     - 0.330
     - 1
     - 0.4
   * - replica, samplers, demux and RX dividers
     - 0.201
     - 1
     - 0.5
   * - clock lane TX, driver rail, front end and reference
     - 0.608
     - 1/8
     - 0.25 (share, with the tree)
   * - clock tree with the other lanes' leaf loads
     - 0.326
     - 1/8
     -

The 16:8 RTL serialiser's share will come from the flow's power report and is not
counted yet.

7 Timing
--------

Every figure in this section comes from the schematic with estimated wire loads.
The TX tree's first stage takes the stand-in RTL word on the falling edge of the
returned 250 MHz clock, 2 ns after it changes. The final mux's inputs settle 515 to
752 ps before the I edge that takes them and change 238 to 461 ps after it over the
five corners, with I, Q, 500 MHz and 250 MHz loaded by every lane's clock pins and
400 um of row wire (lane bench). The mux samples 74 to 140 ps ahead of its clock
edge at ff_cold and ss_hot (a sweep of tx_mux2 alone, not kept as a bench). Q lags I by
250.3 to 250.7 ps at tt, ss_hot and ff_cold with the dummy loads on Q
(``benches/blocks/tx_lane.sp``). At the receiver the clock tree and the replica differ
by 0.07 ps on the rising path and 0.8 ps on the falling path at tt
(``benches/blocks/rx_lane.sp``). The retiming latch and the demux inputs keep at least 466 ps of setup
slack and 156 ps of hold slack at every corner (lane bench).

8 Not built yet
---------------

The SystemVerilog logic (sequencer, PRBS7 generators and checkers, calibration,
repair, serialisers and sideband), the link model and budget script, the front-end
mismatch bench, the 2.5 Gb/s lane, the front-end layout and the four planted faults
are not built. Until the calibration exists, the lane's trim codes come from its own
5-step search on the front end at typical. Each of these is listed in
``signoff/pending``.
