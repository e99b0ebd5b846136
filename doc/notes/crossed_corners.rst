Crossed corners
===============

The locked corners pair the slow process with wcs passives and the low supplies, and
the fast process with bcs passives and the high supplies. The supplies' ranges are
independent and the passives need not follow the transistors, so ten crossings of these
settings were run once with the shortest bench of each block: the channel deck,
``benches/blocks/tx_lane.sp``, ``benches/blocks/rx_flop_setup.sp`` and
``benches/blocks/rx_lane.sp``. The five locked corners were run the same way to give
the spread that the crossings are held against. Every figure below is from the
schematic with estimated wire loads, made by ``python3 -m sim.crossed`` (``make
crossed``, outside CI) in ``build/crossed/``. The front end's own bench was not run.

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
swing and reach budget is stated at ss_hot, so a lane run at ff_wcs_hot is listed as a
pending case. The lane bench takes only the named corners, so it was not run here.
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

