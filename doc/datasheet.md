# KELBIQ datasheet

KELBIQ is a second-order switched-capacitor lowpass for the analog baseband of a SKY130
receiver. It is a fully differential Fleischer-Laker biquad clocked at 10 MS/s, with a
1.00 MHz Butterworth corner set by exact bilinear synthesis of the capacitor ratios. It runs
from 1.7 to 1.9 V over -40 to 85 C and draws about 2.7 mW. A test mode lets a production
tester read both integrators' capacitor ratios with a slow clock and two DC levels.

## Block diagram

```
 inp/inn --+-- G (phase 1) ------> INT1 -- v1 -- A (phase 2) ------> INT2 --+-- outp/outn
 (held)    +-- J (phase 1 to 2) -------------------------------------> INT2 |
           +-- I (unswitched) ---------------------------------------> INT2 |
                INT1 <-- C (phase 1) <-- v2 --------------------------------+
                INT2 <-- F (phase 1 to 2, damping) <-- v2 ------------------+
 clk --> phase generator --> phases and gated switch sets
 tmode --> test sequencer --> en_sig, en_loop, rst, tsel --> phase generator
 iref --> bias --> both OTAs and their common-mode feedback
```

Both integrators use the same folded-cascode OTA with an lvt input pair and
switched-capacitor common-mode feedback. The capacitors are cap_mim_m3_1 units of about
50 fF (B = D = 31 units, A = C = G = 16, F = 18, I = 5, J = 7). The transfer function is

    H(z) = K^2 (1 + z^-1)^2 / (a0 + a1 z^-1 + a2 z^-2),  K = tan(pi fc / fs) = 0.32492,

with a0 = 1.56508, a1 = -1.78885 and a2 = 0.64607, and the rounded unit set moves the
corner by 0.13 % and the gain at 100 kHz by 0.001 dB.

## Pins

| pin | direction | use |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| clk | in | 10 MHz in normal mode, a slow clock in test mode; phase 1 while high, phase 2 while low |
| inp, inn | in | held differential input at common mode vcm |
| outp, outn | out | filter output, valid at the end of phase 2 |
| vcm | in | common-mode reference, vdd/2, low impedance |
| iref | in | 20 uA reference current, sunk by the part |
| tmode | in | test mode, high active, with an internal weak pull-down; low in normal operation and at power-up |
| testp, testn | out | v1 in test mode, open in normal mode |
| tlvl | out | the DC level the sequencer expects (0 or 1) |
| tdone | out | high once both levels have been accumulated |

## Timing

The rising clk edge ends phase 2. Times are relative to that edge, from the phase
generator's block bench at tt, at ss with -40 C and 1.7 V, and at ff with 85 C and 1.9 V.

| event | window |
|---|---|
| phase 2 falls | 1.2 to 1.8 ns after the edge |
| input may change | from 4 ns to 10 ns after the edge, then held for the whole period |
| output valid | from 2 ns before the edge until the input changes |
| tmode | asynchronous; a rise takes effect at the third rising clk edge, a fall at once |

The input must be a held sample, as a sampling mixer or an upstream switched-capacitor
stage delivers it. The I branch sees the input all the time, so a continuous-time input
breaks the exact synthesis and the loss at 4 MHz.

## Characteristics

RESULTS_TABLE

## Plots

PLOTS

## Production test of the capacitor ratios

The sequencer breaks the biquad loop and the damping branch, and accumulates the input
onto each integrator for exactly N = 8 cycles at two DC levels. The tester needs a slow
clock, two DC levels and a voltmeter on testp/testn and outp/outn.

1. Hold clk low and raise tmode. Give three rising clk edges (period 400 ns). After the
   third, the sequencer is in reset for level 0 (tlvl low).
2. Stop clk low, apply L0 = -0.12 V differential on inp/inn about vcm, wait for it to settle
   (0.5 us is ample through 500 ohm), and restart clk.
3. Give 3 more reset edges and 8 accumulate edges. After 3 hold edges, in the last hold
   cycle, read v1(L0) = testp - testn and v2(L0) = outp - outn.
4. The next rising edge starts the reset for level 1 (tlvl rises). Stop clk low, apply
   L1 = +0.12 V, restart clk, and give 3 reset, 8 accumulate and 3 hold edges. tdone then
   rises, and v1(L1) and v2(L1) are read.
5. Lower tmode. The part is back in normal mode at once.

The ratios are

    G/D = -(v1(L1) - v1(L0)) / (N (L1 - L0)),   J/B = -(v2(L1) - v2(L0)) / (N (L1 - L0)),

against the design values 16/31 and 7/31. Offsets and charge injection cancel between the
two levels. A parked branch keeps its left plate on its source, so every OTA keeps its
normal load while the ratios are read.

## Integration notes

- The input must be a held sample that steps between 4 and 10 ns after the rising clk
  edge. A continuous-time input must first be sampled.
- The output is valid at the end of phase 2, so a following stage samples it on the
  rising clk edge or during phase 1, while the second integrator holds.
- vcm must be vdd/2 from a low impedance (the benches use 50 ohm). The vcm-side switches
  kick the pin by about 33 mV for 0.1 ns at each phase 2 edge, so the pin needs local
  decoupling in the part that integrates the filter.
- iref is 20 uA sunk into the part at the iref pin, from a supply-independent reference.
- tmode has a weak pull-down, so an open pin keeps the part in normal mode. Drive it low or
  leave it open in operation.
- Each output is designed for a load of 0.2 pF.
- A third-order Butterworth response would cascade a first-order section after the biquad.
  The biquad must then be synthesised again for a pole Q of 1.0 instead of 0.707 (F about
  0.454 and A = C = G about 0.543 of B), with its peak of 1.25 dB in the swing budget. The
  section realises K (1 + z^-1) / ((1 + K) - (1 - K) z^-1) by exact bilinear synthesis,
  samples the output during phase 1, and its input capacitor adds to the second
  integrator's hold load of about 1.9 pF, for which the settling was sized.
