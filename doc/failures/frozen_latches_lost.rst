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

Fix. None yet. The benches went back to DC phase lines written from the state
parameters, and the gate check holds them to the generator's truth table. The check
fails a state that comes out wrong, so a fixture that loses a latch cannot pass a row.
