Link model's superposition and the slow tails
=============================================

With the redesigned front end the far pad, 2.6 ns after a falling edge, still sits
0.15 mV below its level before the rising one at tt (link block run), so the rising
and falling responses held past their window did not cancel. Summed over the 67
pairs of edges in the model's PRBS7 stream the pad drifted by about 10 mV, and over
the 1010's 139 pairs the summed clock crossed 10 ps (tt) to 19 ps (ss_hot) away from
the clock row's own crossings.

Fix: past their window the two responses are held at values that cancel, each less
half of their sum, and the clock edges on the 3 dB routes take the clock row's own
crossings, moved to the threshold by the duty-cycle term. The summed 1010 then agrees
with the clock row within 3 ps at every corner (model bench, schematic).
