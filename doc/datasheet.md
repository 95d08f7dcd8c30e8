# KELBIQ datasheet

KELBIQ is a second-order switched-capacitor lowpass for the analog baseband of a SKY130
receiver. It is a fully differential Fleischer-Laker biquad clocked at 10 MS/s, with a
1.00 MHz Butterworth corner set by exact bilinear synthesis of the capacitor ratios. It runs
from 1.7 to 1.9 V over -40 to 85 C and draws about 2.7 mW. A pin, order3, selects a
third-order Butterworth response with the same corner at a second output pair, out3p/out3n,
for about 3.9 mW. A test mode lets a production tester read both integrators' capacitor
ratios with a slow clock and two DC levels.

## Block diagram

```
 inp/inn --+-- G (phase 1) ------> INT1 -- v1 -- A (phase 2) ------> INT2 --+-- outp/outn
 (held)    +-- J (phase 1 to 2) -------------------------------------> INT2 |
           +-- I (unswitched) ---------------------------------------> INT2 |
                INT1 <-- C (phase 1) <-- v2 --------------------------------+
                INT2 <-- F (phase 1 to 2, damping) <-- v2 ------------------+
 inp/inn --+-- Q0 (phase 1), Q1 (phase 2 to 1) --> SEC --+-- out3p/out3n (order3 high)
     v2 in phase 1 -- P (order3 high) -----------------> SEC |
                SEC <-- Fs (phase 1, damping) <-------------+
 clk --> phase generator --> phases and gated switch sets
 tmode, order3 --> test sequencer --> en_sig, en_loop, rst, tsel, mode3 --> phase generator
 iref --> bias --> every OTA and its common-mode feedback
```

Both integrators use the same folded-cascode OTA with an lvt input pair and
switched-capacitor common-mode feedback. The capacitors are cap_mim_m3_1 units of about
50 fF (B = D = 31 units, A = C = G = 16, F = 18, I = 5, J = 7). The transfer function is

    H(z) = K^2 (1 + z^-1)^2 / (a0 + a1 z^-1 + a2 z^-2),  K = tan(pi fc / fs) = 0.32492,

with a0 = 1.56508, a1 = -1.78885 and a2 = 0.64607, and the rounded unit set moves the
corner by 0.13 % and the gain at 100 kHz by 0.001 dB.

With order3 high the first-order section SEC follows the biquad, and the response at out3 is

    H3(z) = K^3 (1 + z^-1)^3 / ((b0 + b1 z^-1 + b2 z^-2) ((1 + K) - (1 - K) z^-1)),

with b0 = 1.43049, b1 = -1.78885 and b2 = 0.78066 (pole Q of 1). The first integrator keeps
its units, the second takes A = 19, B = 31, F = 15, I = 0 and J = 8, and the section has
Bs = 31, Fs = 30, P = 26, Q0 = 1 and Q1 = 3. The rounded set moves the corner by -0.10 %
and the gain at 100 kHz by -0.007 dB, and gives 67.8 dB at 4 MHz.

## Pins

| pin | direction | use |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| clk | in | 10 MHz in normal mode, a slow clock in test mode; phase 1 while high, phase 2 while low |
| inp, inn | in | held differential input at common mode vcm |
| outp, outn | out | second-order output, valid from 2 ns before the rising clk edge until that edge (the end of phase 2); not valid during phase 1; not specified with order3 high |
| out3p, out3n | out | third-order output, valid from the end of phase 1 to the end of phase 2; at vcm with order3 low |
| vcm | in | common-mode reference, vdd/2, low impedance |
| iref | in | 20 uA reference current, sunk by the part |
| tmode | in | test mode, high active, with an internal weak pull-down; low in normal operation and at power-up |
| testp, testn | out | v1 in test mode, open in normal mode |
| tlvl | out | the DC level the sequencer expects (0 or 1) |
| tdone | out | high once both levels have been accumulated |
| order3 | in | third-order mode, high active, with an internal weak pull-down; may change at any time |

## Timing

The rising clk edge ends phase 2. Times are relative to that edge, from one run of the
phase generator's block bench (schematic) at the four locked corners and the crossings
ff_cold and ff_hot_low. The README gives the figures at each corner.

| event | window |
|---|---|
| phase 2 falls | 1.2 to 2.0 ns after the edge |
| input may change | from 4 ns to 10 ns after the edge, then held for the whole period |
| output valid (outp/outn) | from 2 ns before the rising clk edge until that edge (the end of phase 2); not valid during phase 1 |
| tmode | a rise takes effect at the third rising clk edge; a fall clears test mode at once and must come with clk stopped |
| order3 | either edge passes two rising clk edges, then the mode changes in the gap before the next phase 2 |

The input must be a held sample, as a sampling mixer or an upstream switched-capacitor
stage delivers it. The I branch sees the input all the time, so a continuous-time input
breaks the exact synthesis and the loss at 4 MHz.

## Characteristics

