Simulation speed
================

Almost all of CI's time goes to transient runs of the whole filter in ngspice, one
thread each. The phase edges set the time points, and the phase generator with its
switch loads is most of the cost of each point. The generator had 338 transistors until
it was cut to 206 (Phase generator, below). The kit-cell sequencer adds 644 transistors in
the benches that run the top. All benches ask for a 1 ns maximum step. The sections
below keep the measurements in the order they were made, so the earlier ones describe the
older netlists.

Rate per simulated microsecond
------------------------------

A 6 us scratch copy of the tone deck at tt (``build/speed/``, not kept), run four at a
time on the eight cores with ``rusage all``, gave these analysis times:

.. list-table::
   :header-rows: 1

   * - First integrator
     - Transistors in it
     - Analysis time for 6 us
   * - schematic
     - 63 (multi-finger instances)
     - 204.5 s
   * - Magic's extraction, one device a finger
     - 308
     - 345.3 s
   * - the same extraction with each transistor's fingers joined
     - 64
     - 235.7 s
   * - fingers joined, capacitors under 1 fF dropped
     - 64
     - 237.5 s

So the schematic core runs at about 34 s of CPU per simulated us on this machine, and
Magic's netlist costs 1.7 times that. Joining the fingers (``python3 -m kelbiq.fingers``,
run by ``make extracted``) brings the extracted core to 1.15 times the schematic, while
dropping the small coupling capacitors saves nothing. The joined netlist keeps every
capacitor of Magic's extraction and gives each transistor its summed width, areas and
perimeters with nf set to the finger count, as the schematic's devices have them. The
kit's mismatch parameters scale with 1/sqrt(l w mult), so one joined device draws the
same spread as its fingers drawn apart would on average. ``signoff`` matches the joined
netlist against the schematic with netgen before it simulates it.

An earlier note gave 14.2 s per us for the schematic. That was on the machine of an
earlier run, and the last landed CI run (3773 s against 1644 s before) shows the same
factor of about 2.3, so the host, not the design, changed. The design between those
runs differs only by the first integrator's wire estimates, and the old netlist ran the
same 3 us scratch deck in 110 s against 93 s now.

Step control
------------

On a 2 us scratch run with an earlier cut of the cells, 0.2 ns took 1.7 times as long as
1 ns and moved the integrator outputs' averages by less than 1 mV. A 5 ns maximum step
saved 13 % of the time on the 3 us deck, but the whole tone run at tt then read THD at
-91.2 dB against -97.2 dB with 1 ns (function error 0.1421 % against 0.1409 %, power
equal). Both are far inside the THD row, but the harmonic figure moved by 6 dB, so the
benches keep 1 ns. Gear integration took 35 % longer than the trapezoidal rule.

Bench lengths
-------------

The tone and sweep start from an operating point, so their records need only the
filter's own decay after the input starts. Its poles lie at a radius of about 0.64 a
sample, so 40 periods leave less than 2e-8 of the start. Each bench was run at tt on the
schematic with its old length and a shorter one, the pairs side by side (``signoff sim``
into ``build/speed/r_base_BENCH`` and ``build/speed/r_short_BENCH``, not kept):

.. list-table::
   :header-rows: 1

   * - Bench
     - Old record, figures
     - New record, figures
     - CPU time, old / new
   * - tone
     - 80 settling periods: 0.1404 %, -94.13 dB, 2.7168 mW
     - 30 periods: 0.1408 %, -94.12 dB, 2.7168 mW
     - 896 / 705 s
   * - sweep
     - 80 periods: -0.0063 dB, 0.99767 MHz, 39.130 dB
     - 30 periods: -0.0060 dB, 0.99763 MHz, 39.130 dB
     - 1112 / 962 s
   * - startup
     - 12.05 us: 1.1615 us
     - 8.05 us: 1.1615 us
     - 538 / 338 s
   * - ratio
     - 25 normal-mode cycles first: -0.114 %, +0.129 %
     - 8 cycles: -0.114 %, +0.086 %
     - 580 / 394 s

