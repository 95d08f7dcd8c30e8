Retimed rst_q close to the start of phase 2
===========================================

Seen in the phase generator's block bench (schematic): rst_q and tsel_q crossed vdd/2
only 0.17 ns before phase 2 started at ff_cold, and 0.62 ns before at tt.

Cause. A rising level reached the g latch's storage node through a 0.42 um transfer gate
from the minimum l1 latch inverter, against a keeper of L = 1 um. The node rose 0.8 ns
after the latch opened, where a falling one took 0.14 ns.

Fix. The keepers are L = 2.5 um and the transfer gates 0.64 um. The change then comes
1.1 ns before phase 2 at ff_cold and 1.5 ns before at tt.