The limits are the specification's, and the third-order rows are the project's. Every
transistor figure comes from one run, the clean-clone CI run of commit c2e74f4, with
Magic's extraction of the drawn first integrator in the core and the other blocks, the
section among them, as schematics. Its ratio bench and its start-up with tmode and order3
open run the top, with the sequencer as the kit's cell transistors. The model rows come
from the model bench of the same run.

Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C) and ff_hot
(1.9 V, 85 C), with resistors and capacitors high at ss and low at ff.

| row | limit |
|---|---|
| gain at 100 kHz, either order | 0 dB within 0.3 dB |
| -3 dB frequency, either order | 1.00 MHz within 3 % |
| attenuation at 4 MHz | at least 34 dB; at least 50 dB in third-order mode |
| THD at 546.875 kHz, 0.8 Vppd, either order | at most -60 dB |
| OTA phase margin | at least 60 deg |
| capacitor ratio reading, both integrators | within 1 % of design |
| supply power at tt, either order | at most 7.2 mW |
| start-up, either order | at most 5 us |
| periods from the mode lines' change, two rising clk edges after an order3 edge at the pin, to 1 % of out3's settled tone | at most 40 |
| model against transistors, -3 dB frequency | within 2 % |
| model THD, 4096 samples at 544.43 kHz, either order | at most -60 dB |
| output noise 10 kHz to 1 MHz (estimate from .noise, stretch) | at most 250 uVrms |

| figure | source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| tone error against H(z) at 546.875 kHz (%) | extracted | 0.25 | 0.25 | 0.27 | 0.26 |
| gain at 100 kHz (dB) | extracted | -0.009 | -0.011 | -0.010 | -0.007 |
| -3 dB frequency (MHz) | extracted | 0.9969 | 0.9970 | 0.9968 | 0.9965 |
| attenuation at 4 MHz (dB) | extracted | 39.08 | 39.12 | 39.13 | 39.14 |
| THD at 546.875 kHz, 0.8 Vppd (dB) | extracted | -97.4 | -79.7 | -88.0 | -96.3 |
| THD at 544.43 kHz, 4096 samples, 0.8 Vppd (dB) | model | -97.0 | -105.0 | -90.6 | -97.3 |
| OTA phase margin, least state of second-order mode (deg) | extracted | 78.1 | 81.8 | 83.1 | 73.7 |
| OTA phase margin, least state of third-order mode (deg) | extracted | 71.2 | 71.7 | 73.4 | 70.2 |
| G/D reading error (%) | extracted, top | -0.26 | -0.22 | -0.25 | -0.30 |
| J/B reading error (%) | extracted, top | +0.03 | -0.03 | -0.04 | +0.05 |
| start-up after a 1 us ramp (us) | extracted | 1.21 | 1.33 | 1.16 | 1.30 |
| tone against H(z) after power-up with tmode and order3 open (%) | extracted, top | 0.36 | 0.31 | 0.39 | 0.41 |
| output noise 10 kHz to 1 MHz, .noise estimate (uVrms) | extracted | 198 | 159 | 207 | 234 |
| model f-3dB against transistors (%) | model | +0.12 | +0.05 | +0.09 | +0.17 |
| third-order tone error against H3(z) at 546.875 kHz (%) | extracted | 0.24 | 0.25 | 0.26 | 0.25 |
| third-order gain at 100 kHz (dB) | extracted | -0.021 | -0.021 | -0.023 | -0.019 |
| third-order -3 dB frequency (MHz) | extracted | 0.9972 | 0.9976 | 0.9972 | 0.9970 |
| third-order loss at 4 MHz (dB) | extracted | 68.92 | 68.88 | 69.34 | 69.25 |
| third-order THD at 546.875 kHz, 0.8 Vppd at out3 (dB) | extracted | -100.9 | -82.6 | -95.7 | -93.3 |
| third-order THD at 544.43 kHz, 4096 samples (dB) | model | -98.0 | -106.7 | -95.0 | -99.1 |
| third-order -3 dB frequency (MHz) | model | 0.9981 | 0.9980 | 0.9979 | 0.9981 |
| periods from the mode lines' change, two rising clk edges after an order3 edge at the pin, to 1 % of out3's settled tone | extracted | 11 | 11 | 11 | 11 |
| third-order start-up after a 1 us ramp (us) | extracted | 1.21 | 1.32 | 1.20 | 1.31 |
| third-order tone against H3(z) after power-up (%) | extracted | 0.43 | 0.42 | 0.47 | 0.48 |

| supply power | figure | source |
|---|---|---|
| core, second-order tone at 546.875 kHz, tt | 2.72 mW | extracted, tone bench |
| core, third-order tone at 546.875 kHz, tt | 3.92 mW | extracted, third-order tone bench |
| core, third-order tone, ss_cold to ff_hot | 3.58 to 4.27 mW | extracted, third-order tone bench |
| top, start-up bench's tone at 937.5 kHz, tt | 2.723 mW | extracted, start-up bench on the top |
| sequencer and both pull-downs, normal mode at 10 MHz, tt | 3.48 uW (at most 200 uW) | sequencer as kit cells, sequencer_power bench |

The section draws about 1.1 mW when on. In second-order mode it drew 4.7 uW in a scratch
run at ss_cold (the README gives the runs).