The benches now use 40 settling periods, which sits between the two; a third tone run
at tt with 40 (``build/speed/tt_ref``, schematic) gave 0.1409 %, -97.17 dB and 2.7168 mW. The THD figures at -94 to -97 dB
move by a few dB between runs that should agree, which is the floor of the simulation,
30 dB below the THD row. The second ratio reading moved by 0.04 %, because the level-0
reading of the second integrator kept 0.2 mV of the normal-mode run that came before
the reset; that is 4 % of the row's width. The start-up record still shows a start-up
past the 5 us row and leaves 10 periods after it for the offset.

CI
--

With the extracted first integrator in every bench, a whole ``signoff run`` of the models
configuration holds these runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Runs in a sign-off
   * - tone
     - 17.3 us
     - 4 corners, 8 mismatch samples, 1 for the planted fault
   * - sweep
     - 24.5 us
     - 4 corners
   * - startup
     - 8.05 us
     - 4 corners, 8 mismatch samples
   * - ratio
     - 18.85 us at 2.5 MHz
     - 4 corners
   * - loop, noise
     - AC and noise only, about 0.5 to 2 minutes a run with the phase generator held
     - 4 corners each

The two configurations run side by side (``make signoff``). A clean-clone ``.ci/run`` of
this design, with an empty HOME and the eight cores to itself, took 2984 s of wall time
and 353 CPU minutes. The models configuration's spec check took 2632 s and its planted
fault, four ratio runs, 294 s; the first integrator's configuration (DRC, LVS,
extraction and four loop runs) finished inside that time. The longest single runs were
the four sweeps at about 17 minutes of CPU each and the tone runs at about 13 minutes, so
the run is still over the 30 minutes aimed at. The phase generator is most of what
ngspice evaluates, so a generator with fewer transistors is what would bring the run
under it; the mismatch runs and corners are rows and stay. The miss is listed in
``signoff/pending`` as ``ci_time``.

An earlier whole run outside CI, made while other simulations shared the cores, lost its
four sweeps to ``signoff``'s default time-out of 30 minutes a run. The tone, sweep, ratio
and start-up benches now allow 60 minutes a run, which the runs in CI, at 17 minutes of
CPU at most, do not come near.

Sequencer, top and model
------------------------

The kit-cell sequencer adds 644 transistors to the ratio and start-up runs, which roughly
doubles their time per simulated us (about 40 to 50 s). The ratio record was cut from
18.85 us to 13.85 us by starting from the steady state and stopping the clock for 0.4 us
instead of 2 us, since every node settles within 8 ns of a level edge. Single runs outside
CI took about 9 CPU minutes for a ratio run and 12 for a start-up run, against 6.6 and 5.6
before. The model bench runs a 5.85 us block transient and an 8.25 us record side by side,
9 to 12 CPU minutes a corner, instead of a second 24.5 us sweep, and its planted fault
reruns it at the four corners. In the clean-clone CI run of e119f8b, which shared the
cores with other simulations for about its first 45 minutes, the ratio runs took about
12 CPU minutes and the start-up runs about 15.

Phase generator
---------------

The phase generator was cut from 338 to 206 transistors. Each gated pair is now one
driver-sized NAND or NOR and one output inverter, the retiming latches are jam latches,
and the gap delay has two long-L stages instead of four. A 3 us scratch copy of the tone
deck at tt (``tran 1n 3u`` with ``rusage all``, no record, first integrator extracted) was
run with the old and the new generator netlists side by side, one core each
(``build/clkgen/cost/``, not kept):

.. list-table::
   :header-rows: 1

   * - Generator
     - Transistors
     - Circuit equations
     - Time points
     - Analysis time for 3 us
   * - old
     - 338
     - 2,689
     - 6,681
     - 30.5 s, 31.5 s
   * - new
     - 206
     - 1,963
     - 6,589
     - 20.3 s, 19.9 s

