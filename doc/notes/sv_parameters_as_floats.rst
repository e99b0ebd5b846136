SystemVerilog parameters as numpy numbers
=========================================

The first model bench under signoff passed numpy floats to the logic's plusargs,
whose text reads np.float64(...) under numpy 2. The SystemVerilog model could not
read them, and every front end failed calibration (CAL_FAIL 0x3ff). Fix: the
parameters are plain floats, and a test checks their type.
