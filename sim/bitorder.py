# ------------------------------------------------------------------------------
# bitorder.py    serial bit order of the 8:1 tree and the 1:8 demux
# ------------------------------------------------------------------------------
# One table serves the RTL, the model and the lane bench. Serial bit k of each
# 8-bit group (k = 0 first on the wire) enters the tree on TX_INPUT[k] and
# leaves the demux on RX_OUTPUT[k], up to one rotation of the group that the
# word alignment removes.

WORD = 8

TX_INPUT  = [f"d{k}" for k in range(WORD)]
RX_OUTPUT = [f"q{k}" for k in range(WORD)]


def to_tree_inputs(serial):
    """Split a serial bit list into the tree's eight input streams, one list per input."""
    words = len(serial) // WORD
    return {TX_INPUT[k]: [serial[w * WORD + k] for w in range(words)] for k in range(WORD)}


def from_demux_outputs(outputs):
    """Join the demux's eight output streams (name -> list of bits, one per word) into one serial list."""
    words = min(len(outputs[name]) for name in RX_OUTPUT)
    return [outputs[RX_OUTPUT[k]][w] for w in range(words) for k in range(WORD)]
