Link model's eye and the amplifier's compression
================================================

The first link model summed the amplifier output's own edge responses, as a linear
pulse-response model does. At tt it gave 726 mV of eye height against 770 mV from the
lane's transistors. The front end's gain falls from 2.7 near its threshold to about 2
at the pad's rails (its DC sweep at tt), so an isolated bit, which swings the pad less
far, reaches further at the output than a sum of full-swing edges says.

Fix: the model sums the edge responses at the far pad, where driver and channel are
close to linear, and passes the sum through the front end's measured DC transfer and
one pole at its measured -3 dB frequency. That pair follows the amplifier's step
response within 45 mV at every instant at tt, and the model's eye at tt is then
770 mV (model bench, block runs of the schematic). The model still returns the linear
sum as eye_linear_mv, for comparison only.
