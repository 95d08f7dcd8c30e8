Mode change at the falling edge lost by a jam latch
===================================================

Seen in the phase generator's block bench (schematic, tt and ff_cold) with the first cut
of the jam latches: en_loop, changed at the falling clk edge, did not reach loop_lcm2 in
the following phase 2, and the timing figures of the last cycle were void.

Cause. The l1 latch inverter (0.64 / 1.28 um) drove two driver-sized output gates
directly. When the input gate closed, the inverter had not switched yet, so the keeper,
still driven by the old output, pulled the storage node back.

Fix. The latch inverters that drive output gates are 1.5 / 3 um. The bench then passed at
every corner, and a change up to 0.1 ns after the start of the clock edge (0.2 ns at ss)
is captured.
