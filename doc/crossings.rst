Crossings
=========

The blocks' shortest benches were run once, outside CI, at the four crossings that the
specification's ranges allow beyond the locked corners. All figures come from one run of
``make crossings JOBS=2`` (``benches/blocks/blocks.toml``) on the schematic, with the first
integrator's estimated wire loads, before its layout key was set.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ff_cold
     - ff, 1.9 V, -40 C, resistors and capacitors low
   * - ff_hot_low
     - ff, 1.7 V, 85 C, low
   * - ss_rc_low
     - ss, 1.7 V, 85 C, low
   * - ff_rc_high
     - ff, 1.9 V, 85 C, high

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - phase non-overlap (ns), at least 1
     - 1.43
     - 2.08
     - 2.64
     - 1.72
   * - shortest phase (ns), at least 45
     - 47.9
     - 47.0
     - 46.3
     - 47.6
   * - slowest phase edge (ns), at most 0.5
     - 0.24
     - 0.30
     - 0.34
     - 0.27
   * - OTA phase margin, reset / hold / integrate (deg)
     - 65.7 / 72.6 / 83.7
     - 68.2 / 74.5 / 84.4
     - 68.2 / 74.6 / 84.5
     - 71.3 / 76.2 / 85.0
   * - OTA gain, integrating (dB)
     - 71.3
     - 69.7
     - 69.4
     - 70.8
   * - OTA step settling (ns)
     - 21.5
     - 26.4
     - 27.2
     - 30.9
   * - signal switch R_on C over the swing (ns), at most 1.5
     - 0.35
     - 0.48
     - 0.73
     - 0.39
   * - start-up of both common modes (us), at most 5
     - 10.1 (1.40 with the fix below)
     - 1.27
     - 1.36
     - 1.01

The slow and cold case of the specification's ranges is the locked corner ss_cold (ss,
1.7 V, -40 C, passives high), so it has no crossing of its own.

Every block works at every crossing. The start-up figure at ff_cold (10.1 us in this run,
5.10 us in a later 8.05 us run) was a measurement fault, not a slow loop; see below.

Start-up at ff_cold
-------------------

The start-up bench was rerun at ff_cold with the bias lines, both integrators' common
modes, the CMFB's inner nodes and the phase lines saved (``build/xing/startup_probe``).
The bias lines settle by 1.1 us. During the ramp the fold and cascode PMOS are in triode
and the sinks barely conduct, so the outputs rise to 1.83 V and the CMFB's hold
capacitor charges to 1.24 V. From 1.5 us every OTA device is saturated, and the output
common-mode error then falls by 2/3 every period (620, 415, 276 mV and on to 19 mV
at 2.2 us), which is the CMFB's 1:2 ratio of sampling to hold capacitance. That is the
same start-up as at the locked corners.

What the measurement caught was the vcm pin itself. At each rise of phase 2 the switches
that take plates to vcm push about 150 fC into it, and with only the bench's 50 ohm and
100 fF behind it the pin jumps by about 33 mV for 0.1 ns. At ff_cold that edge falls on
the 1 ns grid of the record, and the measurement judged each common mode against the
kicked pin, so the last caught kick set the figure. The bench now judges the common
modes against the vcm source ahead of its 50 ohm (``doc/failures/startup_vcm_kick.rst``).
A rerun at ff_cold on the schematic (``build/xing/startup_ff_cold_ref``) gave
1.40 us.

A circuit fix was also tried once, 5.9 pF of MIM decoupling from vcm to vss in the core
(about 3,000 um2, patched copy under ``build/xing/startup_fix``). The kick fell to 14 mV
and the old measurement read 1.31 us. It was not adopted; the pin's decoupling is left
to the integrator of the part.

Tone at the worst crossing
--------------------------

The block benches put ff_cold lowest in phase margin and start-up, so the tone bench ran
there once, on the schematic (``build/xing/tone_ff_cold``):

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - Row
   * - tone error against H(z)
     - 0.133 %
     - at most 5 %
   * - THD
     - -84.1 dB
     - at most -60 dB
   * - gain at 546.875 kHz
     - -0.320 dB
     -
   * - supply power
     - 2.87 mW
     - at most 7.2 mW at tt

Loop at the crossings
---------------------

The loop bench ran at each crossing on the schematic (``signoff sim
benches/blocks/blocks.toml loop``), once with the switch states set by DC phase lines
(run folders ``build/v1/before_loop_CROSSING``) and once with the transistor phase
generator held in each state (``build/v1/after_loop_CROSSING``). Both gave the same
margins to within 0.02 degree. The least phase margin over both OTAs, every
switch state, differential and common mode:

.. list-table::
   :header-rows: 1

   * - Crossing
     - ff_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - OTA phase margin (deg), at least 60
     - 72.7
     - 75.8
     - 76.4
     - 79.2

Every state's gate check passed, the latch keepers carried at most 8.2 nA, and every
output common mode sat within 5 mV of vcm.

Mismatch spread at typical
--------------------------

