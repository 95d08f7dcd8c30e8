Complement lines ahead of the true lines
========================================

Seen in the tone at tt (extracted first integrator) with the first cut of the leaner
phase generator: THD -82.8 dB against -93.2 dB for the 338-transistor generator in the
same tree, with the function error (0.527 % against 0.533 %) and the power (2.702 mW
against 2.701 mW) unchanged.

Cause. Each gated pair had its gate drive the complement line and one inverter drive the
true line, so the PMOS of every transmission gate switched 150 to 190 ps before its NMOS,
at both edges. The old generator switched the NMOS first, by up to 150 ps. A scratch
netlist with a stronger output inverter (PMOS first by 100 to 130 ps) gave -81.5 dB, and
one with an extra inverter that put the true line first by 50 to 90 ps gave -97.4 dB.

Fix. Each true line comes straight from its gate and its complement from one inverter.
The OR outputs are a NAND of the rail inverse and the captured enable, the AND outputs a
NOR of the rail inverse and the captured park level, and p1 and p2 are driven from the
late rail inverse in the same way. The complement inverters are 4.5 / 10.5 um, so the
NMOS leads by 0.07 to 0.16 ns at tt and ff_cold. The tone at tt then gave -98.1 dB,
0.540 % and 2.711 mW. At ss_cold, scratch copies of the tone deck gave -81.2 dB with
this generator and -82.6 dB with the old one.
