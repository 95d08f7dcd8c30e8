Unclocked sequencer passed the flow
===================================

Seen when the SDC's clock was put on a port the sequencer does not have. OpenSTA warned
that the port was not found, made clk a virtual clock and left every register unclocked.
The routed design's worst setup slack read 5.00 ns, from the bound on the tmode path that
still held, and its hold slack read 1e39 ns. Both passed the flow script's number check, so
flow_setup and flow_hold would have signed off a design with no timed register path.

Cause. OpenSTA reports an unconstrained path as an infinite slack, not as an error, and
the script only checked that each slack was a number.

Fix. ``flow/corners.tcl`` walks every data, set and reset pin of the registers, skips pins
tied to a constant, and counts those without a finite setup or recovery slack. It also
writes the period of each clock that STA read from the SDC. Where any register endpoint is
unconstrained, or a corner's slack is longer than the clock period, ``flow/run.sh`` names
the cause and reports that slack as minus one period, so flow_setup (and flow_hold) fail
on their figures. A first version exited with an error instead. The row then had no value,
which the sign-off's fault check does not count as a catch, and the clean-clone CI run of
c5d8f03 failed on that fault. ``tests/faults/clock_port_renamed.patch`` puts the clock on
the wrong port, and the flow must then fail.
