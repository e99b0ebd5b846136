Icarus traps met in the real-number model
=========================================

Six limits of Icarus 13 (``iverilog -g2012``) each stopped a model or bench file from
compiling or made it count wrongly before they were found, and Icarus 12 cannot
compile the models at all.

- A task of a package cannot be called as ``pkg::task(...)``, because the statement
  does not parse. Import the package (``import towstack_checks::*;``) and call the task
  by its name. Functions may be called with the scope in an expression.
- Unpacked array parameters are not supported, so the TSV row order is a function with
  a case statement.
- An unpacked array with an initial value in a package does not parse, so the checks'
  counts and masks are scalars per kind.
- ``$value$plusargs`` does not write into an array element. Read into a scalar first.
- ``$countones`` of an XOR of two indexed part-selects returned 5 for two equal bytes.
  Assign the XOR to a sized variable and count that.
- ``wait`` on an expression of ``$realtime`` fails to elaborate ("Empty NexusSet").
  Wait for a computed delay instead.
- Icarus 12 takes no package function inside a constant function, which the models use
  to wire the bit-order tables at elaboration. ``tests/test_sv_models.py`` fails with a
  message when it finds an Icarus older than 13 first on the path.
