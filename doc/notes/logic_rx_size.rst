Upper tier's logic too large to route in the flow's time
========================================================

The upper tier (towstack_rx) synthesised to 9,968 cells, 1,513 of them flip-flops
(161,491 um2), and its detailed routing took most of the flow bench's CPU time (design
note on the logic through the stock flow, section 5). The lower tier had 2,126 cells.
The counts in this note come from Yosys on the RTL of each top: ``read_slang``,
``synth -flatten``, ``dfflibmap`` and ``abc`` to the typical Liberty
(sg13g2_stdcell_typ_1p20V_25C), ``opt_clean`` and ``stat``. They are not the flow's own
synthesis, whose script and timing goals differ.

Cause: four parts of the receive datapath held most of the cells. Each lane matched
the whole training word at each of the 16 rotations behind a priority encoder and a mux
for the lane number, and the majority counted votes at every one of the 16 rotations.
The PRBS7 counts were 16 bits wide with saturating adders, and the sideband domain held
a copy of all nine. The word shifter chose among 16 rotations of a 32-bit history. Each
part was replaced by a constant in turn: error words of zero removed 2,377 cells and
295 flip-flops, a fixed rotation in the shifter 1,301 cells, and a search that never
matches 4,744 cells (the search with its counts, the majority and the shifter behind
them). The register reads also indexed the trim codes and the counts by a product of
the address, which Yosys built as a multiplier ahead of a shifter.

Fix: the logic was shared and simplified, with every check kept.

- The header 0111110 holds the training word's only run of five ones, so the search
  compares the header alone at the 16 rotations, and the match is one-hot. It is
  registered at the word edge before it is encoded, so the one-period path from the
  history is a single 7-bit comparison. A lane's rotation counts once seen in 8 words
  running, as before.
- A rotation held by five of nine lanes is held by one of lanes 0 to 4, so the vote
  tries their five rotations in turn, one a word, against all nine lanes.
- The lane numbers are checked once the common rotation is chosen: the existing word
  shifter turns every lane to it, and after 4 words dropped each unsteered word must
  equal its own lane's training word in each of 8 words. A lane with no steady
  rotation, another rotation or another lane's number fails this check. The check of
  step 7 is the same, at the rotation already found.
- The shifter spans 8 rotations. A rotation of 8 or more is taken one rx_ck250 period
  after the word edge, when the word has moved down by one group, so the history holds
  three groups instead of four. The aligned words therefore leave the SDC's list of
  two-period word registers. The common rotation's paths into them keep two periods
  by their own exception, because the rotation changes only during an alignment,
  whose words are dropped for 4 words before they are judged.
- 256 words of 16 bits give at most 4,096 errors, so the counts are 13 bits with no
  saturation logic and still saturating in meaning. The sideband copy is gone: the read
  mux takes the counts straight from the datapath and reads 0 from a check command
  until its acknowledge has crossed, and the SDC bounds that quasi-static path to one
  sb_clk period.
- The read mux decodes each TRIM_n and ERRCNT_n address on its own.

The counts after each change are given in the next table (upper tier, with the
lower tier's count at the end).

.. list-table::
   :header-rows: 1

   * - RTL
     - Cells
     - Flip-flops
     - Area (um2)
   * - before
     - 9,968
     - 1,513
     - 161,491
   * - header search, vote, check of lane numbers, 13-bit counts, no sideband copy
     - 8,260
     - 1,370
     - 139,992
   * - read mux decoded by address
     - 7,287
     - 1,370
     - 129,363
   * - shifter over 8 rotations, history of three groups
     - 6,466
     - 1,298
     - 119,326
   * - lower tier, before and after
     - 2,126 and 2,117
     - 508 and 508
     - 42,656 and 42,572

The upper tier's cells fell by 35 %, its flip-flops by 14 % and its area by 26 %. The
lower tier changed only in the sequencer's waits.

An alignment now takes 38 words (the search's 20, 5 for the vote and 12 for the check
of lane numbers, and one idle) instead of 22, and a check of lane numbers 13 instead of
22. The sequencer's WAIT_ALIGN and the new WAIT_LANES follow, and each time-out keeps
its quarter. The rotations are counted from the oldest of the three groups, so each
reads 8 more, modulo 16, than before: the release phases give 13 11 9 7 5 3 1 15.

The logic bench (``python3 -m sim.logic``, RTL on the model's nominal parameters) ran
its 46 cases with no failure and no unknown output in 621.2 CPU s
(``build/logic/final``). Step 4 took 170 cycles against a time-out of 211 (152 and 190
before), and step 7 took 201 against 250 (209 and 260). A bring-up with d3 repaired
took 13.752 us from the start write (13.672 before).

The stock flow's own synthesis (its ``synth`` target on ``flow/towstack_rx``, with the
flow's script and timing goals) gave 12,435 cells before and 8,307 after, with the same
flip-flops as above. OpenSTA on those two netlists at the slow Liberty corner
(sg13g2_stdcell_slow_1p08V_125C), with the tier's SDC, ideal clocks and no wire load,
put the slowest one-period path from the history at 2.50 ns before (into seen_id) and
1.28 ns after (into the match and the aligned words), against 3.8 ns. The rest of the
flow (placement, clock tree, routing and its timing) has not been run on this RTL.
