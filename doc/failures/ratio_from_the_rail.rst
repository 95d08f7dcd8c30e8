Ratio bench started with both OTAs at the rail
==============================================

Seen in the first ratio run at typical (schematic): the first integrator's output
moved during phase 2, when it should hold, and its steps grew from 28 mV to 79 mV
over the accumulate cycles. Its output common mode sat at 1.73 V through the whole
reset.

Cause. The switched-capacitor CMFB gives the operating point no DC path, so ngspice
starts both OTAs near vdd. The bench went straight into reset with a 2.5 MHz clock,
stopped for 2 us, and the CMFB moves the common mode by only a part of its error in
each clock cycle, so it had not recovered when accumulation began. In reset the OTA
is in unity feedback, so its input common mode follows the output up.

Fix. The ratio stimulus runs the part as a filter for 25 test-clock cycles (10 us)
before tmode would rise, as it does after a power-up with tmode low. The common mode
is then at vcm when the sequence starts. The start-up bench covers the recovery from
0 V at 10 MHz.

Later fix. With the sequencer in the top, the bench first reads vbn from an operating point,
then starts the transient from the steady state (every integrator node at vcm and both
CMFB controls at vbn, by ``.ic`` and ``alterparam``), and runs one normal cycle before
tmode rises. This replaced the 25 normal cycles and shortened the record to 13.85 us. The
measurement fails a read whose output common mode is more than 20 mV from vcm.
