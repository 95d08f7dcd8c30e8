Design review
=============

The plan was reviewed before any circuit work by reviewers who got only the
specification and the plan. They worked concrete cases by hand and with short
numeric models, and ran no circuit simulation. A second reading of the plan
against the specification added S1 to S4, a review of the first whole filter
added V1 to V3, a review of the layout plan added W1 to W4, and a review of the
plan for the sequencer, the top and the model added X1 to X6, a review of the
drawn first integrator, the sequencer, the top and the model as built added Y1 to Y13, a
review of the third-order plan added T1 to T5, and a review of the third-order mode as
built added Z1 to Z4. D1 is a fault in the documents' pin timing. Each row gives
the failing case, how much it matters, what was changed, and the test or run that covers it now. Where
the covering part is not built yet, the row names that part and the pending
list carries it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With I and J uncrossed the branches give +J x and -I dx. The unit set
       then peaks by 1.2 dB at 1.64 MHz, loses only 12.5 dB at 4 MHz, and
       ratio_int2 reads -200 %.
     - serious
     - I and J are crossed. The synthesis derives every branch's polarity and
       writes it beside the unit counts, and the integrators are wired from it.
     - ``tests/test_synth.py`` (charge-level simulation of the polarity table,
       and one failing case per flipped branch); the planted fault
       ``tests/faults/j_uncrossed.patch`` against function_tt (59.6 % in
       the fault check of the clean-clone CI run of c5d8f03; -199.7 % on
       ratio_int2 when it was aimed there)
   * - R2
     - In the loop bench the frozen switches leave summing nodes and the CMFB
       control net on capacitors only, so gmin sets them and an output can sit
       at a rail. A probe inside the OTA never opens the CMFB loop.
     - serious
     - The CMFB is its own cell and senses the network side of the output. A
       balanced Tian probe sits between each OTA output and its network side,
       and opens the differential and common-mode loops. Only the loop and
       noise decks add 1 GOhm DC paths, and the loop deck prints the output
       common mode of the operating point.
     - ``benches/loop.sp``
   * - R3
     - An OTA designed for 60 degrees at beta 0.9 into 1.5 pF keeps only 51 to
       55 degrees while the first integrator holds (about 1.0 pF) and about 33
       degrees in reset (beta 1, about 0.4 pF).
     - serious
     - 60 degrees (65 degrees by design) in every state down to beta 1 into the
       lightest load. The OTA carries a fixed output capacitor that bounds the
       lightest load.
     - ``benches/loop.sp`` (integrate, hold, reset and test hold of both OTAs)
   * - R4
     - Parking A, C and F with both plates at vcm leaves the first integrator
       at beta 0.91 into about 0.4 pF in every accumulate hold, about 30
       degrees of margin, just where the ratios are read.
     - serious
     - A parked branch keeps its left plate on its source and puts only its
       right plate at vcm, so every OTA keeps its normal load. The phase
       generator makes this from en_sig and en_loop.
     - ``benches/loop.sp`` test-hold state; ``benches/ratio.sp``
   * - R5
     - At ss, -40 C and vcm = 0.85 V a standard nfet_01v8 pair leaves 0.10 to
       0.15 V for its tail, and a standard vcm-side switch keeps almost no
       overdrive.
     - serious
     - The input pair and the NMOS of every vcm-side and summing-node switch
       are nfet_01v8_lvt. The signal-side switches, which pass v1, v2 and the
       input across mid-rail, turned out to need lvt devices too (both NMOS and
       PMOS), see ``doc/failures/signal_switch_cold.rst``.
     - ``benches/blocks/ota_ac.sp`` prints the tail Vds and
       ``benches/blocks/tg_ron.sp`` the switch resistance; both were run at
       tt, ss at -40 C and 1.7 V, and ff at 85 C and 1.9 V, outside CI
   * - R6
     - About 780 us of transient at about 35 s per us, with the kit-cell
       sequencer in every bench, would take about an hour on 8 cores.
     - serious
     - Normal-mode benches use the core with its mode nets tied, the sweep is
       one 200-sample multi-tone record, and the planted fault aims at the
       short tone row at one corner.
     - ``.ci/run`` prints its run time; ``doc/simulation_speed.rst``
   * - R7
     - A model with one gain and one settled fraction is linear, so its THD
       sits at the numerical floor and model_agree passes whatever it is fed.
     - serious
     - The model takes gain against output level and settled fraction against
       step size from block simulations and applies both every sample.
     - the model bench (``kelbiq/model_bench.py``, ``doc/model.rst``): gain
       and settled fraction fitted at each corner, applied every sample;
       ``tests/test_model_sv.py`` and ``tests/test_model_measure.py``
   * - R8
     - Both OTAs settle together. Two 6.4 ns poles leave 0.81 % after 44 ns,
       1.0 % with the switch pole.
     - moderate
     - beta times GBW of at least 35 MHz for each OTA in both phases at ss_hot
       with high capacitors, and the settled fraction is measured with the real
       switches.
     - tone and sweep benches at every corner; the model bench's block
       simulation, which prints each integrator's settled fraction
   * - R9
     - The tone record began after 3 us although the start-up row allows 5 us
       and the filter needs about 2.9 us more.
     - moderate
     - At least 8 us of settling before the record, and the measurement
       rejects a record whose output common mode at its first sample is more
       than 20 mV from vcm.
     - ``tests/test_measure.py`` (unsettled record fails)
   * - R10
     - "Design ratio" was open, and 0.5194 against 16/31 already spends
       0.64 % of the 1 % before the circuit adds -0.28 % at N = 16.
     - moderate
     - The design ratio is the unit-count ratio (16/31 and 7/31), N = 8, and
       the levels are +/-0.12 V so the first integrator stays within
       +/-0.25 V a side.
     - ``benches/ratio.sp``, ``kelbiq/measure.py``
   * - R11
     - With the new level arriving one cycle into accumulation, G and J take
       the old level once and I adds I/B times the step to v2, so ratio_int2
       reads about -10 %.
     - moderate
     - tlvl changes at reset entry; the tester stops the clock, sets the level
       and restarts it. The bench does the same with a realistic delay.
     - ``benches/ratio.sp`` (the clock-stopped case at ff_hot runs with the
       corners)
   * - R12
     - Power-up with tmode high leaves the sequencer in an unknown state, and a
       board that leaves tmode open can release it mid-operation.
     - moderate
     - Weak pull-down on tmode, tmode low at power-up, unused states return to
       idle.
     - ``rtl/sequencer_reset_tb.sv`` (power-up with tmode high and low),
       ``rtl/sequencer_tb.sv`` (unused codes, tmode low in every state), and
       the top's start-up bench with tmode open
   * - S1
     - At DC the CMFB capacitors are open, so with 1 GOhm from the control net
       to its bias alone the output common mode rests on matching branch
       currents to a few nA. Once the first integrator is drawn, its control
       net and summing nodes are inner nets the deck cannot reach.
     - serious
     - Both integrators bring out cmc and their summing nodes as pins. The loop
       and noise decks feed cmc from both network outputs through 1 GOhm each
       plus a DC shift of vbias - vcm, which closes a DC common-mode loop.
     - ``benches/loop.sp`` prints the operating point's output common modes
   * - S2
     - No pin tells when phase 2 ends. A receiver that steps the input on the
       wrong clock edge moves G and J to the previous sample and the I step
       into phase 2, and the loss at 4 MHz falls to about 10 dB. Benches timed
       from phase 2 pass either way.
     - serious
     - The pin table states that the rising clk edge ends phase 2, with the
       input-change and output-valid windows relative to that edge at the pin.
       The stimulus steps the input at the early edge of the input window and
       the measurement samples the output at the early edge of the output
       window, both timed from clk at the pin.
     - ``kelbiq/measure.py`` (sampling from the clk column),
       ``tests/test_measure.py``, tone and sweep benches
   * - S3
     - The whole top is never simulated in normal mode, so a missing tmode
       pull-down or an idle en_loop of the wrong polarity parks A, C and F and
       still passes every tied-core bench.
     - serious
     - A start-up bench on the top with the kit-cell sequencer and tmode left
       open, followed by a short tone compared with H(z).
     - ``benches/startup_top.sp`` on ``spice/kelbiq.spice`` with the row
       startup_function. Trial copies outside CI without the pull-down and
       with en_loop held low read 101 % and 149 % at tt.
   * - S4
     - gain_100k, ota_pm and model_agree are required on extracted circuits,
       but the models configuration judges schematics, so a 62 degree
       schematic OTA that extracts at 56 degrees would pass.
     - serious
     - A configuration of kind analog for the drawn first integrator, holding
       gain_100k, ota_pm and model_agree to the same limits with the extracted
       cell in the core. These rows stay pending until it passes.
     - ``signoff/int1.toml`` (ota_pm on the extracted cell alone) and
       ``signoff/kelbiq.toml``, whose benches all run the extracted first
       integrator, the model bench among them

   * - V1
     - The loop and noise benches set every switch gate with a behavioural
       source, so a phase generator that parks the wrong branch in test hold
       would still pass ota_pm.
     - moderate
     - The loop and noise benches now hold the transistor phase generator
       static in each state, with clk through 50 Ohm and the mode nets through
       500 Ohm. Nodesets could not set its retiming latches, because every
       operating point of this fixture needs gmin stepping from 1 mS, where no
       latch holds (stepping from 10 nS or 1 uS failed in most states, even
       with DC phase lines). Each latch's storage node is therefore tied
       through 5 kOhm to the rail that the state needs, as a DC aid. The wrong
       state stops being a DC solution below 10 to 30 kOhm, depending on the
       corner, as a transient started in the wrong state showed at the four
       corners and three crossings (ff_rc_high has the transistors of
       ff_hot and was not run). With 1 MOhm keepers the phase 2 state came out
       wrong at ff_cold, and the gate check failed the row. In the right state
       the keepers carry at most 8.2 nA (ff_hot). The measurement fails a
       state whose gates are off their rails or whose keepers carry more than
       100 nA. The earlier attempt is in the failure note "Frozen phase
       generator lost its latch states".
     - ``benches/loop.sp`` and ``benches/noise.sp``, with the gate and keeper
       checks in ``kelbiq/measure.py`` (``tests/test_loop.py``,
       ``tests/test_measure_noise.py``). Run once each with ``signoff sim``:
       loop at the four corners and the four crossings, noise at the four
       corners, and loop in the first-integrator configuration at the four
       corners. Every state was right, and ota_pm moved by less than 0.1
       degree from the DC-line fixture. The mismatch samples and a whole
       ``signoff run`` were not run.
   * - V2
     - The noise estimate spread each phase's sampled noise flat over 0 to
       fs/2 and kept 20 %, although noise left on v1 is shaped lowpass by the
       filter's loop.
     - moderate
     - Each phase's .noise now gives the differential variance left on the
       integrating OTA's output and across every capacitor that the next
       phase dumps into the other integrator. The measurement scales them to
       v1 and v2 and shapes them by the noise transfer of the charge
       equations (``synth.noise_transfer``) before integrating 10 kHz to
       1 MHz. It also prints the hand kT/C figure for 50 fF units.
     - ``tests/test_measure_noise.py`` (whole-band energy against a
       hand-stepped impulse response, both orders, missing and garbled
       input); the noise bench (stretch row)
   * - V3
     - The block benches named the kit by an absolute path and bypassed the
       corner set-up.
     - minor
     - They run through ``signoff sim`` with ``benches/blocks/blocks.toml``
       (the four locked corners and four crossings, no rows), from
       ``make blocks`` and ``make crossings``.
     - the crossings run in ``doc/crossings.rst``
   * - W1
     - LVS of int1 alone stops on undefined leaf cells, and listing the leaves
       as cells would leave INT2's benches without layout.
     - serious
     - int1 is the only cell of ``signoff/int1.toml``, with a list as its
       schematic. The loop deck includes the second integrator's leaves
       itself.
     - ``signoff run signoff/int1.toml``
   * - W2
     - The extracted first integrator can push CI past 30 minutes.
     - serious
     - Partly fixed. The models configuration simulates Magic's extraction
       with each transistor's fingers joined (1.15 times the schematic's cost
       instead of 1.7 times), the records were shortened against runs of the
       old length, the two configurations run side by side and the circuit
       fault reruns the ratio bench. The clean-clone CI run still took 2984 s
       on 8 cores, because this machine runs ngspice about 2.3 times slower
       than the machine of the earlier 1644 s run. CI prints its wall and CPU
       time.
     - ``doc/simulation_speed.rst``
   * - W3
     - A 6.5 um MIM pitch leaves no room for an isolated bottom plate's via2.
     - minor
     - The array pitch is 6.5 um in x and 8 um in y, and each unit's via2
       lands in the 8 um direction; neighbouring dummies share one metal3
       plate.
     - drc of int1
   * - W4
     - The schematic column loses INT1's wire loads once the cell is drawn.
     - minor
     - The README's schematic column names the run made before the wire loads
       were removed.
     - README results table
   * - X1
     - The block bench holds the loop open, so v2 follows 0.125 v1(n) plus
       0.3125 v1(n-1) and reaches only 0.34 V while v1 reaches 0.77 V. The
       THD record drives the second OTA to 0.40 V, beyond the fitted data.
     - moderate
     - None needed for the bench as built. The I steps at the staircase's
       turns carry v2 further, and ``blocks.dat`` of the tt model run reaches
       +-0.479 V on v2 and +-0.83 V on v1, beyond the 0.40 V of the THD record.
     - the model bench; the range was read from one run at tt only
   * - X2
     - model.f3db_err_pct cannot see a wrong hand-off. A model with no gain
       and no settling error reads 0.32 % against a 66 dB circuit, and one
       with a gain ten times too low 1.4 %, both inside 2 %.
     - moderate
     - None. The specification defines the agreement on the -3 dB frequency.
       The bench prints each integrator's fitted gain and settled fraction at
       every corner beside the figure, and the planted fault
       (``tests/faults/f_extra_unit.patch``) shows that the comparison catches
       a capacitor the model does not know.
     - the model bench's printed fits; the f_extra_unit fault (+5.5 % at tt)
   * - X3
     - The settled fraction is read as a voltage against the end of the next
       hold, which counts charge still in flight that the hold recovers. It
       overstates the loss about 2 to 4 times against normal mode, and an
       input step moves INT2's hold value through I.
     - moderate
     - INT2 uses only cycles in which the input does not step. The
       overstatement stays, and is bounded: the fitted settling moves the
       model's -3 dB frequency by -0.04 % at tt, so four times that is 0.16 %
       of the 2 % allowed.
     - ``doc/model.rst``; the model bench
   * - X4
     - CI was already 353 CPU minutes. The model bench adds about 9 to 12 CPU
       minutes a corner, and its planted fault four more runs, about 430 CPU
       minutes in all, near an hour of wall time.
     - moderate
     - The sequencer netlist carries only the kit cells it uses. The model's
       transistor record is 8.25 us instead of the sweep's 24.5 us. The CI
       time stays an unmet aim in ``signoff/pending``.
     - ``.ci/run`` prints wall and CPU time
   * - X5
     - A start-up record that begins before the start-up time the row allows
       (5 us) cannot measure it, and even-order distortion adds a DC term to
       the offset as large as the second harmonic (0.4 mV at -60 dBc).
     - minor
     - The start-up time is read from the whole transient, as the last exit
       of either common mode from its 20 mV band up to 7.35 us, so a start-up
       near the row's 5 us still reads. It would then overlap the tone record
       (4.05 to 7.25 us) and fail startup_function, which errs on the safe
       side. The tone is 0.4 Vppd at the output, half the THD level, so a
       second harmonic at the -84 dB of the worst tone corner puts about
       0.01 mV on the offset.
     - ``tests/test_measure_startup.py``; the start-up bench
   * - X6
     - The stock flow's yosys re-encodes the state one-hot, so the unused
       codes vanish and a forced all-zero state ends in DONE, not IDLE.
     - minor
     - The state register carries ``fsm_encoding = "none"``, and the top's
       netlist is synthesised with ``-nofsm``.
     - ``rtl/sequencer_tb.sv`` deposits codes 5 to 7 into the RTL; a
       gate-level run of the routed netlist was made once outside CI without
       the unused-code cases

   * - Y1
     - OpenSTA gives an unclocked register an infinite slack (1e39) and only
       a warning, so a clock created on a port that does not exist passed
       flow_setup and flow_hold.
     - serious
     - ``flow/corners.tcl`` counts register data, set and reset pins without
       a finite setup or recovery slack (constant pins skipped) and writes
       the clock period that STA read. ``flow/run.sh`` reports the slack as
       minus one period where any endpoint is unconstrained or a slack is
       longer than the period.
     - the planted fault ``tests/faults/clock_port_renamed.patch`` against
       flow_setup; a patched copy reported 25 unconstrained endpoints and
       -100 ns of setup and hold slack, and the unpatched flow reads 0
       endpoints, 4.92 ns and 0.155 ns (``bash flow/run.sh``)
   * - Y2
     - The reset switch was a full tg_sig (2.9 fF of strips across D) and
       summing-node stripes ran under the v1 track (2.1 fF), so the drawn
       G/D read -0.40 % (p) and -0.46 % (n) low.
     - moderate
     - The reset switch is a lone lvt NMOS of W 1 um, and v1 reaches the
       reset and test switches over the device side of the right bank.
     - ratio_int1 at tt, drawn -0.252 % against -0.112 % on the schematic
       (``signoff sim`` runs, ``--samples 0``), a difference of 0.140 %;
       the CI run for every corner
   * - Y3
     - The riser order broke the mirror: sump to v1n 23.2 fF against sumn
       to v1p 22.3 fF.
     - minor
     - The v1 risers moved 3 um left with a vss riser between them and the
       summing risers.
     - the coupling table in the README's Layout section, 22.21 and 22.22 fF
       from ``signoff extract``
   * - Y4
     - Each inner top-plate track lay over the other half's bottom track.
     - minor
     - The inner and outer metal2 heights of the bottom-plate tracks swapped
       together with their via2.
     - the same table (G wiring 34.61 fF in both halves)
   * - Y5
     - The join from each OTA output to v1 was neither drawn nor estimated.
     - minor
     - Not drawn, because the loop bench opens that join to measure ota_pm.
       The core and the loop fixture carry 18 fF on each of v1p and v1n, the
       capacitance Magic extracted for a trial 120 um route drawn over the
       cell. The fixture got it after the CI run of 9c4484f, which moved
       ota_pm at tt from 78.153 to 78.168 deg in a ``signoff sim`` run.
     - LVS of int1 in ``signoff/int1.toml``; the wire estimate in
       ``spice/kelbiq_core.spice`` and ``benches/frozen.inc``
   * - Y6
     - The sequencer clears its mode lines asynchronously when tmode falls,
       and a fall in the 0.6 ns after a falling clk edge can leave a runt on
       a switch line.
     - minor
     - The clear stays asynchronous, because only that returns the part to
       normal mode with the clock stopped at either level. The test
       procedure in the datasheet stops clk before tmode falls.
     - ``rtl/sequencer_tb.sv``: in every cycle of the sequence, with clk
       stopped high and stopped low and tmode falling at each quarter period
       of the stop, the lines must be in normal mode at once and stay there
       when clk restarts; any other mode-line change must follow a rising
       clk edge within 1 ns (logic_bench)
   * - Y7
     - A swapped or lost gain in the fit's hand-off to the model moved
       neither model_agree nor thd_model.
     - minor
     - A known-answer test with 50 dB on the first integrator and 70 dB on
       the second, then swapped, through the fit, the parameter file and the
       model in Icarus, checking each stage's gain and leak.
     - ``tests/test_model_handoff.py``
   * - Y8
     - The datasheet and README disagreed in places, and the procedure's
       step 4 was one edge short of tdone.
     - minor
     - One figure a row in both, each naming its run; step 4 gives the extra
       edge.
     - reading
   * - Y9
     - The speed notes blamed the sequencer alone. The phase edges set the
       time points, and the generator with its loads is nearly all of the
       cost of each point.
     - moderate
     - KLU in every transient deck (not in .noise), a phase generator of 206
       transistors instead of 338, the start-up row and its offset samples on
       the core, and j_uncrossed aimed at function_tt.
     - ``doc/simulation_speed.rst``; ``.ci/run`` prints the CPU minutes of
       each bench
   * - Y10
     - The early phases led by 0.445 ns at ff_cold, under the 0.5 ns the
       plan asks.
     - minor
     - The leaner phase generator ends its lead delay in a NOR after two
       stages. The lead is 0.53 to 0.60 ns at ff_cold and 0.94 to 1.03 ns at
       ss_cold, and phase 2 falls 1.19 to 1.98 ns after the edge. The pin
       table in the README gives every corner.
     - the generator's block bench at the locked corners and the crossings
       (``make blocks``, one run outside CI)
   * - Y11
     - The crossings predated the top and the drawn cell.
     - minor
     - The top's start-up and the ratio bench ran at ff_cold and ff_hot_low,
       and ss_cold is named as the slow and cold case.
     - ``doc/crossings.rst``
   * - Y12
     - The loop fixture's DC common-mode path uses controlled sources.
     - minor
     - The fixture states why, and why the margins stand.
     - ``benches/frozen.inc``
   * - Y13
     - The OTAs' 1.5 pF fixed loads hold the power at 2.7 mW.
     - minor
     - None yet. It changes the OTA cell that the drawn first integrator
       holds, so it waits for the rest of the core to be drawn.
     - ota_pm and power rows

