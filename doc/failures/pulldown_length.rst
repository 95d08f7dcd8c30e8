tmode pull-down too long for the slow models
============================================

Seen in the first ratio and start-up runs of the top at ss_cold: the time step collapsed at
the first time point and neither run gave a figure, while tt and ff_hot passed.

Cause. The pull-down was 20 um long to keep its current low. The kit's ss NMOS model gives
a negative pclm from about L 19 um, and the device's output conductance then breaks the
solution.

Fix. The pull-down is W 0.42 um, L 15 um. It sinks 2.3 to 4.2 uA with tmode high at the
locked corners, and an open pin stays below 15 mV once the supply is up.
