Crossed corners
===============

The locked corners pair the slow process with wcs passives and the low supplies, and
the fast process with bcs passives and the high supplies. The supplies' ranges are
independent and the passives need not follow the transistors, so ten crossings of these
settings were run once with the shortest bench of each block: the channel deck,
``benches/blocks/tx_lane.sp``, ``benches/blocks/rx_flop_setup.sp`` and
``benches/blocks/rx_lane.sp``. The five locked corners were run the same way to give
the spread that the crossings are held against. Every figure below but those of the last
section is from the schematic with estimated wire loads, made by ``python3 -m
sim.crossed`` (``make crossed``, outside CI) in ``build/crossed/``. The front end's own
bench was not run.

The crossings and the reason for each are given in the next table. The diodes follow
the MOS process, and the HBT section, which no block uses, follows the passives.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - R and C
     - Temperature (C)
     - vdd / vdrv (V)
     - Reason
   * - ss_cold_hv
     - ss
     - wcs
     - -40
     - 1.26 / 0.42
     - slow transistors with the fastest edges they get, for hold at the samplers and demux
   * - ff_hot_lv
     - ff
     - bcs
     - 125
     - 1.14 / 0.38
     - fast transistors at the supply that slows them most, with the smallest swing
   * - ss_bcs_cold
     - ss
     - bcs
     - -40
     - 1.14 / 0.38
     - slow gates with light wires, so the tree and replica delays are mostly gate delay
   * - ff_wcs_hot
     - ff
     - wcs
     - 125
     - 1.26 / 0.42
     - fast gates with heavy, hot wires, so those delays are mostly wire delay
   * - tt_lo_hi
     - tt
     - typ
     - 27
     - 1.14 / 0.42
     - crossed supplies at typical
   * - tt_hi_lo
     - tt
     - typ
     - 27
     - 1.26 / 0.38
     - crossed supplies at typical
   * - ss_cold_lo_hi
     - ss
     - wcs
     - -40
     - 1.14 / 0.42
     - least gate drive on the driver's NMOS pull-up (vdd - vdrv at the highest threshold)
   * - ss_hot_hi_lo
     - ss
     - wcs
     - 125
     - 1.26 / 0.38
     - smallest swing into the lossiest channel, with a fast predriver
   * - ff_hot_lo_hi
     - ff
     - bcs
     - 125
     - 1.14 / 0.42
     - crossed supplies at the fast process, hot
   * - ff_cold_hi_lo
     - ff
     - bcs
     - -40
     - 1.26 / 0.38
     - crossed supplies at the fast process, cold

The RX benches have no vdrv net, so three crossings share their RX run with another
case at the same settings: ss_cold_lo_hi with ss_cold, ff_hot_lo_hi with ff_hot_lv and
ff_cold_hi_lo with ff_cold.

The transmit and channel figures are given in the next table. The bit errors are the TX
bench's pad check over 136 bits, the clock lag is the clock lane's pad edge after each
data edge, the swing is the data pad's peak to peak and the duty is the clock lane's pad
at vdrv/2. The loss is that of the channel deck at 1 GHz.

.. list-table::
   :header-rows: 1

   * - Case
     - Loss (dB)
     - TX bit errors
     - Pad delay (ps)
     - Clock lag (ps)
     - Pad swing (V)
     - Clock duty (%)
   * - tt
     - 3.05
     - 0
     - 269
     - 234 to 262
     - 0.401
     - 51.0
   * - ss_hot
     - 4.90
     - 0
     - 381
     - 231 to 263
     - 0.381
     - 51.0
   * - ss_cold
     - 2.21
     - 0
     - 371
     - 233 to 263
     - 0.381
     - 51.0
   * - ff_hot
     - 4.28
     - 0
     - 212
     - 242 to 252
     - 0.421
     - 50.1
   * - ff_cold
     - 1.85
     - 0
     - 196
     - 242 to 255
     - 0.421
     - 50.4
   * - ss_cold_hv
     - 2.21
     - 0
     - 286
     - 233 to 263
     - 0.421
     - 51.2
   * - ff_hot_lv
     - 4.27
     - 0
     - 249
     - 240 to 252
     - 0.381
     - 50.0
   * - ss_bcs_cold
     - 1.81
     - 0
     - 364
     - 232 to 264
     - 0.382
     - 51.2
   * - ff_wcs_hot
     - 4.98
     - 0
     - 215
     - 242 to 253
     - 0.421
     - 50.1
   * - tt_lo_hi
     - 3.05
     - 0
     - 302
     - 235 to 261
     - 0.421
     - 50.9
   * - tt_hi_lo
     - 3.06
     - 0
     - 243
     - 234 to 262
     - 0.381
     - 51.0
   * - ss_cold_lo_hi
     - 2.21
     - 0
     - 373
     - 234 to 262
     - 0.422
     - 50.9
   * - ss_hot_hi_lo
     - 4.90
     - 0
     - 310
     - 231 to 264
     - 0.381
     - 51.2
   * - ff_hot_lo_hi
     - 4.26
     - 0
     - 250
     - 239 to 252
     - 0.421
     - 49.9
   * - ff_cold_hi_lo
     - 1.86
     - 0
     - 195
     - 242 to 255
     - 0.381
     - 50.4

