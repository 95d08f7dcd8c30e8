# KELBIQ

KELBIQ is a second-order switched-capacitor lowpass for the analog baseband of a SKY130
radio receiver. It is a fully differential Fleischer-Laker biquad clocked at 10 MS/s with
a 1.00 MHz Butterworth corner, and it runs from 1.7 to 1.9 V over -40 to 85 C. The
capacitor set comes from exact bilinear synthesis: the prewarped continuous-time
prototype is mapped by s = (2/T)(1 - z^-1)/(1 + z^-1) and realised with delayed and
delay-free branches, F-type damping on the second integrator, B = D = 1 and A = C. A test
mode lets a production tester read each integrator's capacitor ratio with a slow clock and
two DC levels.

## Block diagram

```
            +---------------------------- C (phase 1, crossed) <-----------------+
            |                                                                    |
 inp/inn ---+-- G (phase 1) --> [ INT1: OTA, CMFB, D ] -- v1 -- A (phase 2) --> [ INT2: OTA, CMFB, B ] --+-- outp/outn
 (held)     +-- J (phase 1 to 2, crossed) --------------------------------------> |                      |
            +-- I (unswitched, crossed) ----------------------------------------> |  <-- F (damping) ----+

 clk, en_sig, en_loop, rst, tsel --> [ CLKGEN ] --> phases, early phases and parked sets
 iref --> [ BIAS ] --> vbn vbp vcn vcp to both OTAs and CMFBs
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
| capacitor arrays | `capint1`, `capint2` | cap_mim_m3_1 units, one instance per unit |

## Results

The schematic figures come from one `signoff run signoff/kelbiq.toml` made on the
schematic with the estimated wire loads of the first integrator still in
`spice/int1.spice` (leaf cells from xschem, no layout). That was the last run before the
drawn cell replaced those estimates. The typical column is tt (1.8 V, 27 C); the worst
column is the worst of tt, ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C) and ff_hot
(1.9 V, 85 C), with resistors and capacitors high at ss and low at ff.

The extracted column holds what has run with the extracted first integrator: ota_pm from
`signoff run signoff/int1.toml` (the drawn cell alone, loaded by the schematic second
integrator), and the tone rows at tt from one
`signoff sim signoff/kelbiq.toml tone --corner tt --samples 0` with the extracted cell in
the core. The models configuration does not judge the extracted core in CI, because its
benches took more than three times as long there (`signoff/pending`, row
`kelbiq_extracted`).

| row | limit | schematic, tt | schematic, worst | extracted |
|---|---|---|---|---|
| function_tt, tone error against H(z) at 546.875 kHz | at most 5 % | 0.14 % | | 0.53 % at tt |
| function, the same at every corner | at most 5 % | 0.14 % | 0.17 %, ss_hot | 0.53 % at tt |
| gain_100k, passband gain at 100 kHz | within 0.3 dB of 0 dB | -0.006 dB | -0.008 dB, ss_cold | not run |
| f3db, -3 dB frequency | 0.97 to 1.03 MHz | 0.9976 MHz | 0.9971 MHz, ff_hot | not run |
| atten_4m, attenuation at 4 MHz | at least 34 dB | 39.13 dB | 39.13 dB, tt | not run |
| thd, 0.8 Vppd at 546.875 kHz | at most -60 dB | -93.6 dB | -84.0 dB, ss_cold | -94.3 dB at tt |
| thd_mismatch, 8 seeded samples at tt | at most -60 dB | | -90.1 dB, sample 8 | not run |
| ota_pm, least over both OTAs, all four switch states | at least 60 deg | 77.5 deg | 74.8 deg, ff_hot | 74.5 deg at tt, 72.5 deg worst (ff_hot), first OTA only |
| ratio_int1, G/D from the test-mode reading | within 1 % | -0.11 % | -0.14 %, ss_hot | not run |
| ratio_int2, J/B from the test-mode reading | within 1 % | +0.13 % | +0.24 %, ff_hot | not run |
| power, supply power | at most 7.2 mW | 2.72 mW | | 2.70 mW at tt |
| startup, common modes settled after a 1 us ramp | at most 5 us | 1.16 us | 1.36 us, ss_cold | not run |
| noise (stretch), 10 kHz to 1 MHz, estimate from .noise | at most 250 uVrms | 206 uVrms | 244 uVrms, ff_hot | not run |
| offset (reported), output offset before trim | none | | -7.8 to +6.5 mV, mean plus or minus 3 sigma of 8 samples at tt | not run |
| model_agree, thd_model | | | | model not written yet |
| logic_bench, logic_reset, flow_route, flow_setup, flow_hold | | | | sequencer not written yet |

The schematic ota_pm and noise figures come from separate `signoff sim` runs of the loop
and noise benches (tt, then ss_cold and ff_hot), because the reference run had the loop
and noise benches on a phase-generator fixture that was later withdrawn
(`doc/failures/frozen_latches_lost.rst`); ss_hot was not run for them. The noise
estimate shapes each phase's sampled noise by the charge equations' noise transfer. For
comparison, switch kT/C alone with 50 fF units gives 109 uVrms at 27 C by hand (four
samplings of G and C into D, and of A, F and J into B, each period, shaped the same way).

The ratio bench drives the mode controls itself until the sequencer exists. The block
benches and start-up ran at the crossings beyond the locked corners (`doc/crossings.rst`);
start-up at ff, 1.9 V and -40 C misses its 5 us and is listed. The open items and their
reasons are in `signoff/pending`.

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
- The OTA's input pair is ABBA with dummy fingers at both ends and a substrate guard
  ring, the fold PMOS are interdigitated ABBAABBA and the sink NMOS ABBA.
- Every port of `spice/int1.spice` is labelled on metal in the top cell.

From the clean-clone CI run: area 40,210 um2 (about 373 by 108 um), wiring capacitance 2,846 fF (Magic,
capacitance only). DRC (KLayout's deck and Magic's full rules) and LVS pass, and the
planted layout fault (`tests/faults/g_sum_on_v1.patch`, G's summing-node switches drawn
onto v1p and v1n) fails LVS.

## Pins

These are the pins of the core, `spice/kelbiq_core.spice`. The top will add tmode, tlvl
and tdone with the test sequencer, which are not built yet.

| pin | direction | use |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| clk | in | 10 MHz in normal mode, a slow clock in test mode; phase 1 while high, phase 2 while low |
| inp, inn | in | held differential input at common mode vcm |
| outp, outn | out | filter output, valid at the end of phase 2 |
| vcm | in | common-mode reference, vdd/2, low impedance |
| iref | in | 20 uA reference current, sunk by the bias network |
| en_sig, en_loop, rst, tsel | in | core mode controls, held at en_sig = en_loop = 1, rst = tsel = 0 in normal mode; the test sequencer drives them in test mode |
| testp, testn | out | v1 in test mode, open in normal mode |

The rising clk edge ends phase 2. Timing at the pins, relative to that edge, from the
phase generator's block bench (`benches/blocks/clkgen.sp`, schematic, at tt, at ss with
-40 C and 1.7 V, and at ff with 85 C and 1.9 V):

| event | window | what the benches use |
|---|---|---|
| phase 2 falls | 1.2 to 1.8 ns after the edge | |
| input may change | from 4 ns to 10 ns after the edge, then held for the period | tone steps at 4 ns, sweep at 10 ns, with 1 ns edges through 500 ohm |
| output valid | from 2 ns before the edge until the input changes | sampled 2 ns before the edge |
| mode controls | captured at the falling clk edge and applied in the gap before phase 2; held from that edge until 0.6 ns after it | changed 100 ns after a rising edge of the 2.5 MHz test clock |

The input must be a held sample, as a sampling mixer or an upstream switched-capacitor
stage delivers it. The I branch sees the input all the time, so a continuous-time input
breaks the exact synthesis.

## Use

`make` netlists the leaf cells, synthesises the capacitor set and runs the tone and
sweep benches at typical. `make layout` draws the first integrator with Magic into
`build/layout/`. `make blocks` and `make crossings` run the block benches through
`signoff sim` at the locked corners and at the crossings, outside CI. `make check` runs
the Python tests and `signoff run` on every configuration in `signoff/`. `.ci/run`
installs what the checks use and calls `make check`.

The project needs these tools on the machine: ngspice, xschem, Magic, the SKY130 kit under
`PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. In the clean-clone CI
run, `signoff/int1.toml` (the drawn first integrator alone) ends in SIGNOFF PASS and
`signoff/kelbiq.toml` in SIGNOFF OPEN, so KELBIQ as a whole is not signed off. Anything not met yet is listed, with its
reason, in `signoff/pending`.