Each pair was run twice. The time points stay within 1.4 %, since the phase edges still
set the step, and the cost of each point falls by about a third.

Solver
------

Every transient deck sets ``.options klu``. The noise deck keeps ngspice's default sparse
solver, because KLU breaks ``.noise``, and the loop deck keeps it too, since its AC runs
cost little. Each bench was run once at tt on its whole record with each solver, side by
side (``signoff sim``, ``--samples 0``, folders ``build/speed/klu_BENCH`` and
``build/speed/default_BENCH``, not kept). Both ran the design of commit 7b1ae22 (the old
phase generator and the first integrator as first drawn, extracted), so the figures
match that design's CI run. CPU is user time of the whole ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Default solver
     - KLU
     - CPU, default / KLU
   * - tone
     - 0.5331 %, -90.53 dB, 2.7015 mW
     - 0.5321 %, -92.62 dB, 2.7015 mW
     - 235 / 174 s
   * - sweep
     - -0.0033 dB, 0.99382 MHz, 38.975 dB
     - -0.0035 dB, 0.99393 MHz, 38.974 dB
     - 325 / 251 s
   * - ratio (top)
     - -0.5418 %, +0.1245 %
     - -0.5419 %, +0.1246 %
     - 201 / 172 s
   * - startup_top (top)
     - 1.2041 us, 0.814 %, 0.021 mV, 2.7045 mW
     - 1.2043 us, 0.806 %, 0.021 mV, 2.7045 mW
     - 273 / 201 s
   * - startup (core)
     - 1.2043 us, 0.814 %, 0.018 mV, 2.7015 mW
     - 1.2043 us, 0.811 %, 0.024 mV, 2.7014 mW
     - 93 / 82 s
   * - model
     - +0.431 %, -97.1 dB
     - +0.430 %, -97.9 dB
     - 176 / 143 s

Every figure agrees to the digits that the README prints except three that sit at the
simulation's own floor: THD of the tone (2.1 dB apart at -90.5 dB), the model's THD (0.8 dB
apart at -97 dB, because its OTA fit comes from the transistors), and f-3dB (0.011 %
apart). To see where that floor lies, the tone and the sweep were rerun with the default
solver and ``.options reltol=1e-4`` instead of the default 1e-3 (``build/speed/
default_tone_tight`` and ``default_sweep_tight``, 506 and 757 s). The tone then read
0.5339 % and -105.3 dB, and the sweep -0.0020 dB, 0.99371 MHz and 38.992 dB. Both solvers
are therefore 13 to 15 dB pessimistic on THD and within 0.02 % of the tighter f-3dB, at the
default tolerance, and the difference between them is smaller than their common error.
The rows keep the default tolerance, which reads THD on the safe side.

The start-up row and its offset samples run on the core with its mode nets tied, since
the sequencer holds still in normal mode. The core and the top give the same start-up
time to 0.1 ns, and the core costs about 0.4 times the top's start-up run.

Sign-off cost
-------------

