Simulation speed
================

The tone bench at tt (schematic) was run alone in ngspice 45, one thread, from the
deck that ``signoff run`` writes, with the current cells (338-transistor phase
generator, lvt signal switches). It took 302.6 s of user CPU time for 21.3 us of
simulated time, so about 14.2 s per simulated us. That figure includes loading the
kit's models and the operating point, which are a few seconds of it.

The benches ask for a 1 ns maximum step. On a 2 us scratch run of the tone deck at tt,
with an earlier cut of the cells, 0.2 ns took 1.7 times as long as 1 ns and moved the
integrator outputs' averages by less than 1 mV, so the benches keep 1 ns. The tone and sweep benches save nothing before 7.9 us.

Per bench and corner, from a whole ``signoff run`` of this state of the design with
``-j 7`` (wall time of each run while the cores were busy, so close to its CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - One run
     - Runs in a sign-off
   * - tone
     - 21.3 us
     - 280 to 410 s
     - 4 corners, 8 mismatch samples, 1 for the planted fault
   * - sweep
     - 28.3 us
     - 420 to 510 s
     - 4 corners
   * - startup
     - 12.05 us
     - 150 to 230 s
     - 4 corners, 8 mismatch samples
   * - ratio
     - 25.65 us at 2.5 MHz
     - about 170 s
     - 4 corners
   * - loop, noise
     - AC and noise only
     - under 10 s
     - 4 corners each

That is about 150 CPU minutes. The spec check took 22 minutes of that run and the
planted fault, one more tone run, about 6 minutes. The tone runs for mismatch (thd_mismatch) and the start-up runs for
mismatch (offset) are about half of it. On a 2-core machine the same run would take
about an hour and a half.

A clean-clone ``.ci/run`` of the same design took 1873 s on 8 cores: the spec check
1480 s, the planted fault 363 s, and the installs, netlists and Python tests under a
minute. That is a little over the 30 minutes aimed at. The time goes to the tone and
start-up mismatch runs and the 28 us sweep; a two-core machine would need about an
hour and a half.

With the extracted first integrator
-----------------------------------

The drawn first integrator extracts to 498 devices (Magic writes one device a finger)
and 554 capacitors. One tone run at tt with it in the core
(``signoff sim signoff/kelbiq.toml tone --corner tt --samples 0``) took 916 s of user CPU
time for 21.3 us, about 43 s per simulated us, while three other ngspice runs shared the
eight cores. That is three times the schematic's 14.2 s per us; it was not repeated on an
idle machine, so the share due to the other runs is not known. The bench lengths were
not changed. In a clean-clone CI run with the extracted cell in every bench of the
models configuration, the first tone and sweep runs had each used 23 minutes of CPU
without finishing when the run was stopped, so the whole run would not have fitted CI's
limit. The models configuration went back to the schematic first integrator.
