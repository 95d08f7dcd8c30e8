# KELBIQ

KELBIQ is a second-order switched-capacitor lowpass for the analog baseband of a SKY130
radio receiver. It is a fully differential Fleischer-Laker biquad clocked at 10 MS/s with
a 1.00 MHz Butterworth corner, and it runs from 1.7 to 1.9 V over -40 to 85 C. The
capacitor set comes from exact bilinear synthesis: the prewarped continuous-time
prototype is mapped by s = (2/T)(1 - z^-1)/(1 + z^-1) and realised with delayed and
delay-free branches, F-type damping on the second integrator, B = D = 1 and A = C. A test
mode lets a production tester read each integrator's capacitor ratio with a slow clock and
two DC levels.

A pin, order3, turns the part into a third-order Butterworth lowpass with the same corner.
A first-order section, SEC, follows the biquad and drives out3p/out3n, and the second
integrator takes a unit set of its own. The synthesis solves the charge equations of both
integrators and the section together for the exact bilinear third-order H3(z), with the
drawn first integrator unchanged. With order3 low the second-order response at outp/outn is
the one above, and the section draws only leakage.

## Block diagram

```
            +---------------------------- C (phase 1, crossed) <-----------------+
            |                                                                    |
 inp/inn ---+-- G (phase 1) --> [ INT1: OTA, CMFB, D ] -- v1 -- A (phase 2) --> [ INT2: OTA, CMFB, B ] --+-- outp/outn
 (held)     +-- J (phase 1 to 2, crossed) --------------------------------------> |  units set by order3  |
            +-- I (unswitched, crossed) ----------------------------------------> |  <-- F (damping) ----+
            |                                                                                           |
            |                                              v2a in phase 1, P (crossed, order3 only) <---+
            |                                                  |
            +-- Q0 (phase 1, crossed), Q1 (phase 2 to 1) ----> [ SEC: OTA, CMFB, Bs ] --+-- out3p/out3n
                                                               |  <-- Fs (damping) ----+

 tmode, order3, clk --> [ SEQUENCER ] --> en_sig, en_loop, rst, tsel, mode3; tlvl, tdone to pins
 clk, en_sig, en_loop, rst, tsel, mode3 --> [ CLKGEN ] --> phases, parked sets, m3, sec_in1
 iref --> [ BIAS ] --> vbn vbp vcn vcp to every OTA and CMFB (the section's gated by m3)
```

Every analog block is a transistor-level xschem schematic (`xschem/`) on the kit's
devices. The integrators and the core are SPICE (`spice/`), with junction areas on every
MOSFET and estimated wire loads on every net of the second integrator and the core. The
first integrator is drawn in Magic (`layout/int1.tcl`, see Layout below) and signed off on
its own extraction.

| block | cell | what it is |
|---|---|---|
| OTA | `ota` | folded cascode, nfet_01v8_lvt input pair, common-mode control input |
| CMFB | `cmfb` | switched-capacitor common-mode feedback sensing the network side of the output |
| bias | `bias` | mirror network sinking iref = 20 uA, wide-swing cascode biases |
| switches | `tg_sig`, `tg_lvt` | transmission gates: lvt NMOS and PMOS on the signal side, lvt NMOS on the vcm and summing-node side |
| phase generator | `clkgen` | non-overlapping phases with early phases, mode controls retimed to clk |
| first-order section | `spice/sec.spice` | the same OTA and CMFB, its bias, outputs and Bs switched off in second-order mode |
| capacitor arrays | `capint1`, `capint2`, `capsec` | cap_mim_m3_1 units, one instance per unit, typed out by `xschem/capint_gen.py` from the synthesis |
| mode switches | `tg_small` | small transmission gate that holds a left plate or an output at vcm, and passes the section's cascode bias |
| test sequencer | `rtl/sequencer.sv` | SystemVerilog, synthesised by yosys onto sky130_fd_sc_hd cells for the top (`make sequencer`) and taken through the stock OpenROAD flow (`flow/`) |
| top | `spice/kelbiq.spice` | the core, the sequencer as kit cells and tmode's weak pull-down (nfet_01v8, W 0.42 um, L 15 um) |