With KLU, the 206-transistor generator, the redrawn first integrator, the start-up row on
the core and j_uncrossed on function_tt, the clean-clone CI run of c5d8f03 took 831 s of
wall time on 8 cores and 91 CPU minutes (user and system time of ``make check`` and its
children). Of those, 88 minutes were ngspice analysis time, which ``.ci/run`` prints for
each bench (``python3 -m kelbiq.cost``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - tone (4 corners, 8 mismatch samples)
     - 12
     - 24.6
   * - sweep
     - 4
     - 13.4
   * - ratio (top)
     - 4
     - 12.9
   * - startup_top (top)
     - 4
     - 10.9
   * - startup (core, 4 corners, 8 mismatch samples)
     - 12
     - 9.4
   * - model (two transients a corner)
     - 4
     - 8.7
   * - f_extra_unit fault, model bench
     - 4
     - 5.6
   * - j_uncrossed fault, tone at tt
     - 1
     - 1.7
   * - loop and noise, models configuration
     - 8
     - 0.3
   * - loop, first integrator's configuration
     - 4
     - 0.5
   * - sequencer_power
     - 1
     - 0.3

The two runs of the top cost 2.7 to 3.2 CPU minutes each against about 0.8 for the core's
start-up, so the kit-cell sequencer is now most of what a top run costs.

Side by side on this machine, at tt, with all runs sharing the cores, the tone of commit
7b1ae22 (default solver, old generator) took 237 s of CPU against 122 s for c5d8f03, and
the start-up row's run took 360 s (the top, as then) against 51 s (the core). The same
machine gave these figures for each run of 7b1ae22 at tt in the solver pairs above: tone
235 s, sweep 325 s, start-up of the top 273 s, ratio 201 s and model 176 s. With its 12
tone, 4 sweep, 12 start-up, 8 ratio (four of them for j_uncrossed) and 8 model runs, the
old sign-off adds up to about 174 ngspice minutes here, about 178 with the rest of CI,
against the 223 CPU minutes measured for it on another machine. The new sign-off is
therefore about 51 % of the old one on the same machine, short of the 40 % aimed at, while
its wall time (831 s) is within the 18 minutes aimed at. The clean-clone CI run of 9c4484f, which
changed only the flow script's handling of an untimed slack and the documents, took 891 s
and 95 CPU minutes (92.7 of them ngspice), about 53 % of the old sign-off. The miss is
listed as ``ci_time`` in ``signoff/pending``.

Third-order mode
----------------

The clean-clone CI run of c2e74f4, with the third-order mode, took 2475 s of wall time on 8
cores and 254 CPU minutes, 253.6 of them ngspice analysis time:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - tone (4 corners, 8 mismatch samples)
     - 12
     - 56.3
   * - sweep
     - 4
     - 33.5
   * - startup_top (top)
     - 4
     - 28.1
   * - sweep3
     - 4
     - 25.0
   * - tone3
     - 4
     - 22.2
   * - ratio (top)
     - 4
     - 20.7
   * - startup (core, 4 corners, 8 mismatch samples)
     - 12
     - 19.9
   * - model (two transients a corner)
     - 8
     - 18.5
   * - f_extra_unit fault, model bench
     - 8
     - 12.6
   * - startup3
     - 4
     - 7.3
   * - a3_on_wrong_line fault, tone at tt
     - 1
     - 3.4
   * - j_uncrossed fault, tone at tt
     - 1
     - 3.0
   * - loop, noise and sequencer_power, models configuration
     - 9
     - 1.3
   * - loop, first integrator's configuration
     - 4
     - 1.7

Every bench of the second-order mode costs about twice what it did in the CI run of
c5d8f03 (a tone 4.7 CPU minutes a run against 2.0, a sweep 8.4 against 3.3), although its
time points hardly changed (25,962 against 25,493 for a tone at tt). Each point costs more
because the core now evaluates about 140 more transistors at every point: the section's 77,
the 32 of INT2's mode switches and 30 more in the phase generator. Two 3 us copies of the
tone at tt, run side by side (``build/mine/prof``, ``.options acct``), took 25,057 and
24,713 solver iterations with and without the section, and 42.7 and 32.7 s of CPU, so the
section alone adds about 30 % a point although it is off. Running eight jobs at once costs
each run more again: the single runs of the third-order tone at the locked corners took 252
to 285 s, and the same runs in CI 287 to 389 s.

The mode was held to what it needs: the mode change is read inside the third-order tone, the
mode's fault aims at function_tt (one run at tt), the section's four branches share one
right-plate node and its two switches on each side, and the test suite computes the
synthesis once a process (157 s of pytest down to 56 s). The sign-off still misses the 30
minutes budgeted for it, and ``signoff/pending`` lists the miss as ``ci_time``.

Some crossings ran far slower than the locked corners (``doc/crossings.rst``); CI runs no
crossing.

