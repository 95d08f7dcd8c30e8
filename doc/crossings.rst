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
     - **10.1**
     - 1.27
     - 1.36
     - 1.01

Every block works at every crossing but one: the start-up at ff_cold takes 10.1 us
against the start-up row's 5 us. It is listed in ``signoff/pending`` as
``crossing_startup`` and has not been mended.

Not run:

- The loop bench at the crossings gave no figure in this run, because it still held the
  transistor phase generator, whose latches came out wrong (see
  ``doc/failures/frozen_latches_lost.rst``). It has not been run again on the DC-line
  fixture.
- The tone bench at the worst crossing.
- The mismatch spread of the loop margin and the two ratio readings over the 8 seeds.
