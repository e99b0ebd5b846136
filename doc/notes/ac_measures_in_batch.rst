AC measures lost in batch mode
==============================

The channel bench first held ``.ac``, ``.tran`` and their ``.meas`` lines as dot
commands. In ngspice 45 batch mode the ac measures were dropped without an error when a
transient followed in the same deck, so ``loss_db`` was never printed.

The cause inside ngspice was not traced. Fix: the channel bench runs ``ac``, ``meas``, ``let`` and ``echo`` and then
``tran`` from a ``.control`` block, which prints every figure.
