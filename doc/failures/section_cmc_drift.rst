Section's common mode at a rail after the mode change
=====================================================

Seen in a 3 us scratch run of the third-order tone at tt (schematic, order3 rising at
1.05 us): out3's common mode sat at 1.70 to 1.75 V for the first three periods after the
edge and was still 0.3 V high 0.5 us after it.

Cause. In second-order mode the section's CMFB took the gated tail bias as its reference,
so its control node cmc drifted to 0.37 V with nothing holding it. The CMFB moves cmc by a
few percent a period against the 2.2 pF of the sink gates, so after the edge the sinks
stayed weak for tens of periods while the folds came on at once.

Fix. The CMFB keeps the shared vbn, cmc is held at vbn in second-order mode, and the NMOS
cascode gates are switched off with the tail and folds, so the sinks draw no current while
cmc rests there. In the same scratch run out3's common mode was then within 12 mV of vcm
0.95 us after the edge and within 3 mV 1.75 us after it, and the third-order tone at tt
read mode_change 11 periods.
