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

The top's start-up with tmode open and the ratio bench, both with the kit-cell sequencer
and the drawn first integrator extracted, ran once at the two fast crossings (``signoff sim
benches/blocks/top.toml startup_top ratio``, run folders ``build/crossings_top_ff_cold``
and ``build/crossings_top_ff_hot_low``). The design was that of commit c5d8f03, with the
206-transistor phase generator and the first integrator as redrawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - ff_hot_low
     - Row
   * - start-up of both common modes (us)
     - 1.306
     - 1.304
     - at most 5
   * - tone after power-up against H(z)
     - 0.361 %
     - 0.420 %
     - startup_function, at most 5 %
   * - open tmode, highest level once the supply is up
     - 6.5 mV
     - 10.8 mV
     -
   * - supply power of the top over the tone
     - 2.863 mW
     - 2.581 mW
     -
   * - ratio_int1, G/D from the test-mode reading
     - -0.270 %
     - -0.304 %
     - within 1 %
   * - ratio_int2, J/B from the test-mode reading
     - +0.209 %
     - +0.094 %
     - within 1 %

Both cases meet every row with wide margins. ss_rc_low and ff_rc_high were not run on
the top.