The real-number SystemVerilog model of the filter (`model/`, `doc/model.rst`) steps the
charge equations once a phase, with each OTA's gain against output level and its settled
fraction against step size fitted from block simulations at the same corner. The
datasheet is `doc/datasheet.md`.

## Third-order mode

The section integrates in phase 1, like the first integrator. P takes v2a, the second
integrator's output while it holds in phase 1, so P never loads it while it integrates.
The exact solutions form a family with one free unit. The rounding search
(`python3 -m kelbiq.synth`) walks P along it, tries the three nearest counts of every other
unit over Bs = 20 to 36, and scores the corner (within 0.3 %), the gain at 100 kHz (within
0.05 dB), the tone against the exact H3(z) (within 5 %) and the loss at 4 MHz (aim 55 dB).
No set may swing v1 or v2 further than v1 swings in second-order mode. With P on v2 in
phase 2 the best set reaches 60.7 dB at 4 MHz; with P on v2a it reaches 67.8 dB in whole
units, so no finer unit is needed.

| branch | from | into | kind | crossed | second-order units | third-order units |
|---|---|---|---|---|---|---|
| A | v1 | INT2 | delay-free, phase 2 | no | 16 | 19 (16 + 3 switched in) |
| F | v2a | INT2 | phase 1 to 2 | yes | 18 (15 + 3 switched out) | 15 |
| I | x | INT2 | unswitched | yes | 5 (all switched out) | 0 |
| J | x | INT2 | phase 1 to 2 | yes | 7 | 8 (7 + 1 switched in) |
| B | feedback | INT2 | | | 31 | 31 |
| P | v2a | SEC | delay-free, phase 1 | yes | off | 26 |
| Q0 | x | SEC | delay-free, phase 1 | yes | | 1 |
| Q1 | x | SEC | phase 2 to 1 | no | | 3 |
| Fs | v3 | SEC | delay-free, phase 1 | no | | 30 |
| Bs | feedback | SEC | | | | 31 |

The rounded set gives -0.0073 dB at 100 kHz, 0.99899 MHz at -3 dB, 67.81 dB at 4 MHz and
2.62 % against the exact H3(z) at 546.875 kHz, with 91 section units a side. G, C and D
keep 16, 16 and 31, so A (19) no longer equals C in this mode. A unit group that one mode
leaves out keeps its right plate on its branch. Its left plate reaches the branch through a
signal gate (`tg_sig`) or rests on vcm through a `tg_small`, both driven by the static lines
m3/m3_b, which move only in the gap before phase 2. In second-order mode the section's tail, fold and cascode gates are switched to
their rails, its outputs and Bs are held at vcm, and P's input switch stays open. In test
mode with order3 high the sequencer reads J/B with the third-order units (8/31), and every
section branch is parked, so out3 holds.

## Results

Every figure in the tables comes from one run, the clean-clone CI run of commit c2e74f4
(`.ci/run`, one `signoff run signoff/kelbiq.toml`, 2475 s of wall time). The core holds
Magic's extraction of the drawn first integrator (fingers joined, every capacitor kept) and
the other blocks, the section among them, as schematics. The ratio bench and the start-up
with tmode and order3 open simulate the top, with the sequencer as the kit's cell
transistors. The model rows come from the model bench of the same run, which fits the model
to block simulations of the extracted core at each corner, and the logic and flow rows from
its logic and flow benches. The typical column is tt (1.8 V, 27 C). The worst column is the
worst of tt, ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C), with
resistors and capacitors high at ss and low at ff. The second-order rows are the
specification's, on outp/outn with order3 low; the third-order rows are the project's, on
out3p/out3n with order3 high.

