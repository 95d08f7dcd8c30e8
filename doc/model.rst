Real-number model
=================

``model/kelbiq_model.sv`` steps the filter's charge equations once a phase, in real numbers,
with the capacitor units of the synthesis and an OTA whose gain and settling come from
transistor simulations at the same corner. It carries the records that are too long for
transistor simulation in CI: the 4096-point THD record and the response from 10 kHz to
5 MHz. Icarus Verilog runs it (``iverilog -g2012``).

Charge equations
----------------

Each integrator keeps the charge on its summing node across a phase. With the node at
``-e(v)``, where ``e(v) = v / gain(v)`` is the OTA's input error at output level ``v``, a
phase gives

::

    (feedback + damping) v_new + total e(v_new) = feedback v_old + held e(v_old) + charge

where ``held`` is the capacitance on the node before the phase (D, or B with the
unswitched I), ``total`` the capacitance while the phase lasts, ``damping`` a delay-free
branch from the stage's own output (only the section's Fs), and ``charge`` the other
branch terms of the polarity table in the architecture note ("Signal path"). Newton's
method solves it for ``v_new``. An integrating phase then ends short of its settled value by the
unsettled fraction of its step:

::

    v_end = v_old + (1 - u0 - u1 |step|) step,   step = v_new - v_old

The model evaluates, in this order:

- as phase 1 ends (falling clk edge): the step of I on v2 for the input's change, then INT1
  integrates ``-G x + C v2a`` and, in third-order mode, the section integrates; J and F
  sample ``x`` and ``v2a``; the mode controls are then captured and apply from the phase 2
  that follows, and ``out3`` takes v3;
- as phase 2 ends (rising clk edge): INT2 integrates ``-A v1 - F v2a - J x``, Q1 samples
  ``x``, and ``out`` takes v2.

The mode controls act as in the phase generator. A parked branch moves no charge and
leaves the node's capacitance.

.. list-table::
   :header-rows: 1

   * - Control
     - Effect while applied
   * - en_loop = 0
     - A, C and F parked, and every branch of the section, so v3 holds
   * - en_sig = 0
     - G and J parked
   * - rst = 1
     - v1 and v2 held at zero
   * - tsel = 1
     - ``test`` carries v1 (0.0 otherwise)
   * - order3 = 1
     - INT2 takes A3, F3, I3 and J3, and the section runs (v3 held at zero otherwise)

An open order3 (x or z) reads as second-order mode, so a testbench without the pin keeps
its normal mode.

The I step settles fully, since its charge stays on the node of an integrator that holds.
With an ideal OTA the model matches ``synth.charge_run`` and ``synth.h_syn`` to 1e-9
(``tests/test_model_sv.py``).

Parameter file
--------------

The model reads the file named by ``+params=PATH`` at time 0, one ``name value`` pair a
line, and stops on a missing, repeated, unknown or garbled entry.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - ``A B C D F G I J``
     - capacitor units in second-order mode
   * - ``A3 F3 I3 J3``
     - INT2's units in third-order mode (B, C, D and G do not change)
   * - ``Bs Fs P Q0 Q1``
     - section units
   * - ``intK_inverse_gain_N``, N = 0 to 4
     - ``1 / gain(v) = sum of k_N v^N`` for stage K (3 is the section), v the differential
       output in V
   * - ``intK_unsettled_0``, ``intK_unsettled_1``
     - unsettled fraction ``u0 + u1 |step|`` of stage K, step in V

``make build/model/ideal.params`` writes the synthesised units of both modes with an ideal
OTA (all other entries zero), which the sequencer's testbench uses. It stops when the
third-order set moves B, C, D or G, because the model keeps one value of each.

Block simulation and fit
------------------------

The model bench (``python3 -m kelbiq.model_bench bench``, bench ``model``) simulates the
whole core through the corner's header and cells, so the first integrator is its
extraction. The deck ``benches/model/blocks.sp`` holds en_loop low and en_sig high at the
real 10 MHz timing, so INT1 takes ``-G x`` and INT2 ``-J x`` every cycle and nothing closes
the loop. The operating point leaves both output common modes near vdd and the CMFB needs
about 2 us to bring them back, so rst holds both integrators for the first 25 cycles. A
held input staircase then walks v1 to +-0.77 V and v2 to +-0.45 V in 32 cycles (the I steps
at the turns carry v2 beyond 7/16 of v1), with steps of four sizes on each integrator.
The bench fails when either output common mode is more than 20 mV from vcm as the walk
starts.

