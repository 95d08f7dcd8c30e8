Frozen phase generator lost its latch states
============================================

Seen in the loop and noise benches when they held the transistor phase generator static
in each state. At tt all four states came out right. At ss_cold, ff_hot and three of the
crossings the gate check failed: in phase 1 rst_q and tsel_q were high, and in the reset
state the l2 group ran as if parked.

Cause. The retiming latches have two stable states, so the operating point needs
.nodeset on their inner nodes. ngspice applies nodesets only in the direct Newton solve.
At those corners the direct solve did not converge (not with 50,000 iterations either,
nor with nodesets on every top-level node), and gmin stepping, which ngspice tries next,
starts from a large conductance on every node that erases the latch state.

Fix. Each retiming latch's storage node is tied through 5 kOhm to the rail that the
state needs. At the seven corners where it was tried, the wrong state stops being a DC
solution below 10 to 30 kOhm. In the right state the keepers carry leakage only, at most
8.2 nA at ff_hot, and the measurement fails a state whose keepers carry more than 100 nA
or whose gates are off their rails. With 1 MOhm keepers the phase 2 state still came out
wrong at ff_cold, and the gate check failed the row.

The jam latches of the 206-transistor phase generator keep the same storage node names.
At ff_cold a storage node pulled to the other rail through 35 kOhm or less flips its
latch, and one pulled through 40 kOhm does not, so 5 kOhm still holds every state. Latch
l2 now stores the mode input itself, and its keepers follow.
