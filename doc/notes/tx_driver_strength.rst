TX driver output resistance
===========================

The first driver's predriver stepped from 1.5/3 um to 8/16 um (a fanout of 16), which
took about 200 ps from din to the pull-up gate at ss_hot. Its 40/24 um output pair was
36 Ohm at tt and 51 Ohm at ss_hot, not well below the channel.

Fix: the predriver tapers by 3 to 5 a stage and the output pair is 60/36 um. The output
resistance is 24 Ohm at tt and 34 Ohm at ss_hot, the pad swings 0.38 V into 500 fF at
ss_hot, and rise and fall delays match within about 3 ps (``benches/blocks/tx_lane.sp``, schematic).