| figure | limit | second-order tt | worst | third-order tt | worst | source |
|---|---|---|---|---|---|---|
| tone error against the synthesised H(z) or H3(z) at 546.875 kHz (function_tt, function; function3) | at most 5 % | 0.25 % | 0.27 %, ss_hot | 0.24 % | 0.26 %, ss_hot | extracted |
| gain at 100 kHz (gain_100k; gain3_100k) | within 0.3 dB of 0 dB | -0.009 dB | -0.011 dB, ss_cold | -0.021 dB | -0.023 dB, ss_hot | extracted |
| -3 dB frequency (f3db; f3db3) | 0.97 to 1.03 MHz | 0.9969 MHz | 0.9965 MHz, ff_hot | 0.9972 MHz | 0.9970 MHz, ff_hot | extracted |
| loss at 4 MHz (atten_4m; atten3_4m) | at least 34 dB; at least 50 dB | 39.08 dB | 39.08 dB, tt | 68.92 dB | 68.88 dB, ss_cold | extracted |
| THD, 0.8 Vppd at 546.875 kHz (thd; thd3) | at most -60 dB | -97.4 dB | -79.7 dB, ss_cold | -100.9 dB | -82.6 dB, ss_cold | extracted |
| thd_mismatch, 8 seeded samples at tt | at most -60 dB | | -91.8 dB, sample 3 | | | extracted |
| ota_pm, least over every OTA and switch state of the order | at least 60 deg | 78.1 deg | 73.7 deg, ff_hot | 71.2 deg | 70.2 deg, ff_hot | extracted |
| ratio_int1, G/D from the test-mode reading | within 1 % | -0.26 % | -0.30 %, ff_hot | | | extracted, top |
| ratio_int2, J/B from the test-mode reading | within 1 % | +0.03 % | +0.05 %, ff_hot | | | extracted, top |
| power of the core (power; power3) | at most 7.2 mW | 2.72 mW | | 3.92 mW | | extracted |
| startup, common modes settled after a 1 us ramp (startup; startup3) | at most 5 us | 1.21 us | 1.33 us, ss_cold | 1.21 us | 1.32 us, ss_cold | extracted |
| tone after power-up against H(z) or H3(z) (startup_function with tmode and order3 open, on the top; startup3_function) | at most 5 % | 0.36 % | 0.41 %, ff_hot | 0.43 % | 0.48 %, ff_hot | extracted, top for second order |
| mode_change, periods from the mode lines' change, two rising clk edges after an order3 edge at the pin, to 1 % of out3's settled tone | at most 40 | | | 11 | 11, every corner | extracted |
| sequencer_power, sequencer and both pull-downs in normal mode at 10 MHz | at most 200 uW | 3.48 uW | | | | kit cells |
| noise (stretch), 10 kHz to 1 MHz, estimate from .noise | at most 250 uVrms | 198 uVrms | 234 uVrms, ff_hot | | | extracted |
| offset (reported), output offset before trim | none | | -9.2 to +9.1 mV, mean plus or minus 3 sigma of 8 samples at tt | | | extracted |
| model_agree, model f-3dB against the transistors' | within 2 % | +0.12 % | +0.17 %, ff_hot | | | model |
| thd_model; thd3_model (stretch), 4096 samples at 544.43 kHz | at most -60 dB | -97.0 dB | -90.6 dB, ss_hot | -98.0 dB | -95.0 dB, ss_hot | model |
| logic_bench, failed checks of the sequencer bench | 0 | 0 | | | | RTL in Icarus |
| logic_reset, unknown outputs after reset | 0 | 0 | | | | RTL in Icarus |
| flow_route, route violations and unrouted nets | 0 | 0 | | | | OpenROAD flow |
| flow_setup, worst setup slack, slow and fast, 5 % derate | at least 0 ns | 4.14 ns | | | | OpenROAD flow |
| flow_hold, worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.141 ns | | | | OpenROAD flow |

The second-order margins did not move with the mode: before it, the CI run of c5d8f03 read
0.24 % (function), -97.2 and -80.6 dB (THD, tt and ss_cold) and 2.71 mW. The section
draws only leakage in second-order mode. A scratch run of the second-order tone at ss_cold
with the section removed (``build/mine/bis``, extracted first integrator, with the small
mode switches that were later replaced) drew 2.4737 mW, against 2.4783 mW with the section
off, so the section costs 4.7 uW there, 0.4 % of the 1.10 mW that it draws when on (the
third-order tone of the same design at ss_cold, ``build/mine/tone3_ss_cold_e``). The top drew
2.723 mW at tt over the start-up bench's tone. The drawn first integrator on its own
(`signoff run signoff/int1.toml`, the cell loaded by the schematic second integrator and
section) ended SIGNOFF PASS in the same CI run. The planted faults were caught as follows:
j_uncrossed read 59.6 % and a3_on_wrong_line (the third-order A units left in by the
wrong mode line) 17.3 % on function_tt, f_extra_unit 5.14 to 5.25 % on model_agree,
short_accumulate 1858 failures on logic_bench, clock_port_renamed -100 ns on flow_setup,
and g_sum_on_v1 failed LVS.

