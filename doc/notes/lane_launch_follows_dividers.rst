Lane stand-in launched off the drawn dividers' edge
=================================================

The lane bench stands in for the RTL serialiser with PWL sources that change one UI
after each rising edge of ck4. Their first change was set from the dividers' delay at
tt, 0.65 ns from the starting I edge to ck4, at every corner, and ``check_launch``
fails the run when a word changes outside 0.4 to 3 UI after a ck4 rising edge.

With the transmit leaves' extractions in the lane (``python3 -m sim.lane --rate 2.5
--corner ss_hot --extracted`` on commit f5a3155), the lane at 2.5 Gb/s stopped at ss_hot
and ss_cold: "stand-in word at 6.85 ns is not launched just after a ck4 rising edge". The
drawn dividers take 926 ps at ss_hot and 890 ps at ss_cold from I to ck4, so the words
changed about 124 ps (ss_hot) and 160 ps (ss_cold) after ck4 rose, at or under the
0.4 UI (160 ps) that the check asks. At 2 Gb/s the same delays leave 224 ps and more
against 200, which passed.

Cause: the launch followed the typical corner's dividers, not the corner's own, as the
RTL does when it launches its words on ck4. Fix: each lane run first simulates the
shared TX clocks alone with the other lanes' clock pins, row wire and d3's serialiser
clock pins, to ck4's first rising edge (``divider_deck``, about 5 to 7 CPU s), and
launches the stand-in words one UI after that edge. The run on commit 4dda941 found
661.5 ps at tt, 926.3 ps at ss_hot and 890.4 ps at ss_cold. The lane at 2.5 Gb/s then
ran to its end at both slow corners, and the lane at 2 Gb/s at tt moved by at most
0.3 ps in its sampling margins and not at all in its final mux's setup.
