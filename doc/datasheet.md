# labile-sampler datasheet

labile-sampler is a pseudodifferential switched-op-amp sample-and-hold for the baseband ADC of a
low-power radio on IHP SG13G2 (sg13_hv MOS). It samples a 1.8 Vpp differential input at 16 MS/s or
2 MS/s into two 1 pF hold capacitors, drives the ADC's 1 pF per side through source followers, powers
down between bursts, and raises ready when the held samples are valid. Every figure below names its
source: **extracted** (the drawn core from its extraction with the fingers merged, the other blocks
schematic), **schematic**, **model** or **logic** (the routed standard cells or the Icarus testbench).

## Operating conditions

| item | value |
|---|---|
| vdda | 3.0 to 3.6 V (corners at 3.0 and 3.6 V) |
| vddd | 1.08 to 1.32 V (level shifters' input side and the ready logic) |
| temperature | -40 to 85 C |
| sample rate | 16 MS/s (fast = 1, clk 16 MHz) or 2 MS/s (fast = 0, clk 2 MHz); clk 50 % duty, high = track |
| input | vip, vin: +-0.45 V each (1.8 Vpp differential) from 200 ohm, common mode 1.0 V nominal, 0.9 to 1.1 V (the window) |
| output | vop, von: the held value shifted up by the follower (common mode 1.69 V fast, 1.59 V slow at tt, model fit on 552286d), into 1 pF each |
| reference | iref: 10 uA into the pin, which sits at 0.70 V (bias_dc, tt) |
| power-good | ok rises with vdda between 2.60 and 2.78 V and falls between 2.56 and 2.73 V over the four corners (vok_tr, schematic) |

## Pins

The IP is the analog macro (circuits/sampler.spice) and the ready logic seq (rtl/seq.sv), which sits on
vddd beside it and joins it by mode and ok.

| pin | dir | level | meaning |
|---|---|---|---|
| vip, vin | in | analog | input |
| vop, von | out | analog | held output, to the ADC; the ADC samples at the end of the hold phase (clk low) |
| clk | in | vddd | high: track; low: hold; the hold instant is the falling edge |
| en | in | vddd | 1: on; 0: power-down; clk is gated with en on the vddd side |
| fast | in | vddd | to seq: 1 asks for the 16 MS/s range, 0 for the 2 MS/s range |
| ready | out | vddd | from seq: 1 when the sample read at the end of this hold phase is valid |
| mode | macro in | vddd | from seq: the bias range, changed only at a clk rise once the sampler is awake |
| ok | macro out | vddd | to seq: vdda present (cell vok); low in power-down |
| iref | in | about 0.7 V | 10 uA bias reference, sunk by a diode that stays connected in power-down |
| vdda, vddd, vss | supply | 3.3 V, 1.2 V, 0 | one ground, the substrate |

## Rules of use

- Hold en low until vdda is within 3.0 to 3.6 V, and while vddd ramps and for two clk periods after.
  seq has no reset pin of its own; with en high while vddd ramps, its registers start anywhere and
  ready can be high early.
- Samples read with ready high are valid for vdda within 3.0 to 3.6 V. ok (cell vok) drops ready when
  vdda falls below its trip, 2.56 to 2.73 V falling and 2.60 to 2.78 V rising over the four corners
  (vok_tr, schematic). It tells a present vdda from an absent or collapsed one, not 3.0 V from 2.8 V:
  while vdda falls through 3.0 V towards the trip, samples can be a few mV off with ready high (vdda_dip,
  listed in signoff/pending), and a vdda collapsing within a sample period corrupts the sample in
  flight. When vdda returns, ready rises again after a full wake.
- The clock and the fast pin must agree, because ready counts clk periods: raise fast before clk speeds
  up to 16 MHz, and lower it only after clk has slowed to 2 MHz. clk changes rate without glitches. seq
  switches the bias range at the third clk rise after the pin, so the clock may run at 16 MHz on the
  slow range for up to two periods; those samples are invalid and ready is low. The model flags a clock
  faster than 95 % of its range's rate (clock_error) and marks those samples invalid.
- ready rises N_FAST = 5 (fast) or N_SLOW = 2 (slow) clk periods after the range settles in seq, and
  drops at once while the fast pin differs from mode (doc/logic.md).

## Specification

Every row of the specification, from CI's run of 9a486c2 (`bash .ci/run` in a clean clone, `signoff run
signoff/sampler.toml`, this 8-core machine, every corner: tt; ss_hot: ss, 3.0 V, 85 C; ss_cold: ss,
3.0 V, -40 C; ff_cold: ff, 3.6 V, -40 C). Worst figure first, the others in parentheses.

| row | limit | worst figure | corner | source |
|---|---|---|---|---|
| sfdr_fast, 1.875 MHz full scale, 128 samples | >= 60 dBc | 86.3 dBc (tt 98.3, ss_hot 87.8, ff_cold 93.7) | ss_cold | extracted |
| sfdr_fast_mismatch, 10 fixed-seed samples | >= 60 dBc | 96.8 dBc (samples 96.8 to 100.2) | tt | extracted |
| sfdr_slow, 234.375 kHz full scale | >= 62 dBc | 95.4 dBc (tt 96.7, ss_hot 95.6, ss_cold 95.6) | ff_cold | extracted |
| pedestal, nine levels after a line | <= 0.5 mV | 0.088 mV (tt 0.015, ss_hot 0.057, ff_cold 0.035) | ss_cold | extracted |
| phase_margin, each OTA, both modes | >= 55 deg | 62.43 deg slow (fast 62.82; tt 66.43 / 65.99) | ff_cold | extracted |
| wake, fast, to within 1.76 mV | <= 1000 ns | 197 ns (ff_cold 134) | tt, ss_hot, ss_cold | extracted |
| pd_current, 85 C, clock running | <= 0.5 uA | 0.0116 uA (tt 0.0073, ss_hot and ss_cold 0.0064) | ff_cold | extracted |
| power_fast | <= 4 mW | 3.23 mW | tt | extracted |
| power_slow | <= 0.8 mW | 0.552 mW | tt | extracted |
| function_tt, whole circuit | <= 1.76 mV | 0.015 mV | tt | extracted |
| function, whole circuit | <= 1.76 mV | 0.045 mV (tt 0.015, ss_hot 0.044, ff_cold 0.021) | ss_cold | extracted |
| model_agreement, fast SFDR, model against transistors | <= 3 dB | 1.74 dB (tt 0.90, ss_cold 0.38, ff_cold 0.42) | ss_hot | model and extracted |
| logic_bench, failed checks | 0 | 0 | | logic (Icarus, model fitted at tt) |
| logic_reset, unknown outputs | 0 | 0 | | logic (Icarus) |
| logic_setup_slack, slow and fast corners, 5 % derate | >= 0 ns | 3.917 ns | | logic (routed) |
| logic_hold_slack | >= 0 ns | 0.107 ns | | logic (routed) |
| logic_route, routing, antenna and DRC violations | 0 | 0 | | logic (routed) |
| offset_sigma (stretch), 20 samples | <= 4 mV | 5.49 mV, **not met** (listed) | tt | extracted |
| noise (stretch), an estimate from .noise in track | <= 250 uVrms | 237.8 uVrms (tt 226.1, ss_cold 192.1, ff_cold 209.7) | ss_hot | extracted |

Project rows of the same run:

| row | limit | worst figure | corner | source |
|---|---|---|---|---|
| model_sfdr, the model's own SFDR (review M2) | >= 60 dBc | 97.4 dBc | tt | model |
| model_condition, the fit's column-normalised condition number (review R11) | <= 1000 | 30.6 (slow 5.8) | every corner | model |
| gate_over_rail, largest gate voltage beyond vdda (review R1) | <= 0.1 V | 0.173 V (ss_hot 0.157, ss_cold 0.143, ff_cold 0.160), clock generator | tt | extracted; **not met**, listed in signoff/pending |
| ready_wake, worst error of a sample read with ready high | <= 1.76 mV | 0.00008 mV | ss_hot | extracted, seq in d_cosim |
| ready_wake_slow | <= 1.76 mV | 0.00001 mV | ss_hot | extracted, seq in d_cosim |
| ready_mode_up | <= 1.76 mV | 0.0033 mV | ss_hot | extracted, seq in d_cosim |
| ready_mode_down | <= 1.76 mV | 0.792 mV (tt 0.158, ss_hot 0.473, ff_cold 0.208; the offset between the ranges) | ss_cold | extracted, seq in d_cosim |
| ready_vdda_late, vdda ramping up 1 us after en (review R9) | <= 1.76 mV | 0.00007 mV | ff_cold | extracted, seq in d_cosim |
| ready_vdda_dip, vdda to 0 V at 1 V/us and back (review R9) | <= 1.76 mV | 7.875 mV (1.585 mV at best; three corners above the limit) | ss_hot | extracted, seq in d_cosim; **not met**, listed |
| vok_trip_high, ok's rise on a slow ramp | <= 2.8 V | 2.783 V (2.603 to 2.783) | ss_cold | schematic |
| vok_trip_low, ok's fall on a slow ramp | >= 2.5 V | 2.556 V (2.556 to 2.725) | ff_cold | schematic |
| wake_slow (stretch) | <= 2500 ns | 1009 ns | every corner | extracted |
| mode_to_fast (stretch), from the fast pin's rise | <= 1000 ns | 697 ns (509 ns at tt, ss_hot, ss_cold) | ff_cold | extracted, seq in d_cosim |
| mode_to_slow (stretch), from the fast pin's fall | <= 2500 ns | 509 ns | every corner | extracted, seq in d_cosim |
| sfdr_window_low, common mode 0.9 V, 1.75 MHz, 64 samples (review R7) | >= 60 dBc | 82.1 dBc (ss_cold 90.4) | ss_hot | extracted |
| sfdr_window_high, common mode 1.1 V, same tone (review R7) | >= 60 dBc | 82.3 dBc | ss_cold | extracted |
| sfdr_nyquist, 7.25 MHz full scale, 64 samples, every corner (reviews R8, R16) | >= 60 dBc | 82.5 dBc (tt 86.6, ss_cold 82.6, ff_cold 85.8) | ss_hot | extracted |
| phase_margin_window, outputs at 0.45 and 1.55 V, both modes | >= 55 deg | 62.2 deg slow at 0.45 V (fast 62.7) | ff_cold | extracted |

Noise: ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
figure is the track-mode output noise from .noise, integrated from 1 kHz to 1 GHz, standing for the
held noise. The mode-change rows count from the fast pin, and seq switches the range at the third clk
rise after it: mode_to_fast's 697 ns at ff_cold is that wait plus the range's settling at 16 MHz.

## Input envelope

The locked rows run at the nominal input common mode of 1.0 V. The datasheet promises the same
sampling over a window of 0.9 to 1.1 V, where each hold node spans 0.45 to 1.55 V. At the low end the
sop's output cascode and its sink share 0.45 V: the sinks are sized to saturate at about 0.2 V and vbcn
leaves each device about 0.2 V at ss_hot. At the high end the tail with its switch keeps 0.42 V and the
follower's current source 0.58 V at ss_cold, each against a saturation voltage of 0.21 V (operating
points of the schematic at 0.45 and 1.55 V out, from the window's work on the circuits of 8121323; the
neutralisation caps added since carry no DC, and these points were not run again).

SFDR at both ends of the window on the merged extraction, full scale at 1.75 MHz in 64 samples, every
corner (`make window` on 59e9660, the circuits of CI's run of 9a486c2, this 8-core machine; the rows
sfdr_window_low and sfdr_window_high judge ss_hot and ss_cold in CI, which read the same 82.1, 90.4 and
82.3 dBc):

| corner | common mode 0.9 V | common mode 1.1 V |
|---|---|---|
| tt | 90.6 dBc | 93.1 dBc |
| ss_hot | 82.1 dBc | 79.6 dBc |
| ss_cold | 90.4 dBc | 82.3 dBc |
| ff_cold | 98.9 dBc | 93.1 dBc |

Each op-amp's phase margin with its output at 0.45 V and at 1.55 V is 62.2 deg or more in both modes,
the worst at ff_cold in slow mode (row phase_margin_window, CI's run of 9a486c2). The loop gain at 0.45 V
out is 47.0 dB at ss_hot in fast mode (pm_window in the same run, extracted).

Near Nyquist two errors set the held value at the hold edge: the input pair's compression while it
tracks (the loop's lag) and the moving input, which steered the pair until its tail was cut. The tail is
now cut by phcb with the output cascodes, the sinks stay on in hold and pin the folding nodes, the pair
is narrower on a larger tail, and a reversed dummy PMOS on each hold node, gated by the other half's
floating common source and matched to the input device's overlap, cancels the coupling that remains
(doc/failures.md). The row sfdr_nyquist holds the full-scale 7.25 MHz tone to 60 dBc at every corner:
82.5 dBc at ss_hot, 82.6 at ss_cold, 85.8 at ff_cold and 86.6 at tt (CI's run of 9a486c2), against 78.4 dBc at ff_cold before the repair. SFDR against input frequency (full scale, common mode 1.0 V, 64 samples, cycles x 0.25 MHz;
plotted beside the model's curve under "Plots"):

| tone | cycles in 64 samples | tt | ss_hot |
|---|---|---|---|
| 0.75 MHz | 3 | 100.7 dBc | 89.6 dBc |
| 1.75 MHz | 7 | 98.5 dBc | 88.1 dBc |
| 3.25 MHz | 13 | 94.8 dBc | 86.2 dBc |
| 4.75 MHz | 19 | 90.8 dBc | 83.8 dBc |
| 6.25 MHz | 25 | 88.4 dBc | 82.9 dBc |
| 7.25 MHz | 29 | 86.6 dBc | 82.5 dBc |

These are `make sweep` on 59e9660 (the circuits of CI's run of 9a486c2; merged extraction, this 8-core
machine). Before the repair the same sweep read 85.2 dBc at 7.25 MHz at tt and the figure at ss_hot rested
on a cancellation sized at that corner (doc/failures.md).

## Timing and ready

seq counts clk periods from the moment the range is settled in its registers (doc/logic.md). With en and
ok rising just before a clk rise, the first sample read with ready high comes at least:

| event | bias range changes | ready rises (clk rises after the edge) | first sample read with ready high, at least | settled on transistors, worst corner |
|---|---|---|---|---|
| en rises, fast | with en | 3 + N_FAST | 499.5 ns | 197 ns (wake) |
| en rises, slow | with en | 3 + N_SLOW | 2499.5 ns | 1009 ns (wake_slow) |
| fast rises | third clk rise | 3 + N_FAST | N_FAST + 1 fast periods after the range changes | 697 ns from the pin, ff_cold (mode_to_fast) |
| fast falls | third clk rise | 3 + N_SLOW | N_SLOW + 1 slow periods after the range changes | 509 ns from the pin (mode_to_slow) |
| vdda returns (en high) | with ok | 3 + N_FAST after ok | as after en | vdda_late, vdda_dip |

ok rises 14 to 61 ns after en over the four corners (vok_tr, schematic), and seq's count starts with it.

## Power-good

vok (circuits/vok.spice) divides vdda with rhigh and compares the tap with an NMOS's threshold against a
load mirrored from the divider's current; its output is shifted down to vddd. It draws 4.4 to 10.9 uA
from vdda and vddd together when on and 0.012 to 0.53 nA in power-down at 85 C. Trip points on a slow
ramp of vdda, schematic (vok_tr on the cell of 916d628):

| corner | ok rises at | ok falls at | ok's fall after a 100 ns collapse |
|---|---|---|---|
| tt | 2.614 V | 2.561 V | 85 ns |
| ss_hot | 2.625 V | 2.566 V | 93 ns |
| ss_cold | 2.783 V | 2.725 V | 97 ns |
| ff_cold | 2.603 V | 2.556 V | 82 ns |

At the crossings ok rises between 2.43 and 2.93 V (doc/crossings.md), so it rises below 3.0 V wherever
the specification's supply allows. It is a detector of an absent or collapsed vdda, not of a vdda in
range: see the rules of use.

## Logic

rtl/seq.sv, on vddd: two-flop synchronisers on en and ok together and on fast, the mode register that
drives the macro's mode pin, a count of clk periods and ready gated combinationally with the fast pin
(doc/logic.md). Through the kit's OpenROAD flow (flow/run.sh, doc/flow.md) it routes with no violation,
and the kit's KLayout DRC (main and antenna rules) finds none; the flow's own `make lvs` fails as
installed, so the logic has no LVS result. In the logic testbench (make logic, seed 1, on the model
fitted at tt) 7733 samples read with ready high were all valid, the first after each of 9 vdda dips
among them; the listed misses (en high while vddd ramps, a clock faster than its range) break the
rules of use above and fail as expected, and short pulses on fast now pass (doc/logic.md).

## Model

model/sampler.sv is written as its equations (gain error, pedestal polynomial, hold feedthrough,
settling, tracking lag and gain terms, aperture delay) and fitted at each corner by model/extract.py
from the corner's own transistor runs (doc/model.md). It agrees with the transistors' fast-mode SFDR
within 1.74 dB at every corner, with a column-normalised condition number of 30.6 (CI's run of
9a486c2). On the core before the Nyquist repair it agreed within 2.49, 1.38 and 2.61 dB on tones at
1.125, 3.875 and 7.125 MHz that the fit never saw, but three pairs of fit records put its SFDR at
1.875 MHz 5.55 dB apart (make model-check and make model-seeds, doc/model.md, not run again on the
repaired core), so use the model's distortion figures to within a few dB.

## Device stress

The kit rates hv MOS gates at 3.3 V (SG13G2 process specification, sections 2.4 and 2.5); the
specification's supply range reaches 3.6 V and stands. The func bench prints the largest |VGS| or |VGD|
of any hv MOS over its run, and the post names the device (CI's run of 9a486c2, 205 hv MOS):

| corner | vdda | largest \|VGS\| or \|VGD\| | excess over vdda | device |
|---|---|---|---|---|
| tt | 3.3 V | 3.473 V | 0.173 V | clkgen, starved stage s3 (XMP3) |
| ss_hot | 3.0 V | 3.157 V | 0.157 V | clkgen, en_hb inverter (XMPE) |
| ss_cold | 3.0 V | 3.143 V | 0.143 V | clkgen (XMP2) |
| ff_cold | 3.6 V | 3.760 V | 0.160 V | clkgen, en_hb inverter (XMPE) |

Rail-to-rail gates use L >= 0.6 um (NMOS) and L >= 0.5 um (PMOS). The project row gate_over_rail (at
most 0.1 V) is not met after three recorded attempts on the clock generator and stands in
signoff/pending. vok's own worst device is 0.078 V over vdda (vok_tr, ss_hot, schematic).

## Bias lines

The bias block mirrors the 10 uA at pin iref into five lines. Iu is 10 uA in fast mode and 10/6 uA in
slow mode. The sources of vbn, vbp and vbcn are several units strong so that each line recovers from
the sop's switching within the track phase (review R2). Values at tt are from bias_dc (`signoff sim`, tt) on db5523f.

| line | set by | value at tt, fast |
|---|---|---|
| vbn | XMln, 18 NMOS fingers of 4u/1u as a diode at 12 Iu | 0.785 V |
| vbp | XMlp, 12 PMOS units (6u/1u) as a diode at 12 Iu, in series with vbn | 2.334 V |
| vbcn | follower XM1n at 4 Iu, from a 2 Iu chain (unit diode on 0.05 V across R1n) | 0.972 V |
| vbcp | follower XM1p at 1.5 Iu, from an Iu chain (unit diode under 0.3 V across R1p) | 1.818 V |
| vbsf | XMsf, half a PMOS unit as a diode at Iu/2 | 2.334 V |

A unit device on vbp carries Iu, and the sop's tail is 25 PMOS units. Each sink is 30 fingers of 4u/1u on vbn (18 Iu), so that it saturates at about 0.2 V, and stays on in hold. These line values are from the bias block's own bench on db5523f; the sop's larger tail and sinks since then load the lines more, and bias_dc and bias_ripple were not run again on them.

## Drawn core

![layout](plots/sh_core_layout.png)

sh_core measures 184.3 x 97.0 um (17,879 um2, `signoff run signoff/core.toml` on 230c435, this 8-core
machine). The two halves are mirror images about the vertical axis, each input pair is drawn as two
rows of two-finger groups in common-centroid order, and the ten cap_cmim units below them run D A B B A
B A A B D (A on hp, B on hn, D dummies on vss). Phase and bias lines run straight across both halves, so
each half sees the same wiring. Each hold node carries a reversed dummy PMOS (8 fingers of 4u/0.6u)
whose gate is the other half's common source and whose drain and source are the hold node, so it never
conducts and gives each hold node the other half's coupling through the same kind of overlap as the
input device's; a vdda trunk between the fb and cs trunks keeps their own coupling small. signoff/core.toml
holds DRC, LVS, the core's own track-error row and two of the kit's rules measured on the GDS by
layout/rules.py (LU.b and the wide-line space).

Magic extracts one MOS per gate finger (338 against the schematic's 40), which simulated 2.2 times
slower than the schematic. `make pex` merges each device's fingers back into one instance
(layout/merge_fingers.py), and signoff/sampler.toml signs off on that netlist (doc/failures.md).


## Plots

Generated with measure/plots.py from the run named in each caption (CI's run of 9a486c2, make model-spectrum and make sweep on the same circuits). make model-check was not run on the repaired core, so the frequency plot carries no check tones.

| plot | shows |
|---|---|
| ![](plots/spectrum_fast.png) | spectrum of the 128 held samples, fast mode, tt, extracted core |
| ![](plots/corners.png) | SFDR in both modes and the pedestal at each corner |
| ![](plots/held_error.png) | held error against the input level after the best-fit line, each corner |
| ![](plots/loop_gain.png) | loop gain and phase of a sampling OTA in both modes, tt |
| ![](plots/wake_ready.png) | wake from en with ready, fast mode, tt |
| ![](plots/model_spectrum.png) | the model's 4096-sample spectrum, fast mode |
| ![](plots/sfdr_vs_frequency.png) | SFDR against input frequency: the model fitted at tt (make model-spectrum), the transistors at tt in 128 samples at 1.875 MHz (CI's run of 9a486c2) and make sweep's 64-sample tones at tt and ss_hot, extracted core |
| ![](plots/sh_core_layout.png) | the drawn core |
