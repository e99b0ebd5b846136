Lane comparison ran past the sent data
======================================

The first lane run at tt (``python3 -m sim.lane``, schematic) reported 13 bit errors in 208 bits. Every error lay after the
last word the RTL stand-in sent: the run went on for six more words, and the receive
side kept reading words while the tree repeated its last inputs.

Fix: the lane bench reads exactly 21 words (40 warm-up and 128 compared bits) from the
first word clock edge after the dividers' release, sends six more words than that for
the pipeline, and stops the run once the 21st word is read. The same run then compared
128 bits with no error.