| model parameters, fitted by the model bench (extracted core) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| INT1 OTA gain at zero output, least over the swing (dB) | 71.1, 70.6 | 70.4, 70.4 | 69.5, 68.5 | 71.1, 70.6 |
| INT2 OTA gain at zero output, least over the swing (dB) | 70.5, 70.3 | 69.7, 69.7 | 69.2, 68.9 | 70.6, 70.4 |
| INT1 settled fraction at a 0.2 V step | 1 | 1 | 1 | 1 |
| INT2 settled fraction at a 0.1 V step | 1 | 1 | 1 | 1 |

The settling fits leave no unsettled fraction at these steps at any corner, and the printed
figures are held at 1. The model's section takes INT2's fitted terms, because it is the
same OTA and CMFB with a similar load (`doc/model.rst`).

The test sequencer routed through the stock OpenROAD flow on sky130hd has 80 cells
(887.1 um2 without taps and fill), no route violation, 4.14 ns of setup slack and
0.141 ns of hold slack, the worst of the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C,
1.95 V) corners with a 5 % derate at a 10 MHz clock. Its RTL passes its Icarus bench
with no failure and its reset test with no unknown output (logic and flow benches of the
clean-clone CI run of commit c2e74f4).

## Plots

![Magnitude response](plots/response.png)

The magnitude response from 10 kHz to 5 MHz of the model at each corner, with the
synthesised H(z) of the rounded units dotted and the model's third-order response at tt
dashed. The circles are the tone gains of the transistor record (extracted first
integrator) that the model bench runs at the same corner, at 200 kHz, 0.8, 1.0 and
1.2 MHz. All come from one `make model` of the circuits of commit c2e74f4, whose model
bench gave the same figures as the CI run.

![THD spectrum](plots/thd_spectrum.png)

The model's output spectrum at ss_hot, the corner of its worst THD (-90.6 dB), for the
4096-sample record of 223 cycles at 544.43 kHz and 0.8 Vppd (`make model`). The model
carries each OTA's gain against output level and settled fraction against step size. It
has no switch charge injection, so the transistor tone at 546.875 kHz can read worse
(-79.7 dB against the model's -105.0 dB at ss_cold, -88.0 dB against -90.6 dB at
ss_hot, CI run of c2e74f4).

![Start-up](plots/startup.png)

Power-up at tt with tmode and order3 open (start-up bench on the top, `make datasheet`, a `signoff
sim` run at tt outside CI of the deck that CI runs). The supply, vcm and iref ramp over
1 us, the clock and a held tone run from the first edge, and both common modes are within
20 mV of vcm after 1.20 us.

![First integrator, drawn](plots/int1_layout.png)

The drawn first integrator, about 373 by 108 um: switch banks either side of the
common-centroid capacitor array, the OTA with its common-mode feedback at the right.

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
   L1 = +0.12 V, restart clk, and give 3 reset, 8 accumulate and 3 hold edges. In the last
   hold cycle, read v1(L1) and v2(L1). One more rising edge ends the sequence and tdone
   rises. The test pins hold their levels until tmode falls.
5. Stop clk, at either level, and lower tmode. The part is back in normal mode at once, and
   clk can then restart at 10 MHz. tmode must not fall while clk runs, because a fall just
   after a falling clk edge lands in the phase generator's mode capture window.

The ratios are

    G/D = -(v1(L1) - v1(L0)) / (N (L1 - L0)),   J/B = -(v2(L1) - v2(L0)) / (N (L1 - L0)),

against the design values 16/31 and 7/31. Offsets and charge injection cancel between the
two levels. The sequence is specified with order3 low. With order3 high the second
integrator holds its third-order units, so J/B reads against 8/31, and the section holds
its output; the section's own ratio is not read yet. A parked branch keeps its left plate on its source, so every OTA keeps its
normal load while the ratios are read.

## Integration notes

- The input must be a held sample that steps between 4 and 10 ns after the rising clk
  edge. A continuous-time input must first be sampled.
- The output is valid at the end of phase 2, so a following stage samples it at the
  rising clk edge. During phase 1 INT2 drives the C and F branches, and an output sampled
  then gives a wrong response.
- vcm must be vdd/2 from a low impedance (the benches use 50 ohm). The vcm-side switches
  kick the pin by about 33 mV for 0.1 ns at each phase 2 edge, so the pin needs local
  decoupling in the part that integrates the filter.
- iref is 20 uA sunk into the part at the iref pin, from a supply-independent reference.
- tmode has a weak pull-down, so an open pin keeps the part in normal mode. Drive it low or
  leave it open in operation.
- Each output is designed for a load of 0.2 pF.
- order3 has a weak pull-down, so an open pin gives the second-order response. After an
  order3 edge, the mode lines move two rising clk edges later, and out3 then settles
  within the mode_change figure below. The first rise of order3 draws the section's bias
  gate charge from the shared bias lines, so outp carries a disturbance for a few periods;
  outp is not specified with order3 high.
- In third-order mode out3 is valid from the end of phase 1, so a following stage may
  sample it at the falling clk edge or during phase 2.