The receive figures are given in the next table. The bit errors come from the demux
words read on each rising edge of the word clock and aligned on PRBS7 (144 bits after a
warm-up of 40). The slacks are the worst over the retiming latch and the demux inputs,
and over the two samplers, each against the flop's own setup and hold at the same
settings. The duty is that of the leaf clock at the rising sampler.

.. list-table::
   :header-rows: 1

   * - Case
     - Flop setup / hold (ps)
     - RX bit errors
     - Retiming slack, setup / hold (ps)
     - Sampler slack, setup / hold (ps)
     - Tree delay (ps)
     - Tree - replica, rise / fall (ps)
     - Leaf duty (%)
   * - tt
     - 23.8 / -20.2
     - 0
     - 487 / 219
     - 223 / 270
     - 196
     - 0.07 / 0.82
     - 50.2
   * - ss_hot
     - 29.9 / -28.1
     - 0
     - 489 / 227
     - 213 / 277
     - 291
     - 0.16 / 1.57
     - 50.1
   * - ss_cold (ss_cold_lo_hi run)
     - 30.7 / -26.7
     - 0
     - 489 / 232
     - 212 / 276
     - 276
     - -0.80 / 0.76
     - 50.2
   * - ff_hot
     - 17.7 / -14.3
     - 0
     - 494 / 165
     - 225 / 264
     - 148
     - -0.02 / 0.26
     - 49.9
   * - ff_cold (ff_cold_hi_lo run)
     - 16.4 / -15.3
     - 0
     - 493 / 156
     - 230 / 265
     - 135
     - 0.09 / 0.53
     - 50.0
   * - ss_cold_hv
     - 21.8 / -20.9
     - 0
     - 491 / 236
     - 224 / 271
     - 217
     - -0.48 / 0.50
     - 50.2
   * - ff_hot_lv
     - 20.0 / -18.0
     - 0
     - 495 / 195
     - 222 / 268
     - 172
     - 0.17 / 0.58
     - 49.9
   * - ss_bcs_cold
     - 30.7 / -26.7
     - 0
     - 488 / 233
     - 213 / 277
     - 252
     - -0.70 / 0.55
     - 50.3
   * - ff_wcs_hot
     - 17.7 / -14.3
     - 0
     - 495 / 166
     - 226 / 264
     - 161
     - 0.15 / 0.51
     - 49.9
   * - tt_lo_hi
     - 25.2 / -23.3
     - 0
     - 488 / 246
     - 221 / 273
     - 217
     - 0.08 / 1.00
     - 50.2
   * - tt_hi_lo
     - 22.4 / -17.9
     - 0
     - 487 / 198
     - 224 / 268
     - 179
     - -0.00 / 0.60
     - 50.2
   * - ss_cold_lo_hi
     - 30.7 / -26.7
     - 0
     - 489 / 232
     - 212 / 276
     - 276
     - -0.80 / 0.76
     - 50.2
   * - ss_hot_hi_lo
     - 25.4 / -21.6
     - 0
     - 488 / 252
     - 219 / 271
     - 242
     - 0.36 / 1.23
     - 50.1
   * - ff_hot_lo_hi (ff_hot_lv run)
     - 20.0 / -18.0
     - 0
     - 495 / 195
     - 222 / 268
     - 172
     - 0.17 / 0.58
     - 49.9
   * - ff_cold_hi_lo
     - 16.4 / -15.3
     - 0
     - 493 / 156
     - 230 / 265
     - 135
     - 0.09 / 0.53
     - 50.0

No case failed. Every case that was run gave 0 bit errors at the TX pad and at the
RX demux, positive slack at every retiming, demux and sampler input, a flop setup plus
hold of at most 4.6 ps against the 100 ps budgeted, and a tree to replica difference
within 1.6 ps against 10 ps. The data pad swung at least 0.381 V against the 0.36 V
budgeted, and the clock lane's pad duty stayed within 49.9 to 51.2 %. At ss_cold_lo_hi,
where the NMOS pull-up has the least gate drive, the pad still reached the 0.42 V rail,
and its pad delay and clock lag are those of ss_cold. No circuit was changed.

