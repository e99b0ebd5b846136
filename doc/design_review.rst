Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were
given only the specification and the plan. Each fault below was shown with a failing
case, and the plan was fixed before circuits were drawn. No limit was eased. A later
review of the plan added cases C1 to C4. The table gives the test or run that covers
each fix; "not covered yet" means no test or run exercises it today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PRBS7 has a prime period, so every 2k-bit rotation of a lane's words passes the
       PRBS check while the word is wrong; a swapped lane passes as well.
     - high
     - A training word with 16 distinct rotations that carries the lane number sets
       each lane's rotation; the common one is the majority of five of nine lanes.
     - Not covered yet (logic not built). The lane bench's own comparison searches the
       rotation, so it is unaffected.
   * - R2
     - The rising sampler's stream changes within tens of ps of the 500 MHz capture
       edge, so even bits are taken late or metastable.
     - high
     - A latch transparent while the clock is low retimes the rising stream; the
       250 MHz stage launches on the 500 MHz edge opposite its divider's.
     - Lane bench at five corners: setup and hold slack at the latch and every demux
       input in its log, judged by the project's rows demux_setup_slack and
       demux_hold_slack, and the PRBS rows.
   * - R3
     - With the clock TSV open, calibration still converges and LANE_ERR keeps a clean
       value, so the link reports ready with no data path.
     - high
     - RX_STATE is read under step 4's time-out; LANE_ERR resets to all ones and
       clears only after a full clean check; a checker locked on zeros fails.
     - Not covered yet (logic not built).
   * - R4
     - Alignment that needs all lanes never locks with one lane open, and a dead
       spare can receive a repaired lane.
     - high
     - Per-lane rotation with a majority; the spare is judged like the others.
     - Not covered yet (logic not built).
   * - R5
     - The upper tier had no reset, so every flop starts unknown in simulation and a
       reset in mid-read leaves the slave mid-frame.
     - medium-high
     - A fourth sideband TSV carries sb_rst_n; RX_ID is read before calibration.
     - Not covered yet (logic not built).
   * - R6
     - Each corner's lane run starts in an empty folder, so extreme corners had no
       typical trim codes.
     - medium
     - Every lane run sweeps the front end under the kit's typical sections,
       temperature and supplies, runs the 5-step search and prints the codes.
     - Lane bench: each corner's run, in its own empty folder, printed code 15 for
       both front ends.
   * - R7
     - The swing budget was stated at the least lossy slow corner; the route sized for
       3.0 dB at tt loses about 4.8 dB at ss_hot.
     - medium
     - Budget stated at ss_hot with the amplifier's pulse response in it.
     - Channel bench at every corner (loss printed for information). Budget script
       not written yet.
   * - R8
     - 15 mV of clock-lane offset at 0.65 mV/ps moves each edge 23 ps, a 46 ps duty
       error against 20 ps allowed.
     - medium
     - Per-edge shift budgeted at 15 ps from the half-eye margin; the clock lane's
       input pair is sized for it.
     - Not covered yet (the 4 LSB lane run at ss_hot is not built).
   * - R9
     - The 1010 clock crosses earlier than the data eye centre, and the clock lane's
       converter drives the full tree root while a data converter drives a replica.
     - medium
     - 15 ps budgeted for the pattern term and 10 ps for tree against replica; the
       replica's first stage loads its converter like the tree root.
     - Lane bench at five corners: sample_place_ps and sample_place_fall_ps with the
       drift goals. A block run of converter delay into both roots is in the RX lane
       block bench's notes only, not a gate.
   * - R10
     - The lane's CPU budget of 1 s per bit was too low by a factor of 2 to 18.
     - high
     - 4 CPU seconds per bit at a 5 ps step until measured; lane benches get 45
       minutes; faults aim at short rows.
     - The lane's measured CPU time per bit at tt (6.3 s) and ss_cold (11.0 s) in the
       CI run, recorded in the README with the whole run's time; the lane's time-out
       is set from it.
   * - R11
     - Step 5 (256 words) takes 2.048 us against 2.0 us budgeted.
     - low to medium
     - Budget restated; each time-out is cycles plus pipeline plus 20 %.
     - Not covered yet (logic not built).
   * - R12
     - A search flagging failure by its final code alone rejects a 38 mV offset.
     - low
     - Failure is decided by the comparator's sign at the end code.
     - Not covered yet (logic not built). The lane bench's own search keeps codes 0
       and 31 as results.
   * - R13
     - Unequal loads outside the matched paths (replica root, I against Q, leaf
       wires) move the sampling point by up to 43 ps.
     - medium
     - Replica root loads its converter like the tree root; Q carries dummies equal to
       I's; every leaf carries the farthest lane's wire, d3's included.
     - Lane bench at five corners (d3 on a leaf with the full wire). The I and Q
       buffer delay with their loads is measured by the TX block bench (Q lags I by
       250.3 to 250.7 ps at tt, ss_hot and ff_cold); it is not a gate.
   * - R14
     - Hand-offs between RTL and transistors, and on the sideband, had no launch or
       capture edge; the TX divider has no reset.
     - medium
     - Launch on one edge and capture on the opposite one; one bit-order table; the
       lane bench sets and prints the TX divider's start state.
     - Lane bench (start state printed, stand-in data launched after the returned
       250 MHz rising edge). Flow port budgets not built yet.
   * - R15
     - An offset read at the amplifier output leaves out the converter's own offset.
     - medium
     - Offset is measured at dout through the cal switch, as the logic reads it.
     - The lane's trim search reads dout. Front-end mismatch bench not built yet.
   * - R16
     - Model figures in a lane run could be judged as transistor figures, and only
       one sampler was judged.
     - low to medium
     - Model figures carry model\_ names; both samplers print sampling_margin_ps; the
       falling sampler's place is sample_place_fall_ps with the project's own rows.
     - Lane bench log at tt.
   * - C1
     - The lane bench drove only d3's tree from the shared 500 MHz and 250 MHz clocks,
       so the dividers passed at about a ninth of their real load.
     - high
     - The lane bench loads I, Q, 500 MHz and 250 MHz with the clock-pin gates of the
       other trees and 400 um of row wire; their buffers' share counts in the energy.
     - Lane bench at five corners: the project's rows tx_final_setup (at least
       150 ps) and tx_final_hold on the final mux's inputs against I.
   * - C2
     - A front-end bench that trims again at each corner measures only quantisation;
       drift of the trim with gm over temperature is never seen.
     - medium
     - For each mismatch sample the code is searched at the opposite temperature and
       supply extreme and kept, with the same draw, for the corner's measurement.
     - Not covered yet (front-end mismatch bench not built; on the pending list).
   * - C3
     - A lane rotated by two bits passes PRBS, and no register carries the alignment
       result, so the link goes ready with 16 wrong bits a word.
     - high
     - LANE_ERR is also set by an alignment or lane-number failure and is not cleared
       by the following PRBS check.
     - Not covered yet (logic not built; on the pending list).
   * - C4
     - A second bring-up without reset reads the first run's status from registers on
       the stopped forwarded clock and reports ready.
     - high
     - Start bring-up asserts sb_rst_n and clears the repair map at both ends before
       step 1.
     - Not covered yet (logic not built; on the pending list).
