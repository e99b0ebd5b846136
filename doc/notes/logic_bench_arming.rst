Logic bench checks armed by the trim range alone
================================================

A copy of the sampler model with its window check never armed still passed the logic
bench's clean case: the case asked only that the sum of armed evaluations over the
three kinds be above zero, and the trim-range check (70 evaluations) and the
clock-stop check made it alone. The case clock_lost also disarmed the sampler and
clock-stop checks from time zero, so the 2 us of healthy link before the clock is cut
were never checked, and no case tested that a step's time-out keeps its 20 % margin.

Fix: a bring-up that ran the forwarded clock fails unless the sampler-window and
clock-stop checks, where any lane of them is left armed, counted evaluations of their
own. clock_lost disarms the two checks at the moment it opens the clock channel. Every
step's time-out must be at least 1.2 times the cycles the step took in that case, and a
bring-up that ends ready must do so within 20 us of the start. The same sampler copy
then fails the clean case.