Two crossings take the channel beyond the locked corners' spread. ff_wcs_hot loses
4.98 dB at 1 GHz against 4.90 dB at ss_hot (7.61 dB against 7.51 dB on the lengthened
route), and its one-bit pulse peaks at 0.349 V against 0.351 V. ss_bcs_cold loses
1.81 dB against 1.85 dB at ff_cold. The fast front end's input is larger (64.4 fF at
ff_wcs_hot, 58.8 fF at ss_hot), and wcs adds 10 % to the pad metal's and routes' capacitance
while 125 C raises the routes' resistance, a pairing that no locked corner makes. The
swing and reach budget is stated at ss_hot, so the lane was run at ff_wcs_hot
afterwards, as the last section gives.
Three crossings keep more retiming hold slack than any locked corner (236 ps at
ss_cold_hv, 246 ps at tt_lo_hi and 252 ps at ss_hot_hi_lo, against 156 to 232 ps), which
is on the safe side.

The channel deck loads each far end with rx_frontend, which changed while these runs
were made. The loss column therefore comes from one batch of channel runs on a copy of
the committed tree (62.7 fF at tt, as in the route sizing), in
``build/crossed/head_frontend/``. An earlier run of the same deck with the changed front
end gave 5.04 dB at ff_wcs_hot (67.4 fF). The TX and RX benches do not include the
front end.

An rx_lane run took 9 to 13 minutes on one thread, tx_lane 5 to 8.5, the flop bench
about 1 and the channel deck under 40 s, so ``make crossed`` takes about three hours.


Lane at ff_wcs_hot
------------------

The channel of ff_wcs_hot loses more than that of ss_hot, where the swing and reach
budget is stated, so the whole lane was run there once. ``make lane-crossed`` runs
``python3 -m sim.lane --corner ff_wcs_hot --extracted --dir
build/lane_crossed/ff_wcs_hot``. The lane bench takes the crossing's settings from
``sim/crossed.py`` and builds its header with ``spice.settings_header``, and
``--extracted`` puts the front end's extraction (``make extract``, Magic's capacitance
with the fingers merged) in every lane of the deck, as the sign-off configuration does.
The other blocks are schematics with estimated wire loads. The run is outside CI, and no
crossing enters the sign-off corners. Its front end at typical, the logic's calibration
(code 15 for all four front ends) and the block runs at ff_wcs_hot are made as in every
lane run.

The figures are given in the next table beside those of ff_hot from the sign-off run of
``.ci/run`` on commit 7e8e976 that the README's results name. The drift of the sampling
place is taken from that run's tt figures (-14.5 and -19.6 ps). The CPU seconds of
ff_hot are those of the CI run on commit c6734c9 in the README's cost table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_wcs_hot
     - ff_hot
   * - PRBS7 bit errors / bits compared
     - 0 / at least 127
     - 0 / 128
     - 0 / 128
   * - eye height at the amplifier output (mV)
     - at least 120
     - 481.4
     - 529
   * - eye width at the amplifier output (ps)
     - at least 250
     - 450.8
     - 460
   * - sampling margin, rising / falling sampler (ps)
     - at least 0
     - 186.2 / 131.6
     - 201 / 159
   * - sampling place, rising / falling sampler (ps)
     - drift at most 60
     - 2.3 / -50.2
     - 1.3 / -38.9
   * - drift of the sampling place from tt, rising / falling (ps)
     - at most 60
     - 16.8 / -30.6
     - 15.8 / -19.2
   * - worst latch and demux slack, setup / hold (ps)
     - at least 0
     - 539.4 / 167.6
     - 527 / 166
   * - final TX mux setup / hold (ps)
     - reported
     - 727.8 / 262.2
     -
   * - energy (pJ/bit)
     - at most 6 at tt
     - 1.24
     - 1.32
   * - model against transistors, eye height / worse sampler's margin (% off)
     - at most 20
     - 2.7 / 5.0
     - 3.8 / 3.6
   * - clock high time at d3's leaf clock pin (ps)
     - reported
     - 450.5
     -
   * - transistor lane, CPU s a bit
     - 3 at tt, 5 at ss_cold
     - 2.79
     - 2.83
   * - whole lane bench (CPU s)
     - reported
     - 740
     - 728

The lane passes at ff_wcs_hot, and the case of its channel's loss is closed. Its eye is
48 mV lower than at ff_hot, where the channel loses 0.68 dB less, and stays four times
the 120 mV required. The falling sampler has the least margin, 131.6 ps against 159 ps
at ff_hot. It samples 50.2 ps early, 30.6 ps further than at tt against the 60 ps
allowed, and the clock at d3's leaf is high for only 450.5 ps of the 1000 ps period. The
link model follows the transistors within 2.7 % on the eye and 5.0 % on the falling
sampler's margin (model 494.5 mV, 190.4 and 138.2 ps). The run's 740 CPU seconds split
into 100 for the front end at typical and the calibration, 131 for the block runs and
509 for the transistor lane (6,919 time points, none rejected). The model's block runs
in this run already hold the two clock rows with the clock lane's code moved either way
(design note on the clock lane's code moved at ss_hot), which the lane's own figures do
not use.
