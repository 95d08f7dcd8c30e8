Start-up record numbered from a false clock edge
================================================

Seen in mismatch sample 2 of the start-up bench on the top at tt: the measurement stopped
with "the rising clock edges are off the case's clock timing", while the nominal run and the
other samples passed.

Cause. The bench's clock driver follows the ramping supply, so a high clock crosses the
mid-swing threshold while vdd passes it. Whether that crossing lands just before a falling
edge depends on a few mV of loading, and in sample 2 it made an extra rising edge at 0.5 us,
off the clock's grid.

Fix. The measurement takes clock edges only once the supply has reached 90 % of its final
value. ``tests/test_measure_startup.py`` holds a synthetic record whose clock follows the
ramp.
