PRBS check of step 5 ran on training words
==========================================

The first clean bring-up on the model (``python3 -m sim.logic``, case ``clean``) ended
in an error with all nine lanes named in LANE_ERR. Alignment had found the same
rotation and the right lane number on every lane, and each checker counted about seven
errors a word.

Cause: the sequencer left the lane words in training mode after step 4, so the PRBS7
checkers of step 5 were fed the fixed training words. Fix: the step from 4 to 5, like
the step from 7 to 8, switches the lower tier's lane words to PRBS7 before the check is
started at the upper tier. The same case then ended ready with LANE_ERR clear.