Against the aims at the worst corner: the phase margin is 70.2 deg (aim at least 65), set
by the section's OTA holding in phase 2, and the integrators keep 73.7 deg. THD is -79.7 dB
in second-order and -82.6 dB in third-order mode (aim at most -70), f-3dB sits within
0.35 % of 1.00 MHz in the second-order mode and 0.30 % in the third (aim 1 %), and the
third-order loss at 4 MHz is at least 68.9 dB (aim 55). In the synthesis the rounded set
gives 67.8 dB. With the multi-tone's 4 MHz tone removed, its bin read 77.3 dB below its
level with the tone in (sweep3 at tt, ``build/mine/z4``), so the passband tones' products
do not set the figure.

The ota_pm and noise figures come from the loop and noise benches holding the transistor
phase generator in each state. The loop bench runs every state in each order, and in
second-order mode the section has no loop to judge, because its bias is off. The noise
estimate shapes each phase's sampled noise by the charge equations' noise transfer. For
comparison, switch kT/C alone with 50 fF units gives 109 uVrms at 27 C by hand.

The block benches, the loop bench, start-up and the third-order benches ran at the
crossings beyond the locked corners, and the top's start-up and the ratio bench at ff_cold
and ff_hot_low, all outside CI (`doc/crossings.rst`). The third-order tone at ff_cold did
not finish within its time-out there. The open items and their reasons are in
`signoff/pending`.

## Layout

![First integrator, drawn](doc/plots/int1_layout.png)

`doc/plots/int1_layout.png` is rendered from `build/layout/int1.gds` by
`doc/plots/layout_png.py`. From left to right: the left switch bank (input and vcm
switches of G and C), the capacitor array, the right switch bank (summing-node, vcm,
reset and test switches), and the OTA with its CMFB and load capacitors. The cell is
mirror-symmetric about its horizontal axis, p half above.

- The array holds D (31), C (16) and G (16) of both halves in 126 units of 4.85 um
  cap_mim_m3_1 at a pitch of 6.5 by 8 um, with a ring of 54 dummies tied to vss. Each row
  holds one group, rows are placed symmetrically about the axis, and the p and n units
  alternate along each row, so every group's centroid is at the centre (the D groups
  sit 1.6 um off, because each drops one end unit to leave 31). Top plates face the
  summing-node side.
- In every row the inner bottom-plate track runs under the inner top-plate track, so each
  top-plate track lies over its own half's bottom track.
- The v1 risers sit 3 um left of the summing risers with a vss riser between them, which
  gives both halves the same couplings.
- The reset switch is a lone lvt NMOS of W 1 um. In the right bank the v1 tracks run
  beyond the device tops and drop through metal3 to short pieces over the reset and test
  stripes, so no summing-node stripe runs under v1.
- The join from each OTA output to v1 is not drawn, because the loop bench opens it. The
  core and the loop fixture carry 18 fF on each v1 for it, the capacitance that Magic extracted for a trial
  route of 120 um over the drawn cell.
- The OTA's input pair is ABBA with dummy fingers at both ends and a substrate guard
  ring, the fold PMOS are interdigitated ABBAABBA and the sink NMOS ABBA.
- Every port of `spice/int1.spice` is labelled on metal in the top cell.

The couplings that set G/D are listed below for both halves, from Magic's flat extraction
(`signoff extract signoff/int1.toml int1`, capacitance only) of the cell as first drawn
(commit 7b1ae22, with a tg_sig reset switch) and of the cell now. The G island is G's
right plate, which sits on the summing node while G transfers its charge. The halves move
in opposite directions, so a coupling to the other half's plate counts against its own
half. The last row compares the wiring that G and D carry for each unit, which is the
shift of the ratio that these couplings alone cause. It agrees with the bench for the cell
as first drawn, while the bench reads the cell now about 0.08 % lower than this row.