The loop bench and the ratio bench ran once over the sign-off's 8 fixed-seed mismatch
samples at tt, with the extracted first integrator in the core
(one ``signoff sim`` of ``benches/blocks/mismatch.toml`` into ``build/xing/mismatch``;
``make mismatch`` repeats it).
The loop bench then still set the switch states with DC phase lines.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Standard deviation
     - Least
     - Most
   * - OTA phase margin (deg)
     - 74.64
     - 0.54
     - 73.78
     - 75.49
   * - ratio_int1 reading (%)
     - -0.511
     - 0.020
     - -0.536
     - -0.478
   * - ratio_int2 reading (%)
     - +0.073
     - 0.015
     - +0.050
     - +0.097

The least margin is the first OTA in its reset state in every sample. The first
integrator's reading sits at -0.5 % in every sample with little spread, so it is a fixed
error of the drawn array and its wiring, not mismatch. On the schematic it read -0.11 %.

The top at the crossings
------------------------

The top's start-up with tmode and order3 open and the ratio bench, both with the kit-cell
sequencer and the drawn first integrator extracted, ran once at the two fast crossings
(``signoff sim benches/blocks/top.toml startup_top ratio``, run folder
``build/crossings_top``). The design was that of commit c2e74f4, with the section and the
order3 pin.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - ff_hot_low
     - Row
   * - start-up of both common modes (us)
     - 1.307
     - 1.304
     - at most 5
   * - tone after power-up against H(z)
     - 0.374 %
     - 0.436 %
     - startup_function, at most 5 %
   * - open tmode, highest level once the supply is up
     - 6.6 mV
     - 10.7 mV
     -
   * - open order3, highest level once the supply is up
     - 5.0 mV
     - 9.2 mV
     -
   * - supply power of the top over the tone
     - 2.876 mW
     - 2.590 mW
     -
   * - ratio_int1, G/D from the test-mode reading
     - -0.279 %
     - -0.309 %
     - within 1 %
   * - ratio_int2, J/B from the test-mode reading
     - +0.120 %
     - +0.015 %
     - within 1 %

Both cases meet every row with wide margins. ss_rc_low and ff_rc_high were not run on
the top.

Third-order mode at the crossings
---------------------------------

The third-order tone, sweep and start-up and the loop bench in both orders ran once at the
four crossings, on the schematic of every block, the first integrator included (one run of
``make crossings JOBS=7`` into ``build/crossings``, the design of commit c2e74f4).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - Row
   * - tone at out3 against H3(z) (%)
     - not finished
     - 0.198
     - 0.201
     - 0.165
     - function3, at most 5
   * - THD at out3, 0.8 Vppd (dB)
     - not finished
     - -89.1
     - -91.7
     - -98.7
     - thd3, at most -60
   * - periods from the mode lines' change to 1 % of the settled tone
     - not finished
     - 11
     - 11
     - 11
     - mode_change, at most 40
   * - gain at 100 kHz (dB)
     - -0.012
     - -0.013
     - -0.018
     - -0.014
     - gain3_100k, within 0.3
   * - -3 dB frequency (MHz)
     - 0.9976
     - 0.9973
     - 0.9976
     - 0.9975
     - f3db3, 0.97 to 1.03
   * - loss at 4 MHz (dB)
     - 68.5
     - 68.7
     - 68.4
     - 68.6
     - atten3_4m, at least 50
   * - start-up in third-order mode (us)
     - 1.41
     - 1.41
     - 1.41
     - 1.20
     - startup3, at most 5
   * - tone at out3 after power-up against H3(z) (%)
     - 0.277
     - 0.377
     - 0.334
     - 0.321
     - startup3_function, at most 5
   * - OTA phase margin, least over every OTA and state of both orders (deg)
     - 68.5
     - 70.7
     - 70.8
     - 72.9
     - ota_pm, at least 60
   * - the same over the second-order states alone (deg)
     - 74.4
     - 78.2
     - 79.9
     - 80.4
     -

The least margin at every crossing is the section's OTA holding in phase 2, where Bs alone
closes its loop. The second-order start-up at the crossings read 1.31, 1.31, 1.36 and
1.11 us in the same run.

The third-order tone at ff_cold did not finish: signoff stopped it at its 60-minute
time-out, after 56 CPU minutes, so that crossing has no tone3 figures. Several other runs of
the fast crossings also cost far more CPU than the same benches at the locked corners: the
third-order tone took 564 s at ff_hot_low and 1271 s at ff_rc_high, against 244 s at
ss_rc_low, and the sweep 1208 s at ff_hot_low and 2315 s at ff_rc_high, against 293 s at
ss_rc_low and 489 s at ff_cold. At the locked corners, with the drawn first integrator
extracted, the same benches took 252 to 285 s (tone3) and 306 to 489 s (sweep3) in
single ``signoff sim`` runs. A 4 us copy of the tone at ff_cold (schematic first integrator, as in
this run) needed 1.7 times the solver iterations of a copy at ff_hot with the drawn first
integrator extracted (56,472 against 32,944, ``.options acct``), with 15 % more time
points, so the solver works harder there, and the run's cost grows with its length. The cause was not found. The figures of the runs that finished stay close to those
at the locked corners.

