ngspice control-language traps in block benches
===============================================

Three traps of ngspice 45's control language each made a block bench report a wrong
result before they were found.

- ``<`` and ``>`` in control lines are file redirections. Use ``lt`` and ``gt``.
- A bracketed bare comparison such as ``(i lt iend)`` is read as one vector name, so a
  loop bound is dropped with only a warning. Leave such comparisons unbracketed.
- Vectors defined before ``linearize`` or before a new ``tran`` are not seen after it.
  A pattern check compared nothing and reported 0 errors on a wrong stream. Build
  vectors after ``linearize``, and keep search state in the ``const`` plot passed
  through ``set`` variables.

The TX block bench's pattern check was then run on a stream cut short, and it
reported 8 errors.
