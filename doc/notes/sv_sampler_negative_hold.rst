Negative hold time in the SystemVerilog sampler
===============================================

rx_flop's hold time is negative at every corner (-20.2 ps at tt, -26.7 ps at
ss_cold, flop setup bench): the data may change shortly before the clock edge. The
SystemVerilog sampler closed its hold window with a delayed assignment, and a
negative delay never closed it, so with the measured figures every data change fired
the sampler-window check and the training run on the model failed.

Fix: the sampler keeps the last two data changes of every lane and judges each edge
once the later end of its window has passed, against a window from setup_ps before
the edge to hold_ps after it, either of which may be negative. The rising and falling
edges keep their own pending judgement, because a large duty error can bring them
closer than a window. The model bench passes the measured setup and hold unchanged.
The SystemVerilog model's own tests hold a window that closes before the edge (quiet
for a change 10 ps after the edge, and for one 10 ps before it with a hold of -20 ps;
caught with a hold of -5 ps).
