Drawn first integrator reads G/D low
====================================

Seen in the ratio bench at tt with the extracted first integrator: ratio_int1 read -0.54 %
(and -0.51 % on average over the eight mismatch samples) against -0.11 % on the schematic.

Cause. The wiring gave D more parasitic capacitance for each unit than it gave G. The reset
switch was a full tg_sig whose strips lay across D, the summing-node stripes of the right
switch bank ran under the v1 track, the v1 risers sat next to the summing risers on one
side only, and the inner top-plate track of each row lay over the other half's bottom
track. The extraction gave 71.9 fF (p) and 72.7 fF (n) of net wiring across D against
33.9 fF on G, which is 0.42 % and 0.48 % of a unit per unit.

Fix. The reset switch is a lone 1 um lvt NMOS, since it only passes the summing node's
level near vcm. The v1 tracks run beyond the device tops of the right bank and drop to
short pieces over the reset and test stripes, so no summing-node stripe runs under them.
A vss riser separates the v1 and summing risers, and the bottom-plate tracks swap heights
so that each inner top track lies over its own half. The extraction now gives 68.1 fF on D
in both halves and 34.6 fF on G, and the ratio bench reads -0.25 % at tt against -0.11 %
on the schematic.
