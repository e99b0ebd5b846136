Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were
given only the specification and the plan. Each fault below was shown with a failing
case, and the plan was fixed before circuits were drawn (R1 to R16). A later review of
the plan added cases C1 to C4. The first transistor lane was reviewed once it carried
PRBS7 at five corners (L1 to L6), the plan for the logic, the model, the layout and the
flow was reviewed before that work began (P1 to P7), and the logic was reviewed against
its bench once it was built (LR1 to LR7). The drawn front end and its extraction were
reviewed against the schematic once they ran in the benches (FL1 to FL4). Once the
specification was signed off on commit e8ed3d3, the drawn front end, the logic and the
documents were reviewed again (F1 to F5 for the front end and the figures' sources, G1
to G4 for the logic, D1 to D6 for the documents). The plan beyond the specification
(every leaf drawn, the front end's repairs, the 2.5 Gb/s mode, the logic's energy and
the cost) was reviewed before that work began (S1 to S5). No limit was eased. The table
gives the fix as built and the test or run that covers it. "Not covered yet" means that
no test or run exercises it today, and "not fixed yet" that the fault still stands,
with the reason.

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
     - Logic bench cases release_phase_0 to release_phase_7 (RX divider release on
       each of the four 1 GHz edges and both 125 MHz phases, a lane repaired, words
       compared end to end) and the planted lane swap in the unsteering map, which
       the fault check of signoff/towstack.toml requires to fail logic_failures.
   * - R2
     - The rising sampler's stream changes within tens of ps of the 500 MHz capture
       edge, so even bits are taken late or metastable.
     - high
     - A latch transparent while the clock is low retimes the rising stream; the
       250 MHz stage launches on the 500 MHz edge opposite its divider's.
     - Lane bench at five corners with the redesigned front end: setup and hold slack
       at the latch and every demux input in its log, judged by the project's rows
       demux_setup_slack and demux_hold_slack, and the PRBS rows.
       The SystemVerilog sampler's window check, armed in every bring-up of the logic
       bench.
   * - R3
     - With the clock TSV open, calibration still converges and LANE_ERR keeps a clean
       value, so the link reports ready with no data path.
     - high
     - RX_STATE is read under step 4's time-out; LANE_ERR resets to all ones and
       clears only after a full clean check; a checker locked on zeros fails.
     - Logic bench cases clock_dead, clock_lost, stuck_0 and stuck_1.
   * - R4
     - Alignment that needs all lanes never locks with one lane open, and a dead
       spare can receive a repaired lane.
     - high
     - Per-lane rotation with a majority; the spare is judged like the others.
     - Logic bench cases dead_lane_0 to dead_lane_7, dead_spare, spare_and_data,
       two_dead, spare_rotated and spare_cal_fail.
   * - R5
     - The upper tier had no reset, so every flop starts unknown in simulation and a
       reset in mid-read leaves the slave mid-frame.
     - medium-high
     - A fourth sideband TSV carries sb_rst_n; RX_ID is read before calibration.
     - The logic bench's reset test (both tiers joined, every register unknown at
       time zero, unknown outputs counted) and the case reset_mid_read.
   * - R6
     - Each corner's lane run starts in an empty folder, so extreme corners had no
       typical trim codes.
     - medium
     - Every lane run characterises the front end under the kit's typical sections,
       temperature and supplies, has the logic calibrate on the model with the offset
       and step found, and prints the codes.
     - Lane bench at five corners, each run in its own empty folder: each
       characterises the front end at typical, has the logic calibrate on the model
       and prints the codes of all four front ends in its log.
   * - R7
     - The swing budget was stated at the least lossy slow corner; the route sized for
       3.0 dB at tt loses about 4.8 dB at ss_hot.
     - medium
     - Budget stated at ss_hot with the amplifier's pulse response in it.
     - Channel bench at every corner (loss printed for information); model/budget.py
       at five corners from the model bench's block figures, with the amplifier's
       gain, bandwidth and pole; the model's row model_eye_height and the lane's row
       eye_height at ss_hot, both on the extracted front end.
   * - R8
     - 15 mV of clock-lane offset at 0.65 mV/ps moves each edge 23 ps, a 46 ps duty
       error against 20 ps allowed.
     - medium
     - Per-edge shift budgeted at 15 ps from the half-eye margin; the clock lane's
       input pair is sized for it.
     - ``make r8``: the lane at ss_hot with the clock lane's code moved by 4 LSB, leaf
       high time and both margins against the model (design note on the clock lane's
       code moved by 4 LSB). The model's duty-cycle term first came out a third
       short, because it took the clock's slope at the pad. It now takes the slope
       where the converter decides, from block runs with the code moved both ways. The
       run is recorded outside the sign-off, and its record is of the front end before
       the repairs of F1 to F4.
   * - R9
     - The 1010 clock crosses earlier than the data eye centre, and the clock lane's
       converter drives the full tree root while a data converter drives a replica.
     - medium
     - 15 ps budgeted for the pattern term and 10 ps for tree against replica; the
       replica's first stage loads its converter like the tree root.
     - Lane bench at five corners on the extracted front end: sample_place_ps and
       sample_place_fall_ps with the drift goals. The model bench prints the pattern
       term and the path delays apart at five corners, and its roots run times one
       converter into a tree root and one into a replica root on the same pad
       waveform (converter_root_difference_ps, printed).
   * - R10
     - The lane's CPU budget of 1 s per bit was too low by a factor of 2 to 18.
     - high
     - 4 CPU seconds per bit at a 5 ps step until measured; lane benches get 45
       minutes; faults aim at short rows.
     - The lane's CPU time per bit, printed in its log at every corner of each
       sign-off run and recorded with the whole run's time (L6, S1); the lane's
       time-out is set from it.
   * - R11
     - Step 5 (256 words) takes 2.048 us against 2.0 us budgeted.
     - low to medium
     - Budget restated; each time-out is cycles plus pipeline plus 20 %.
     - Every bring-up case of the logic bench prints each step's cycles against its
       time-out and fails where a time-out is under 1.2 times the step's cycles; the
       model bench's training_us at five corners.
   * - R12
     - A search flagging failure by its final code alone rejects a 38 mV offset.
     - low
     - Failure is decided by the comparator's sign at the end code.
     - Logic bench cases offset_plus_39 and offset_minus_39 (pass), offset_plus_47
       and offset_minus_47 (codes 0 and 30, pass), offset_plus_50, offset_minus_50 and
       offset_clock_50 (fail).
   * - R13
     - Unequal loads outside the matched paths (replica root, I against Q, leaf
       wires) move the sampling point by up to 43 ps.
     - medium
     - Replica root loads its converter like the tree root; Q carries dummies equal to
       I's; every leaf carries the farthest lane's wire, d3's included.
     - Lane bench at five corners on every leaf's extraction (d3 on a leaf with the
       full wire). The I and Q buffer delay with their loads is judged by the skew
       bench of signoff/tx_clkbuf.toml and by the lane's row iq_lane (S4).
   * - R14
     - Hand-offs between RTL and transistors, and on the sideband, had no launch or
       capture edge; the TX divider has no reset.
     - medium
     - Launch on one edge and capture on the opposite one; one bit-order table; the
       lane bench sets and prints the TX divider's start state.
     - Lane bench (start state printed, stand-in data launched after the returned
       250 MHz rising edge). The flow's SDC holds the hand-offs as port budgets, met at the slow and the fast corner by the flow bench.
   * - R15
     - An offset read at the amplifier output leaves out the converter's own offset.
     - medium
     - Offset is measured at dout through the cal switch, as the logic reads it.
     - The frontend bench of signoff/frontend.toml reads dout through the cal switch
       at every code of the search for each of 30 mismatch samples at five corners,
       and the lane's characterisation at typical does the same for the offset it
       hands to the logic.
   * - R16
     - Model figures in a lane run could be judged as transistor figures, and only
       one sampler was judged.
     - low to medium
     - Model figures carry model\_ names; both samplers print sampling_margin_ps; the
       falling sampler's place is sample_place_fall_ps with the project's own rows.
     - Lane bench logs at five corners: model figures appear only under model\_
       names, both samplers print sampling_margin_ps, and sample_place_fall_ps is
       judged by the project's rows and drift goals.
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
     - The frontend bench: each of 30 fixed-seed samples at each corner has its code
       searched at the opposite temperature and at a supply pair taken from the four
       by its index (F3), and is measured at the corner with the same draw. The row
       offset_after_trim and the 5 mV goal (F2) judge it.
   * - C3
     - A lane rotated by two bits passes PRBS, and no register carries the alignment
       result, so the link goes ready with 16 wrong bits a word.
     - high
     - LANE_ERR is also set by an alignment or lane-number failure and is not cleared
       by the following PRBS check.
     - Logic bench cases rotated_lane and late_rotated.
   * - C4
     - A second bring-up without reset reads the first run's status from registers on
       the stopped forwarded clock and reports ready.
     - high
     - Start bring-up asserts sb_rst_n and clears the repair map at both ends before
       step 1.
     - Logic bench cases restart_clock_lost and restart_mid_frame.
   * - L1
     - The converter's current source had 0.142 V across it against 0.219 V of
       saturation voltage at tt (0.104 against 0.175 V at ss_cold), so its current,
       the converter's delay and its duty error followed the headroom.
     - medium-high
     - Each half of the converter's PMOS pair drives its own NMOS diode, one mirrored
       to the output and one through a PMOS mirror, so the source follows the lower
       input and stays saturated with the pad high or low.
     - The headroom bench's rows conv_vsd_pad_high, conv_vsd_pad_low and conv_vsd_cal
       at five corners and four supply pairs each, both crossed supplies included,
       judged on the extraction. Lane eye and margins at five corners with this
       converter.
   * - L2
     - At ss_hot with the pad high the amplifier's tail had 0.259 V against 0.250 V
       needed, and at vdd 1.14 V with vdrv 0.42 V it was in triode, so the tail
       current followed the data and kicked the reference.
     - medium
     - The input pair's bodies sit on its tail in their own n-well, and the tail runs
       at 2.2 uA/um.
     - The headroom bench's rows tail_vsd_pad_high, tail_vsd_pad_low and tail_vsd_cal
       at five corners and four supply pairs each, both crossed supplies included,
       judged on the extraction.
   * - L3
     - The bias diode had 0.4 um fingers and the tails 5.2 um ones, so a drawn ratio
       of 16 gave 12.3 to 13.7 and the tail ran 15 to 23 % low.
     - low-medium
     - The bias diode, the amplifier's tail and the converter's source use one
       4/0.3 um finger (4, 40 and 12 fingers), which is also the layout's unit cell.
     - Front-end block bench at five corners (gain, bandwidth, delay and headroom), and
       the headroom rows. The trim no longer depends on the tail current (L4).
   * - L4
     - The trim's step was 1.97 mV at ss_cold and 3.44 mV at ff_hot, so at ss_cold it
       spanned only -28 to +33 mV, and the search ended 0 to 1 step below zero.
     - medium
     - The reference input takes a tap of an rppd ladder from the upper tier's vdrv,
       so a step is vdrv/111. In cal mode the pad input sees a divider half a step
       above the ladder's middle, so with cal low the search's code lies within half
       a step of zero.
     - Front-end block bench: the step and the span at codes 0 and 31, printed at five
       corners. The frontend bench's offset_after_trim over 30 samples at each of five
       corners, with the 5 mV goal of F2. Logic bench cases offset_plus_47 and
       offset_minus_47.
   * - L5
     - The lane bench tied both tiers to one driver rail and one ground, so the 5 mV
       static drop between the tiers' vdrv never reached the threshold.
     - medium
     - The lane bench gives each tier its own vdrv and ground source, the upper vdrv
       5 mV below the lower, and the model carries the threshold error in its
       duty-cycle term.
     - Lane bench at five corners (rails of each tier printed in its log). The model
       bench's threshold error at five corners (duty_threshold_error_mv, printed).
   * - L6
     - The lane cost 6.3 CPU s a bit at tt and 11.0 at ss_cold, so the lanes alone
       need about 70 minutes on a 2-core machine and the whole CI run passes its
       120-minute limit.
     - high
     - A 20 ps largest step with reltol 2e-3 and trtol 12, the leaf loads merged, the
       aggressors' replicas as their input load, a 16-bit warm-up and KLU; the
       extracted front end's fingers merged (FL2). Every tt figure stayed within 2 %
       of the run it replaced.
     - The lane's CPU seconds a bit, printed in its log at every corner of each
       sign-off run, and the whole run's CPU time, recorded (S1). Attempts and their
       figures in the design note on the lane's CPU cost.
   * - FL1
     - The first layout routed conv_p, conv_n, turn, conv_out, stage1 and dout through
       the shared channels with 11 to 25 fF each. On the extraction dout came 638 ps
       after the amplifier's crossing against 266 ps on the schematic, and lone bits
       were lost at ss_hot and ss_cold. The offset and headroom rows are dc and could
       not see it.
     - high
     - The converter and output stage redrawn as one local group on Metal1 and Metal2,
       1.2 to 5.5 fF a node. A delay deck with printed rows compares the extraction
       with the schematic at every corner.
     - The delay bench (benches/frontend_delay.sp) in signoff/frontend.toml at five
       corners on the extraction, with its duty row (F1); the lane at five corners on
       the extraction.
   * - FL2
     - Magic's netlist holds every finger and dummy as a device of its own, 288 a front
       end against 76 after merging, and the default solver's factor time grows a
       hundredfold over its 1,178 coupling capacitors. The model bench's link run of
       twelve front ends did not finish in its 15 minutes.
     - high
     - make extract merges each device's fingers into one of m fingers with the mean
       junctions a finger, drops dummies whose terminals are all one net and keeps
       every capacitor (sim/extracted.py); merging with ng instead moved the delay by
       20 ps and was dropped. The lane and model benches solve with KLU.
     - tests/test_extracted.py; a front end's transient on both netlists within 1 ps;
       the model bench at five corners on the extraction.
   * - FL3
     - With KLU the front end's trim search met a singular matrix at an inner node of
       a resistor or transistor in 141 of 150 samples, and the bench failed them.
     - medium
     - The front end's configuration and bench keep ngspice's default solver.
     - The frontend bench's 150 samples in the sign-off run of signoff/frontend.toml.
   * - FL4
     - ngspice's notes on stderr landed inside printed lines when both streams shared
       the log, so the calibration deck at ff_hot printed 31 codes of 32.
     - medium
     - The runner writes stderr to a file of its own beside the log and looks for
       fatal lines in both.
     - The model bench at ff_hot on the extraction; tests/test_crossed.py (expected
       errors read from both files).
   * - P1
     - After the layout key is set, a circuit fault in the front end's SPICE never
       reaches the extracted netlist, and each run of it costs the 150-run offset row.
     - medium-high
     - Both circuit faults are planted in blocks that stay schematic and aimed at
       short rows. The front end's own slips are left to the layout fault and LVS.
     - The fault circuit_channel_pad (pad metal typed 79.0 fF for 97.0 fF, must fail
       channel_loss), judged by the fault check of every sign-off run of
       signoff/towstack.toml. The circuit fault on a model row is not planted today and
       stands on the pending list (datasheet, section 12).
   * - P2
     - The lane met every row with L1 and L2 present, and the crossed supplies ran
       only once, outside CI.
     - medium
     - A headroom bench in signoff/frontend.toml reads the source-drain voltage from
       the nodes vdd, tail and conv_tail, which the layout labels, with the pad high,
       the pad low and in cal mode.
     - The twelve headroom rows of signoff/frontend.toml at every corner, each at
       vdd 1.14 and 1.26 V with vdrv 0.38 and 0.42 V, both crossed supplies included,
       judged on the extraction.
   * - P3
     - The forwarded clock stops during calibration by design, so concurrent
       assertions would fire in every clean bring-up, and Icarus 13 rejects them.
     - medium
     - Procedural checks, each armed only where it applies. The bench prints armed and
       fired counts, and a clean case needs none fired with each kind armed (LR3).
     - Every case of the logic bench prints its armed and fired counts, and a firing
       fails the case (row logic_failures). The SystemVerilog models' own tests make
       each check fire and stay quiet.
   * - P4
     - With the lane at 3 and 5 CPU s a bit, the planned CI run came to about 213 CPU
       minutes, 107 minutes on 2 cores before the R8 run.
     - medium
     - The whole CI run is held to at most 200 CPU minutes and recorded, no fault
       reruns a 150-run row, the flow takes at most 20 CPU minutes, R8 is a make
       target and the logic bench is budgeted at its measured cost.
     - The CI run on commit eff4708 took 189 CPU minutes on six cores, and 191 CPU
       minutes and 1 hour 49 minutes of wall time on two (datasheet, section 14). The flow bench takes 35 CPU minutes,
       over its 20, and stands open on the pending list with its attempts.
   * - P5
     - signoff empties and separates every run, so the logic bench had no source for
       the model's parameters, and a committed copy would go stale.
     - medium-low
     - The SystemVerilog models carry nominal parameters declared in their source. The
       logic bench runs on them and says so, and the model bench and the lane
       override them with their own block runs.
     - The logic bench's log ("runs on the model's nominal parameters"). The model
       bench's training run and the lane's calibration at five corners, on block
       figures of the same run.
   * - P6
     - An MSB-first 5-step search never compares at code 0 and reaches 31 only while
       asking for more, so R12's rule could not be applied at either end, and a half
       step added during the search would fail an offset of +39 mV.
     - low-medium
     - A sixth comparison at code 0. Ending at 31, or at 0 still asking for lower,
       fails. The span reaches a step beyond 40 mV at each end. The half step is added
       only with cal low, and the residual is measured with cal low by a pad sweep.
     - Logic bench cases offset_plus_39, offset_minus_39, offset_plus_47 and
       offset_minus_47 (pass, codes 3, 27, 0 and 30), offset_plus_50, offset_minus_50
       and offset_clock_50 (fail). The frontend bench's pad sweep with cal low, and
       the span that the front-end block bench prints at five corners.
   * - P7
     - R8's covering run had no place in the plan.
     - low
     - The R8 lane run is a make target with recorded results.
     - ``make r8``, run at ss_hot on the schematic with the redesigned front end and
       again on its extraction, recorded in the design note on the clock lane's code
       moved by 4 LSB.
   * - LR1
     - A bring-up started again while the lower tier sent the write that starts the
       calibration. The master finished its frame, the upper tier left its reset in
       the middle of it and answered a read of 0x00, and the new RX_ID read was lost,
       so bring-up ended in step 2 with error code 1.
     - medium
     - A start also ends the sideband frame in flight. The master returns to idle with
       sb_down low, so the upper tier leaves its reset on a quiet line.
     - Logic bench case restart_mid_frame (ready, 127 words compared end to end,
       none wrong).
   * - LR2
     - A forced repair with CTRL bits 7:4 at 9 marked the clock lane dead, so a clean
       link ended in step 6 with error code 4 while CAL_FAIL read 0x000.
     - low
     - The forced lane enters only the nine-lane dead set, so CTRL bits 7:4 take lanes
       0 to 8 and values 9 to 15 force nothing.
     - Logic bench case forced_clock_lane (ready, no repair, 127 words compared, none
       wrong).
   * - LR3
     - The bench asked only that the armed evaluations of all check kinds sum above
       zero, so a sampler model whose window check never arms passed the clean case.
     - medium
     - A bring-up that ran the forwarded clock fails unless the sampler-window and
       clock-stop checks, wherever a lane of them is left armed, counted evaluations
       of their own.
     - Every bring-up case of the logic bench. The same sampler copy fails the clean
       case.
   * - LR4
     - The clock_lost case disarmed the sampler-window and clock-stop checks from time
       zero, so its 2 us of healthy link were never checked.
     - low
     - The case disarms both checks when it opens the clock channel.
     - Logic bench case clock_lost (checks armed until the channel opens, none fired,
       error code 3).
   * - LR5
     - The bench held each step's cycles only against its time-out, so time-outs of
       the step count plus 5 % passed and R11's 20 % margin was never checked.
     - low to medium
     - Every case requires each time-out to be at least 1.2 times the cycles that the
       step took, and a bring-up that ends ready to do so within 20 us of the start.
     - Every bring-up case of the logic bench (closest: step 1, 10 cycles against 12).
       The same 5 % copy fails the clean case.
   * - LR6
     - The R12 cases ended on codes 3 and 27, so neither end of the trim's span was
       tried.
     - low
     - Cases at +47 mV (code 0) and -47 mV (code 30) beside those beyond the span. The
       RTL needed no change.
     - Logic bench cases offset_plus_47 and offset_minus_47 (no CAL_FAIL, ready).
   * - LR7
     - No case tried a lane that fails only in step 7 or 8, the spare failing only its
       alignment or only its calibration, or the TX divider's start states 1 to 3.
     - low
     - Cases added. The RTL needed no change.
     - Logic bench cases late_lane and late_rotated (error code 7 in step 8, the late
       lane alone in LANE_ERR), spare_rotated and spare_cal_fail (ready, spare named),
       tx_div_state_1 to tx_div_state_3 (ready, common rotation 13).
   * - F1
     - On the extraction the delay deck put the rising and falling delays from pad to
       dout 43.4 ps apart at ff_hot and 27.1 ps apart at ss_cold, close to a tenth of
       a unit interval. The row was printed with no limit, and because the clock lane
       has the same front end, the falling sampler's place moved with the corner
       unjudged.
     - high
     - Two mirror-image converters share the converter pair and drive one merged
       stage, so each pad edge passes one fast and one slow path. Driven from
       symmetric inputs the converter is now within 8 ps at every corner. The duty
       distortion from pad to dout is a project row of at most 15 ps at every corner,
       judged on the extraction. Not fixed yet: the single-ended amplifier's pad-side
       output rises sooner than it falls, and six attempts on the amplifier left the
       row unmet at ff_hot and ss_cold (design note on the front-end repairs).
     - The delay bench's duty row in signoff/frontend.toml at five corners on the
       extraction, on signoff/pending while unmet.
   * - F2
     - The converter's own offset dominated the residual after trim and drifted with
       temperature. At ff_hot one sample's threshold at code 16 went from -0.80 mV at
       -40 C to -6.10 mV at 125 C, about 4.5 mV of it from the 8/0.13 um converter
       pair, while the first stage's gain fell from 3.17 to 2.28. The worst residual,
       6.13 mV, lay five sigma out at that corner, so 30 samples could not bound ten
       lanes on many dice.
     - medium-high
     - The worst residual after trim is held to at most 5 mV at every corner by a
       project row. Not fixed yet: two of 150 samples at ff_cold stay above it. A
       longer converter pair met the row but slowed the amplifier's settling in the
       lane at ss_hot, and eight attempts on the pair, the mirrors and the input pair
       are recorded in the design note on the front-end repairs.
     - The frontend bench's 5 mV row at five corners, over 30 fixed-seed samples at
       each, on signoff/pending while unmet.
   * - F3
     - The trim search was documented at the opposite supply extreme, but for ff_hot
       and ss_cold it changed only the temperature. Searching the 30 ff_hot samples
       cold at each of the four supply pairs changed 9 codes and raised one residual
       from 1.90 to 5.67 mV.
     - medium
     - Each sample is searched at the opposite temperature, at the supply pair taken
       in turn from the four by the sample's index, so that 30 samples cover all
       four. The bench and the datasheet say so.
     - The frontend bench's search, whose log names the temperature and supply pair at
       which each sample was searched.
   * - F4
     - outp carried 9.62 fF against 7.70 fF on outn and coupled 3.73 fF to the tail
       against 2.37 fF. The tail moves about 130 mV a bit, so the extraction added up to
       6 ps of duty distortion over the schematic.
     - medium
     - outp and outn are drawn mirror-symmetric about the reference and the tail with
       their loads interleaved, and their extracted capacitances lie within 5 % of
       each other.
     - The capacitances of outp and outn printed by the layout or extraction step,
       with its 5 % check.
   * - F5
     - Figures in the datasheet and the layout note were credited to build folders and
       scratch runs that are not kept, and the offset table to two different runs, so
       no one could reopen them.
     - medium
     - The datasheet's figures that cited build folders or scratch runs now name the
       command and commit of their run, or are removed. The figures of the current run
       are generated from its values by doc/results.py. Block-run figures that still
       name no commit are not fixed yet and go with the datasheet's rewrite. The design
       notes keep their work folders as a record of the attempts.
     - tests/test_results.py for the generator. No check reads the datasheet's own
       citations.
   * - G1
     - The flow's synthesised netlists leave the word-clock output ports (word_clk on
       the lower tier, rx_word_clk on the upper) unconstrained. rx_data is budgeted
       against rx_ck250 but taken on rx_word_clk, which comes from the divider net
       that enables about 1,100 registers, so nothing bounds the port against the
       data.
     - medium
     - Not fixed yet. A generated clock on each port, with the data budgets referred to
       it, comes with the flow's timing at the 2.5 Gb/s clocks.
     - Not covered yet.
   * - G2
     - After an alignment failure LANE_ERR names every lane: with lanes 0 to 4 open,
       STATUS gives code 5 and LANE_ERR 0x1ff, healthy lanes included.
     - low
     - Not fixed yet. Each lane's own rotation result is reported with the logic's
       work for the 2.5 Gb/s mode.
     - Not covered yet.
   * - G3
     - No case of the logic bench ends in error code 1, 2 or 5. A time-out forced in
       step 3 and an sb_up lost in step 5 end in codes 2 and 1 and recover on a fresh
       start, but the bench's own check that each time-out exceed its step's cycles
       would fail such a case.
     - low
     - Not fixed yet. Cases for codes 1, 2 and 5, with the timed-out step exempt from
       that check, come with the logic's work for the 2.5 Gb/s mode.
     - Not covered yet.
   * - G4
     - A read of an upper-tier register during training holds pready low for 10.2 us,
       which trips an interconnect's bus time-out where there is one.
     - low
     - Not fixed yet. The datasheet is to state the stall with the logic's work for
       the 2.5 Gb/s mode.
     - Not covered yet.
   * - D1
     - The datasheet's model figures per corner and its BER row predated the model's
       new duty-cycle term and disagreed with the log of the sign-off run on
       e8ed3d3.
     - medium
     - The figures are removed. The datasheet points to the results section that
       doc/results.py generates from the sign-off run. Its rewrite as a datasheet,
       with the run history in design notes, is not done yet.
     - The model bench's rows in the generated results section.
   * - D2
     - The datasheet's energy and timing sections carried figures of a lane run older
       than the one its lane section names.
     - medium
     - The figures are removed, and the rows that carry them are named instead
       (tx_final_setup, tx_final_hold, demux_setup_slack, demux_hold_slack, energy).
     - Those rows of the lane bench in the generated results section.
   * - D3
     - The swing and reach budget table matched no named run.
     - medium
     - The run figures are removed, and the table keeps the allocations.
       ``make budget`` prints the figures.
     - Not covered yet: no sign-off bench runs the budget.
   * - D4
     - Covered-by cells of this table quoted figures that later runs had replaced.
     - medium
     - Those figures are removed, and each cell names the row or bench that covers its
       finding (R1, R6 to R10, R13, C2, L1, L2, L4 to L6, FL1, P1, P3, P6, LR4).
     - The rows named, in the generated results section.
   * - D5
     - The datasheet called the front end's DRC clean without saying that the antenna
       and density rules were not run.
     - medium
     - The datasheet says which decks signoff's DRC check runs and that it runs
       neither the antenna nor the density rules.
     - The DRC check of signoff/frontend.toml, whose notes say what it left out.
       Antenna and density rules themselves are not covered yet.
   * - D6
     - The final mux's 150 ps setup row rests on a sweep of tx_mux2 that was not kept.
     - medium
     - The window bench of the drawn tx_mux2 replaces the sweep. The lane's setup row
       takes its worst setup, 219.5 ps for d0's falling data at ss_hot on the
       extraction, as 220 ps; the mux's hold is negative at every corner.
     - The window bench of signoff/tx_mux2.toml at five corners (its row mux_window)
       and the lane's row tx_final_setup.
   * - S1
     - Four more lane25 corners at the recorded 681 CPU s each, nine leaf
       configurations with searches at five corners, block runs at a 400 ps unit
       interval and the flow at faster clocks would take the recorded 189 CPU minutes
       to about 234, past 120 minutes on two cores. The plan's baseline of 119 CPU
       minutes, taken unloaded, disagreed with the recorded 189, taken with two CI
       runs side by side.
     - high
     - Every cost is measured unloaded and says so. Each part has a cap, and the whole
       run is held to 180 CPU minutes and 50 minutes on 8 cores. Every leaf's search
       runs in one ngspice process a corner, and the lane's typical characterisation
       and block runs were cut to 0.44 of their CPU seconds (design note on the lane's
       CPU cost). Not fixed yet: each lane run at 2 Gb/s still spends 93 to 109 CPU s
       on them and on the TX dividers' first edge against 90.
     - The CPU time of each part in the clean-clone run of ``.ci/run`` on 565c18f,
       measured unloaded and recorded in the README: 138 CPU minutes and 28 minutes of
       wall time, every part within its cap.
   * - S2
     - At the 2.5 Gb/s clocks the upper tier's worst path (training search into the
       lane-number check), with 0.303 ns of slack at 4.0 ns, falls to about -0.5 ns
       at 3.2 ns. The lower tier's tree hand-off shrinks from 2.0 to 1.6 ns with about
       0.99 ns already used, and the sideband's 4.0 ns a tier must fit a word period of
       6.4 ns.
     - high
     - Not fixed yet. The header match over two cycles, the hand-off's new launch and
       the split sideband budgets come with the 2.5 Gb/s mode's logic and flow.
     - Not covered yet. The row flow_word_clock stands on signoff/pending.
   * - S3
     - At 2 Gb/s and ss_cold the model's margin lies 25 ps (16.8 %) below the
       transistors'. At 2.5 Gb/s the margin drops to about 89 ps, so the same error is
       about 28 %, and the model's block runs at a 500 ps unit interval give no lane25
       model figure at all.
     - high
     - The term is traced and removed at 2 Gb/s. The model took the converter's
       settled delay after every run of two or more bits, where the transistors'
       rising delay still grows from one to six bits, so a block run now measures the
       converter's delay after runs of one to seven bits and the model takes each
       crossing's delay by its run (design note on the model's margin per edge). Not
       fixed yet: the block runs at the 2.5 Gb/s mode's unit interval.
     - The lane's row model_margin_agreement at five corners. The row
       model_margin_agreement_2g5 stands on signoff/pending.
   * - S4
     - The Q buffer drives one mux and gate-only dummies while I drives nine drawn
       muxes and the divider, so 2 fF of clock wiring inside a drawn mux adds about
       20 fF to I, several ps against the 5 ps row. The replica's leaf drives data
       pins and was sized 1.2 to match them (a 1.1 fF difference cost 4 to 6 ps), and
       whole multiples of a 0.2 unit would need a 0.1 um NMOS, below the kit's
       minimum.
     - medium-high
     - rx_clkbuf is drawn as one unit stage, with every stage of the tree and the
       replica a whole multiple of it at or above the kit's minimum widths and a dummy
       gate for the replica's pin difference. signoff/rx_clkbuf.toml loads it with
       the drawn rx_flop and rx_latch, and the lane prints tree_replica_ps at every
       corner as a project row. On the transmit side the Q buffer drives a drawn
       tx_div2 as the I buffer does, signoff/tx_clkbuf.toml loads both buffers with
       the drawn tx_mux2 and tx_div2, and the lane prints iq_ps as a project row.
     - The skew benches of signoff/rx_clkbuf.toml (tree_replica_ps at five corners,
       the drawn stage with rx_flop, rx_latch and rx_div2 loads) and
       signoff/tx_clkbuf.toml (iq_ps at five corners), and the lane's project rows
       tree_replica_lane and iq_lane.
   * - S5
     - The logic's counted 1.67 pJ/bit is datapath (the serialiser's 5.31 mW, the
       deserialiser's registers and its rotation and unsteering multiplexers at
       21.34 mW), and the 250 MHz clock tree alone takes about 0.85 pJ/bit, so gating
       training, search and checkers cannot reach 0.8 pJ/bit.
     - medium
     - Not fixed yet. A static rotation select after alignment, registers on the word
       clock where the rate allows, the spare's slice held while unused and
       whole-tier power in data mode, with a goal of at most 1.0 pJ/bit, come with
       the logic's energy work.
     - Not covered yet.
   * - E1
     - rx_div_rstb reached the dividers unretimed, so a release near their decision
       point started some lanes a leaf edge late.
     - high
     - Retimed by two flops at the tree root and sent beside the clock tree.
     - Release bench, row release_lanes_apart.