| Coupling (fF) | p before | n before | p now | n now |
|---|---|---|---|---|
| summing node to own v1 | 95.07 | 95.02 | 90.29 | 90.29 |
| summing node to the other v1 | 23.22 | 22.30 | 22.21 | 22.22 |
| D wiring (own minus other) | 71.85 | 72.72 | 68.08 | 68.08 |
| G island to own G bottom plate | 45.81 | 45.81 | 45.81 | 45.81 |
| G island to the other half's G bottom plate | 11.54 | 11.54 | 11.54 | 11.54 |
| summing node to own G bottom plate | 3.25 | 3.25 | 3.58 | 3.58 |
| summing node to the other G bottom plate | 3.58 | 3.58 | 3.25 | 3.25 |
| G wiring (own minus other, both paths) | 33.93 | 33.93 | 34.61 | 34.61 |
| G island to own v1 | 0.72 | 0.74 | 0.00 | 0.00 |
| G island to the other v1 | 0.25 | 0.23 | 0.03 | 0.04 |
| summing node to own G island | 3.75 | 3.90 | 3.76 | 3.91 |
| G island to the other G island | 23.30 | 23.30 | 23.30 | 23.30 |
| summing node to the other summing node | 48.98 | 48.98 | 48.98 | 48.98 |
| G/16 minus D/31 per unit, % of a 50.2 fF unit | -0.42 | -0.48 | -0.06 | -0.06 |

From the sign-off run of the cell (`signoff run signoff/int1.toml -j 2`, report in
`build/signoff/int1`): area 39,952 um2 (371.3 by 107.6 um), wiring capacitance 2,816 fF
(Magic, capacitance only), and an OTA phase margin of 73.6 to 83.4 degrees over the four
locked corners (least at ff_hot). DRC (KLayout's deck and Magic's full rules) and LVS
pass, and the planted layout fault (`tests/faults/g_sum_on_v1.patch`, G's summing-node
switches drawn onto v1p and v1n) fails LVS.

