# labile-sampler datasheet

Pseudodifferential switched-op-amp sample-and-hold, IHP SG13G2, sg13_hv MOS. The core (sh_core) is
drawn and every figure below is simulated with its extraction (fingers merged) and the other blocks as
schematics, from CI's run of commit 9ac56ca (`signoff run signoff/sampler.toml` in a clean clone, every
corner).
Nothing here is from the model, which is not built yet.

## Operating conditions

| item | value |
|---|---|
| vdda | 3.0 to 3.6 V (corners at 3.0 and 3.6 V) |
| vddd | 1.08 to 1.32 V (level-shifter input side only; the logic is not built yet) |
| temperature | -40 to 85 C |
| sample rate | 16 MS/s (fast = 1) or 2 MS/s (fast = 0); clk 50% duty, high = track |
| input | vip, vin: common mode 1.0 V, +-0.45 V each (1.8 Vpp differential), from 200 ohm |
| output | vop, von: the held value shifted up by the follower, 0.75 V at tt (bufsf_dc), into 1 pF each |
| reference | iref: 10 uA into the pin, which sits at 0.70 V (bias_dc, tt) |

## Pins

| pin | dir | level | meaning |
|---|---|---|---|
| vip, vin | in | analog | input |
| vop, von | out | analog | held output, to the ADC |
| clk | in | vddd | high: track; low: hold |
| en | in | vddd | 1: on; 0: power-down; clk is gated with en on the vddd side |
| fast | in | vddd | 1: 16 MS/s range; 0: 2 MS/s range |
| iref | in | about 0.7 V | 10 uA bias reference, sunk by a diode that stays connected in power-down |
| vdda, vddd, vss | supply | 3.3 V, 1.2 V, 0 | one ground, the substrate |
| ready | out | vddd | not built yet (logic) |

## Main figures (worst over the four corners unless named)

| figure | value | corner |
|---|---|---|
| SFDR, fast, 1.875 MHz full scale | 79.0 dBc (88.6 at tt) | ss_hot |
| SFDR, fast, 10 mismatch samples | 81.8 dBc | tt |
| SFDR, slow, 234.375 kHz full scale | 94.7 dBc | ff_cold |
| hold pedestal, spread over nine levels after a line | 0.293 mV (0.097 at tt) | ss_hot |
| hold step at phb per side (common to both halves) | 5.5 to 9.9 mV | all |
| largest held-sample error in the function test | 0.144 mV (0.048 at tt) | ss_hot |
| OTA phase margin, fast / slow | 57.89 / 62.7 deg | ff_cold |
| wake from en, fast, to within 1.76 mV | 197 ns (134 at ff_cold) | tt, ss_hot, ss_cold |
| wake from en, slow | 1009 ns | all |
| settling after a mode change, to fast / to slow | 134 (72 at tt) / 509 ns | ss_hot / all |
| power, fast / slow | 2.97 / 0.494 mW | tt |
| vdda current in power-down, clock running, 85 C | 0.0075 uA | ff_cold |
| differential offset, sigma of 20 samples | 3.72 mV (4 mV stretch goal) | tt |
| differential output noise, an estimate from .noise in track | 199.4 uVrms | worst corner |
| core area | 156.1 x 97.0 um | |

Noise: ngspice has no periodic noise analysis, and its devices are silent in transient; the figure is
the track-mode output noise from .noise, integrated from 1 kHz to 1 GHz, standing for the held noise.

## Device stress (design review DR6)

The kit rates hv MOS gates at 3.3 V (SG13G2 process specification, sections 2.4 and 2.5); the
specification's supply range reaches 3.6 V and stands. The func bench prints the largest |VGS| or |VGD|
of any hv MOS over its run:

| corner | vdda | largest \|VGS\| or \|VGD\| | excess over vdda | device |
|---|---|---|---|---|
| tt | 3.3 V | 3.474 V | 0.174 V | clkgen, starved stage s3 (XMP3) |
| ss_hot | 3.0 V | 3.156 V | 0.156 V | clkgen, en_hb inverter (XMPE) |
| ss_cold | 3.0 V | 3.142 V | 0.142 V | clkgen (XMP2) |
| ff_cold | 3.6 V | 3.760 V | 0.160 V | clkgen, en_hb inverter (XMPE) |

Rail-to-rail gates use L >= 0.6 um (NMOS) and L >= 0.5 um (PMOS). The level shifters stay within 0.072 V
of their rails (4.05 V at ff_cold before review R1), the bias devices within 0.041 V and the core's gcp
clamp within 0.127 V (ss_hot; phcb overshoots vdda at the first edge after wake), in CI's run of 9ac56ca. The project row gate_over_rail (at most 0.1 V over
vdda) is not met yet and stands in signoff/pending. The func run samples its waveforms every 0.25 ns,
which can read an edge's peak low.

## Plots

- doc/plots/spectrum_fast.png: spectrum of the 128 held samples, fast mode, tt (schematic, CI's run
  of 5650f4d, before the core was drawn).
- doc/plots/sh_core_layout.png: the drawn core (make layout-plot).
