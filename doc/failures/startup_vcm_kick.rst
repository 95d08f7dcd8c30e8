Start-up read from a kicked vcm pin
===================================

Seen at the ff_cold crossing, where the start-up bench read 10.1 us in a 12 us record
and 5.10 us in an 8.05 us one, against 1.0 to 1.4 us at every other corner.

Cause. The measurement judged each common mode against the vcm pin as saved in the
record. At each rise of phase 2 the switches that take capacitor plates to vcm inject
about 150 fC into that pin, which has only the bench's 50 ohm source and 100 fF of wire
behind it, so it jumps by about 33 mV for 0.1 ns. At ff_cold the edge lands on the 1 ns
grid of the record, and the last kick caught outside the 20 mV band set the figure. The
common modes themselves had settled by 1.4 us.

Fix. The start-up bench writes the vcm source ahead of its 50 ohm as the reference, and
the measurement reads that column. A core with 5.9 pF of MIM decoupling on vcm also read
1.31 us in one run at ff_cold; it was not adopted.