The drawn cell's own share of the ratio error was read with `signoff sim
signoff/kelbiq.toml ratio` at tt (`--samples 0`, run folders under `build/layout`), once
with the extracted cell and once with `--schematic`, both with the phase generator of
338 transistors that the core had then:

| ratio_int1 at tt | run folder | value |
|---|---|---|
| extracted, cell as redrawn | `ratio_tt` | -0.252 % |
| schematic | `ratio_tt_schematic` | -0.112 % |
| extracted, cell as first drawn | `ratio_tt` at commit 7b1ae22 | -0.542 % |

So the drawn cell now reads 0.140 % below its schematic, against 0.43 % before. At
ss_cold (`ratio_ss_cold`) the two accumulated levels of v1 have magnitudes within 0.1 mV
of each other, as at tt, so the reset still clears D within its cycles. The figures of
every row are in the Results table.

## Pins

These are the pins of the top, `spice/kelbiq.spice`. The core (`spice/kelbiq_core.spice`)
has the same pins less tmode, tlvl and tdone, and takes en_sig, en_loop, rst, tsel and
order3 (the sequencer's mode3) from the sequencer instead.

| pin | direction | use |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| clk | in | 10 MHz in normal mode, a slow clock in test mode; phase 1 while high, phase 2 while low |
| inp, inn | in | held differential input at common mode vcm |
| outp, outn | out | second-order output, valid from 2 ns before the rising clk edge until that edge (the end of phase 2); not valid during phase 1; not specified with order3 high |
| out3p, out3n | out | third-order output, valid from the end of phase 1 to the end of phase 2; held at vcm with order3 low |
| order3 | in | third-order mode, high active, with a weak pull-down; may change at any time |
| vcm | in | common-mode reference, vdd/2, low impedance |
| iref | in | 20 uA reference current, sunk by the bias network |
| tmode | in | test mode, high active, with a weak pull-down; low at power-up and in normal mode |
| testp, testn | out | v1 in test mode, open in normal mode |
| tlvl, tdone | out | the DC level the sequencer expects, and the end of the sequence |

The rising clk edge ends phase 2. Timing at the pins, relative to that edge:

| event | window | what the benches use |
|---|---|---|
| phase 2 falls | 1.2 to 2.0 ns after the edge | |
| input may change | from 4 ns to 10 ns after the edge, then held for the period | tone steps at 4 ns, sweep at 10 ns, with 1 ns edges through 500 ohm |
| output valid (outp/outn) | from 2 ns before the rising clk edge until that edge (the end of phase 2); not valid during phase 1 | sampled 2 ns before the edge |
| mode controls (inside the top) | captured at the falling clk edge and applied in the gap before phase 2; held from that edge until 0.4 ns after it | the sequencer changes them just after a rising edge |
| tmode | a rise takes effect at the third rising clk edge (two retiming stages), a fall clears the sequencer at once and must come with clk stopped | raised halfway through the low half of a 2.5 MHz test clock cycle |
| order3 | either edge passes two rising clk edges in the sequencer, then the mode lines move in the gap before the next phase 2; out3 settles within the mode_change row | the core benches raise the core's order3 2 ns after a rising edge, as the sequencer does |

The windows cover every locked corner and crossing. They come from the phase generator's
block bench (`benches/blocks/clkgen.sp` through `benches/blocks/blocks.toml`, schematic,
one run outside CI, `build/clkgen/blocks_final`), with these figures at each corner
(times in ns):

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|---|---|
| phase 2 falls after the rising edge | 1.52 | 1.98 | 1.93 | 1.26 | 1.19 | 1.53 |
| early phase lead | 0.71 to 0.78 | 0.94 to 1.03 | 0.90 to 1.00 | 0.56 to 0.66 | 0.53 to 0.60 | 0.73 to 0.84 |
| phase non-overlap | 2.07 | 2.55 | 2.72 | 1.75 | 1.52 | 2.15 |
| slowest phase edge | 0.32 | 0.40 | 0.37 | 0.28 | 0.27 | 0.31 |
| mode change still captured / ignored after the falling edge | 0.1 / 0.3 | 0.2 / 0.4 | 0.2 / 0.4 | 0.1 / 0.3 | 0.1 / 0.3 | 0.1 / 0.3 |

ss_rc_low and ff_rc_high give the ss_hot and ff_hot figures, because the block bench has
no kit resistors or capacitors. The capture figures come from a 0.1 ns scan of the mode
inputs around the falling edge (`build/clkgen/window`) made just before the generator's
complement drivers were last resized, which left the latch paths as they are.

The input must be a held sample, as a sampling mixer or an upstream switched-capacitor
stage delivers it. The I branch sees the input all the time, so a continuous-time input
breaks the exact synthesis.

## Use

`make` netlists the leaf cells, synthesises the capacitor sets of both modes and runs the
tone and sweep benches at typical. The third-order benches are `benches/tone3.sp` (the
tone with order3 rising 2 ns after the rising edge of period 20, the record 40 periods
later), `benches/sweep3.sp` and `benches/startup3.sp`. `make layout` draws the first integrator with Magic into
`build/layout/`, and `make extracted` extracts it and joins each transistor's fingers
for the models configuration. `make sequencer` synthesises the test sequencer onto the
kit's cells for the top, `make logic` runs its Icarus benches and `make flow` the stock
OpenROAD flow into `build/flow/`. `make model` runs the model bench at the four corners
and writes the model's response from 10 kHz to 5 MHz and its THD spectrum to
`build/model/CORNER/`, and `make datasheet` adds the top's start-up at tt and draws the
datasheet's plots (`doc/plots/datasheet_png.py`, which needs matplotlib). `make blocks`,
`make crossings` and `make mismatch` run block benches, the crossings (the top's start-up
and ratio benches among them) and the mismatch spread through `signoff sim`, outside CI.
`make check` runs the Python tests and `signoff run` on every configuration in
`signoff/`, the two side by side. `.ci/run` installs what the checks use, calls `make
check`, and prints the ngspice CPU minutes of each bench (`python3 -m kelbiq.cost`) and
its own wall and CPU time. The clean-clone CI run of c2e74f4 took 2475 s of wall time on
8 cores and 254 CPU minutes, nearly all of them in ngspice (`doc/simulation_speed.rst`).

The project needs these tools on the machine: ngspice, xschem, Magic, yosys, Icarus
Verilog, OpenROAD with its flow scripts under `FLOW_HOME`, the SKY130 kit under
`PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. The clean-clone CI run
of c2e74f4 ended SIGNOFF PASS on both configurations, `signoff/int1.toml` and
`signoff/kelbiq.toml`, with every row met and every planted fault caught, but it took
longer than the 30 minutes that the sign-off is budgeted.
Anything not met yet is listed, with its reason, in `signoff/pending`.
