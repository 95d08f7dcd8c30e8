Sequencer state re-encoded by the flow
======================================

Seen when the sequencer first went through the stock OpenROAD flow. The routed netlist held
five state flip-flops where the RTL has three, and a forced all-zero state ran on into DONE
with tdone high instead of returning to IDLE.

Cause. The flow's yosys runs its FSM pass, which recoded the 3-bit state one-hot. The unused
codes 5 to 7 of the RTL then no longer existed in the gates, and the recovery that the RTL
bench checks did not hold in silicon.

Fix. The state register carries ``(* fsm_encoding = "none" *)``, so the flow keeps the codes
as written, and the top's own synthesis (``kelbiq/cellnet.tcl``) runs with ``-nofsm``. The
RTL bench writes each unused code into the state register and expects IDLE on the next edge.
A gate-level run of the routed netlist was made once outside CI, without the unused-code
cases, because the cell models cannot take a deposited code.
