Extracted core too slow for CI
==============================

Seen when the models configuration first simulated the drawn first integrator. In a
clean-clone CI run the first tone and sweep runs had each used 23 minutes of CPU without
finishing, and the configuration went back to the schematic integrator for a while.

Cause. Magic writes one transistor for each finger, so the first integrator's 63
multi-finger devices came out as 308, and ngspice evaluates each of them at every
iteration. With the machine's own slowdown since the earlier runs (see
``doc/simulation_speed.rst``) the whole run would have taken well over an hour.

Fix. ``make extracted`` joins the fingers of each extracted transistor into one
instance with nf and the summed width, areas and perimeters, keeping every capacitor,
and the models configuration simulates that netlist through its ``extracted`` key. It
runs at 1.15 times the schematic's cost instead of 1.7 times. The tone and sweep records
now settle for 40 periods instead of 80, the start-up record is 8.05 us instead of
12.05 us and the ratio bench runs 8 normal-mode cycles before the test instead of 25,
each checked against a run of the old length.
