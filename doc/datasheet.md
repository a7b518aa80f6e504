# labile-sampler datasheet (first transistor cut)

Pseudodifferential switched-op-amp sample-and-hold, IHP SG13G2, sg13_hv MOS. Every figure is from the
**schematic** (the core is not drawn yet; nothing here is from the model, which is not built yet). Row
figures come from CI's run of commit 5650f4d (`signoff run signoff/sampler.toml` in a clean clone, every
corner); the README's results table lists them with limits and corners. Block figures name their bench
and corner (`signoff sim signoff/sampler.toml BENCH --corner C`).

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
| SFDR, fast, 1.875 MHz full scale | 67.7 dBc (73.4 at tt) | ss_hot |
| SFDR, fast, 10 mismatch samples | 72.4 dBc | tt |
| SFDR, slow, 234.375 kHz full scale | 100.1 dBc | ss_hot |
| hold pedestal, spread over nine levels after a line | 0.336 mV (0.120 at tt) | ss_hot |
| hold steps per side (common to both halves) | phc 18.7 to 22.1 mV, phb 0.9 to 3.3 mV | all |
| largest held-sample error in the function test | 0.457 mV (0.243 at tt) | ss_hot |
| OTA phase margin, fast / slow | 58.96 / 64.5 deg | ff_cold |
| OTA unity-gain frequency, fast / slow | 81 to 123 / 25 to 41 MHz | all |
| wake from en, fast, to within 1.76 mV | 197 ns | tt, ss_hot, ss_cold |
| wake from en, slow | 1009 ns | all |
| settling after a mode change, to fast / to slow | 72 / 509 ns | all |
| power, fast / slow | 2.28 / 0.397 mW | tt |
| vdda current in power-down, clock running, 85 C | 0.0069 uA | ff_cold |
| differential offset, sigma of 20 samples | 4.62 mV (over the 4 mV stretch goal) | tt |
| differential output noise, an estimate from .noise in track | 198.7 uVrms (190.0 at tt) | ss_hot |

Noise: ngspice has no periodic noise analysis, and its devices are silent in transient; the figure is
the track-mode output noise from .noise, integrated from 1 kHz to 1 GHz, standing for the held noise.

## Device stress (design review DR6)

The kit rates hv MOS gates at 3.3 V (SG13G2 process specification, sections 2.4 and 2.5); the
specification's supply range reaches 3.6 V and stands. The func bench prints the largest |VGS| or |VGD|
of any hv MOS over its run:

| corner | vdda | largest \|VGS\| or \|VGD\| | device |
|---|---|---|---|
| tt | 3.3 V | 3.73 V | clk level shifter, output PMOS (XMPOB) |
| ss_hot | 3.0 V | 3.35 V | clk level shifter, output PMOS (XMPOB) |
| ss_cold | 3.0 V | 3.28 V | clk level shifter, latch PMOS (XMP2) |
| ff_cold | 3.6 V | 4.05 V | clk level shifter, latch PMOS (XMP1) |

Rail-to-rail gates use L >= 0.6 um (NMOS) and L >= 0.5 um (PMOS). The level shifter's latch overshoots
the rail during an edge; it stays open in signoff/pending (`lvlsh-stress`).

## Plots

- doc/plots/spectrum_fast.png: spectrum of the 128 held samples, fast mode, tt (schematic, CI's run
  of 5650f4d).