One statement of the plan did not hold when the synthesis was written: it says that an
unswitched branch does not invert, but an unswitched capacitor into a virtual ground
inverts like a delay-free one. The branch table was right (I crossed, +I dx), and the
synthesis derives each polarity from the branch kind, with I counted as inverting. The
charge-level simulation test in ``tests/test_polarity.py`` matches H(z) with it.

Third-order mode
----------------

T1 to T5 came from a reviewer who got the specification and the plan for the mode, before
any of it was built. Z1 to Z4 came from one fresh reviewer who got only the specification
and the plan as built (the unit set, the mode switches, the section's power-down, the
benches and the rows), worked the charge equations in numpy and ran small ngspice decks of
its own, but saw no netlist. Its figures were checked here where they decide a fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A cascade of the Q = 1 biquad and a textbook bilinear section cannot be
       built, because the section sees v2 once a period (48.4 dB at 4 MHz with
       one sample doubled, 26.5 dB with v2a and v2).
     - serious
     - ``kelbiq/synth.py`` solves the joint charge equations of both
       integrators and the section, with x into the section through a
       delay-free Q0 and a delayed Q1. The section's branches join the
       polarity table.
     - ``tests/test_synth.py``: an exact set matches H3(z) within 1e-9 on the
       unit circle and in time, and a flipped section branch fails; function3
   * - T2
     - P taken from v2 in phase 2 loads INT2 while it integrates, and P left on
       v2 moves the second-order rows.
     - serious
     - P takes v2a delay-free in phase 1. The search over INT2 and the section
       together reaches 67.8 dB at 4 MHz in whole units this way, against
       60.7 dB for P on v2, so no finer unit is needed. P's input switch is
       driven by sec_in1, which stays low in second-order mode, so both plates
       leave v2.
     - loop bench state phase1_3 (INT2 holding with P on v2a); the locked
       rows in second-order mode
   * - T3
     - A rounding search on the corner and 100 kHz alone left sets with 39 dB
       at 4 MHz.
     - serious
     - The search scores the corner, 100 kHz, the tone and the loss at 4 MHz
       (aim 55 dB) together, and rejects sets that swing v1 or v2 further than
       v1 swings in second-order mode.
     - atten3_4m; ``tests/test_synth.py`` (the rounded set meets the search's
       criteria)
   * - T4
     - The mode's benches would push the sign-off past its CPU budget.
     - serious
     - The mode change is measured inside the third-order tone run, and the
       mode's fault is aimed at function_tt (one run at tt). The section shares
       one right-plate node and its two switches per side across its four
       branches.
     - CPU minutes printed by ``.ci/run``; ``doc/simulation_speed.rst``
   * - T5
     - An asynchronous order3 can land in the phase generator's capture window.
     - minor
     - Two flip-flops in the sequencer retime order3 (mode3), then the
       generator's l1 and g latches move m3/m3_b in the gap before phase 2, and
       sec_in1 through l2.
     - ``rtl/sequencer_tb.sv`` (order3 at twelve offsets in the period);
       the generator's block bench with order3 0.1 to 0.6 ns after a falling
       edge
   * - Z1
     - The reviewer's model had INT1 take v2a through A, which made the DC gain
       16/19 and the set fail every third-order row. INT1 takes v2a through C
       (16, as G), so v2a equals x at DC.
     - none
     - No change. The transistor runs read -0.021 dB at 100 kHz, 0.9972 MHz
       and 68.9 dB at 4 MHz at tt (sweep3, ``signoff sim``, extracted first
       integrator). The review's other point stands as a recorded departure:
       in third-order mode A is 19 while C stays 16, because the first
       integrator is drawn and the exact set needs A = 17.73 with C = 16. In
       second-order mode A equals C.
     - gain3_100k, f3db3, atten3_4m
   * - Z2
     - Switching the section's bias on draws its gate charge from the shared
       bias lines, and the integrators run starved for a fraction of a period.
       A scratch run at tt (schematic) showed vbn falling from 0.656 to
       0.516 V and back within 2 mV 250 ns after the edge.
     - moderate
     - None yet. outp is not specified in third-order mode, and out3 settles
       within the mode_change row with the dip included. A replica that
       precharges the section's gates would remove it.
     - mode_change
   * - Z3
     - The sweep3 record might start before a slow start-up ends.
     - none
     - No change. sweep3 starts from an operating point with the supply up,
       like the second-order sweep, and its record starts 40 periods after the
       tone, when the slowest pole (0.739 a period) has decayed by 105 dB. The
       measurement fails a record whose first common mode is more than 20 mV
       from vcm.
     - sweep3's common-mode check
   * - Z4
     - Fourth- and fifth-order products of the passband tones land on the
       4 MHz bin and could bias atten3_4m.
     - minor
     - Checked once: sweep3 at tt with the 4 MHz tone removed (``ngspice`` on
       the run deck of ``signoff sim``, extracted first integrator) read bin 80
       77.3 dB below its level with the tone in, so the products move the
       figure by less than 0.002 dB.
     - that run, outside CI
   * - D1
     - outp/outn sampled in phase 1, which the datasheet allowed, while INT2
       recharges C and F; mode_change counted from the mode lines, stated from
       the pin.
     - moderate
     - Windows restated in datasheet and README.
     - documents only

Cases the reviewer worked that held: the second-order set's figures; the -3 dB point from
bins 19 to 21 (under 0.07 % of interpolation error); order3 through both flip-flops and
the three latches, with sec_in1 unable to glitch; the unit groups joining with their left
plates on vcm; a mode change within about 20 to 25 periods by the slowest pole; INT2 in
phase 1 with P's load settling within 8.5 ns; every switch state's feedback against its
load; the mode switches' time constants under 0.5 ns; test mode with order3 high. The
reviewer could not show the CPU time either way and asked for one timed sweep3 run; its
figure is in ``doc/simulation_speed.rst``.