- Gain: each integrator's output and summing node are read at the end of its hold phase
  (INT1 2 ns before the rising edge, INT2 at the falling edge). A fit of the node voltage to
  an offset plus ``v (k_0 + ... + k_4 v^4)`` gives the inverse gain, and the offset is
  dropped.
- Settling: the output at the clock edge that ends its integrating phase is set against
  its start and against its value at the end of the hold that follows. The error left,
  ``final - end``, is fitted as ``c + (u0 + u1 |step|) step``, and the constant ``c``,
  which is the charge injected as the switches open, is dropped. INT2 uses only the
  cycles in which the input does not step, because the I branch moves its hold value.

Charge that is still in flight as a phase ends is partly recovered in the hold phase that
follows, so the model, which keeps the whole shortfall, overstates the settling error a
little. At tt the fitted settling moves the model's -3 dB frequency by -0.04 % and the
finite gain by -0.10 %.

Agreement and THD
-----------------

The same command runs a 50-sample transistor record of the core in normal mode
(``benches/model/record.sp``, 8.25 us), with tones at 200 kHz, 0.8, 1.0 and 1.2 MHz stepping
4 ns after each rising edge and 30 settling periods. The model runs the same input. Both
records go through one function, which takes the gain 3.01 dB under the 200 kHz tone and
interpolates linearly in log frequency between the corner tones that straddle it, and
``f3db_err_pct`` is 100 (model / transistors - 1). ``thd_db`` is the model's THD
(harmonics 2 to 9) over 4096 samples of 223 cycles at 544.43 kHz and 0.8 Vppd output, after
400 settling samples.

The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``a0_intK_db``, ``amin_intK_db``
     - fitted gain of integrator K at zero output, and its least over +-0.7 V (INT1) or
       +-0.45 V (INT2)
   * - ``settle_intK``
     - fitted settled fraction of a 0.2 V (INT1) or 0.1 V (INT2) step
   * - ``thd_db``
     - model THD, row thd_model
   * - ``f3db_err_pct``, ``f3db_model_mhz``, ``f3db_tran_mhz``
     - agreement (row model_agree) and the two -3 dB frequencies
   * - ``cm_first_mv``
     - output common mode of the transistor record at its first sample, against vcm
   * - ``thd3_db``, ``f3db3_mhz``
     - model THD at out3 and the model's third-order -3 dB frequency (see "Third-order
       mode")
   * - ``spice_cpu_s``
     - CPU time of the two transient runs

The two transient runs (block deck 5.85 us, record 8.25 us) go side by side and took 9 to
12 minutes of CPU a corner on this host, most of it in ngspice.

Third-order mode
----------------

With order3 applied, INT2 switches to its third-order units and the section SEC integrates
in phase 1 on its own feedback Bs. Its charge equation is

::

    (Bs + Fs) v3_new = Bs v3_old + P v2a + Q0 x + Q1 x_late

where ``x_late`` is the input sampled by Q1 as the last phase 2 ended. P takes v2a, the
output that INT2 holds through phase 1. The section is stage 3 of the gain and settling
terms and solves its phase with the same Newton step, with Fs as the damping term. With an
ideal OTA out3 matches ``synth.charge_run`` with the third-order branches and
``synth.h_syn3`` to 1e-9, and out in second-order mode is unchanged bit for bit.

order3 is captured with the other controls as phase 1 ends, so the section takes no charge
in the phase 1 of the period in which order3 is first applied. Leaving third-order mode
returns v3 to zero at once.

The core has no section yet, so the bench fits no terms for it. Its OTA and CMFB are
INT2's cells and its load is similar, so ``int3_inverse_gain_N`` and ``int3_unsettled_N``
are copies of INT2's fitted terms. Note that its feedback factor in phase 1 is lower than
INT2's in phase 2 (31/91 against 31/73), so the copy is likely to understate its
settling error. At tt the section's terms matter little to the record. With the section's
inverse gain doubled, ``thd3_db`` moves from -98.2 to -96.7 dB, with it ten times larger
to -89.3 dB, and with both unsettled terms ten times larger to -97.3 dB.

The bench runs two records with order3 applied, both through the fitted parameter file.

- THD: 4096 samples of 223 cycles at 544.43 kHz after 400 settling samples, scaled to
  0.8 Vppd at out3 by the synthesised H3(z), the tone and level of thd_model. ``thd3_db``
  takes harmonics 2 to 9.
- Corner: 1000 samples after 400 settling samples, with a tone at 100 kHz and eleven tones
  10 kHz apart from 0.95 to 1.05 MHz, scaled so that v1, v2 and v3 stay within 0.4 V.
  ``f3db3_mhz`` is taken as for ``f3db_model_mhz``, 3.01 dB under the 100 kHz tone.

The two records add about 2 s of Icarus CPU a corner and no transistor run. With an ideal
OTA they give -327 dB and 0.99897 MHz (the synthesis gives 0.99899 MHz).

The figures below were made by fitting again the block data of one model bench run a
corner on the core without the section (``--samples 0``) and running the model records.
Those runs are not kept. A whole run of the bench at tt on the same core gave the same
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``thd_db`` of the same fit (dB)
     - -97.3
     - -106.4
     - -90.3
     - -97.8
   * - ``thd3_db`` (dB)
     - -98.2
     - -105.6
     - -94.1
     - -99.6
   * - ``f3db3_mhz`` (MHz)
     - 0.9981
     - 0.9980
     - 0.9979
     - 0.9981

Results
-------

The model bench of the clean-clone CI run of c2e74f4, at each locked corner, with the drawn
first integrator's extraction in the core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - INT1 gain at zero, least over +-0.7 V (dB)
     - 71.1, 70.6
     - 70.4, 70.4
     - 69.5, 68.5
     - 71.1, 70.6
   * - INT2 gain at zero, least over +-0.45 V (dB)
     - 70.5, 70.3
     - 69.7, 69.7
     - 69.2, 68.8
     - 70.6, 70.4
   * - INT1 and INT2 settled fraction of a 0.2 V and a 0.1 V step
     - 1, 1
     - 1, 0.999996
     - 1, 0.999987
     - 1, 1
   * - -3 dB frequency, model / transistors (MHz)
     - 0.9974 / 0.9962
     - 0.9973 / 0.9968
     - 0.9972 / 0.9963
     - 0.9974 / 0.9957
   * - model_agree, ``f3db_err_pct`` (%)
     - +0.12
     - +0.05
     - +0.09
     - +0.17
   * - thd_model, ``thd_db`` (dB)
     - -97.0
     - -105.0
     - -90.6
     - -97.3
   * - thd3_model, ``thd3_db`` (dB)
     - -98.0
     - -106.7
     - -95.0
     - -99.1
   * - third-order -3 dB frequency of the model, ``f3db3_mhz`` (MHz)
     - 0.9981
     - 0.9980
     - 0.9979
     - 0.9981

The model reads high by 0.05 to 0.17 %. Its capacitors are the unit counts, while the drawn
first integrator reads its G/D ratio 0.22 to 0.30 % low (ratio_int1 in the README).

The model's THD holds only the OTA's gain against level and its settling against step.
Signal-dependent charge injection and switch resistance are not in it, so it reads well
below the transistor tone bench (-79.7 dB at ss_cold in the same run).

Planted fault
-------------

``tests/faults/f_extra_unit.patch`` draws the F units that only the second-order mode
connects with 4 units a side instead of 3, so F has 19 units instead of 18 in that mode.
The transistors' -3 dB frequency falls by about 5 % while the model, which takes its
capacitors from the synthesis, stays, so model_agree fails. In the fault check of the
clean-clone CI run of c2e74f4 model_agree read +5.14 to +5.25 % against its limit of 2 %.

A fault in the bias was tried first and did not serve. With the vcn diode drawn longer
than its 1 um, vcn sits high and the NMOS cascodes of both OTAs leave saturation when an
output falls below about vcm. The model followed the transistors on the -3 dB frequency
and its THD stayed under the row:

.. list-table::
   :header-rows: 1

   * - vcn diode length
     - Corner
     - INT1 gain at zero, least (dB)
     - thd_model (dB)
     - model_agree (%)
   * - 4 um
     - ss_cold
     - 70.6, 70.1
     - -95.4
     - +0.35
   * - 4 um
     - ss_hot
     - 73.2, 58.9
     - -65.5
     - +0.38
   * - 6 um
     - ss_hot
     - 59.4, 53.9
     - -61.3
     - +0.43
   * - 10 um
     - ff_hot
     - 51.5, 51.5
     - -66.1
     - +0.64

These runs were made on scratch copies of the tree and are not kept.

Datasheet files
---------------

``python3 -m kelbiq.model_bench datasheet PARAMS FOLDER`` writes ``response.csv`` (model
magnitude and phase at 100 log-spaced tones from 10 kHz to 5 MHz, beside the synthesised
H(z)) and ``spectrum.csv`` (the THD record's spectrum in dB re 1 V) from one parameter
file. ``make model`` runs the bench at the four corners and writes both files to
``build/model/CORNER/``.
