# labile-sampler

A pseudodifferential sample-and-hold for the baseband ADC of a duty-cycled low-power radio receiver, on
IHP SG13G2 with sg13_hv MOS: vdda 3.0 to 3.6 V, -40 to 85 C, 16 MS/s or 2 MS/s selected by a pin, and a
power-down pin for the gaps between receive bursts. Each half is a switched op-amp: a slew-enhanced
PMOS-input folded cascode in unity-gain feedback onto its own 1 pF cap_cmim hold capacitor, whose output
cascodes are shut off still in saturation by phc, with the tail, sinks and mirror cut td later in their
source legs by phb (after Dai and Harjani, "CMOS Switched-Op-Amp-Based Sample-and-Hold Circuit").
A PMOS source follower drives each output into the ADC's 1 pF.

## Block diagram

```
 pins on vddd (1.2 V)          blocks on vdda (3.3 V)
 en ───┬──> lvlsh ──────── en_h ──> bias, clkgen (power-down; bufsf through vbsf)
 fast ─┼──> lvlsh ──────── fast_h ─> bias (range)
 clk ──┼──> lvlsh (en) ─── clk_h ──> clkgen ── phc phcb phb phbb ──┐
 iref ─┼──────────────────────────> bias ── vbn vbp vbcn vbcp ─────┤
       │                                       vbsf ──────────┐    v
 vip, vin (200 ohm) ──────────────────────────> sh_core: 2 x (sop + 1 pF cap_cmim)
       │                                                      v    │ hp, hn
       v                                    vop, von <── 2 x bufsf <┘ ──> ADC, 1 pF each
      seq (logic on vddd, not built yet) ──> ready     one ground: vss (substrate)
```

Circuits (circuits/, hand-written SPICE, one block a file): sop.spice (switched op-amp), sh_core.spice
(the two halves with their hold capacitors), bufsf.spice, bias.spice, clkgen.spice, lvlsh.spice, and
sampler.spice, the level above with estimated wire loads (the kit's cparasitic) on the nets between
blocks. The core (sh_core) is drawn in layout/sh_core.tcl with the kit's Magic generators, and every
sampler bench simulates its extraction. The logic (rtl/seq.sv, ready) and the real-number model are
later work; they stand in signoff/pending.

## Bias lines

The bias block mirrors the 10 uA at pin iref into five lines. Iu is 10 uA in fast mode and 10/6 uA in
slow mode. The sources of vbn, vbp and vbcn are several units strong so that each line recovers from
the sop's switching within the track phase (review R2). Values at tt are from bias_dc before that change;
the devices were scaled at equal current density.

| line | set by | value at tt, fast |
|---|---|---|
| vbn | XMln, 12 NMOS units (2u/1u) as a diode at 12 Iu | 0.909 V |
| vbp | XMlp, 12 PMOS units (6u/1u) as a diode at 12 Iu, in series with vbn | 2.334 V |
| vbcn | follower XM1n at 4 Iu, from a 2 Iu chain (unit diode on 0.15 V across R1n) | 1.121 V |
| vbcp | follower XM1p at 1.5 Iu, from an Iu chain (unit diode under 0.3 V across R1p) | 1.818 V |
| vbsf | XMsf, half a PMOS unit as a diode at Iu/2 | 2.334 V |

A unit device on vbn or vbp carries Iu; the sop's sinks are 16 NMOS units and its tail 17 PMOS units.

## The drawn core

![layout](doc/plots/sh_core_layout.png)

sh_core measures 156.1 x 97.0 um (15,142 um2, `signoff run signoff/core.toml`). The two halves are
mirror images about the vertical axis, each input pair is drawn as two rows of two-finger groups in
common-centroid order, and the ten cap_cmim units below them run D A B B A B A A B D (A on hp, B on
hn, D dummies on vss). Phase and bias lines run straight across both halves, so each half sees the same
wiring: the extraction has 75.2 fF on hp and 74.4 fF on hn. signoff/core.toml holds DRC, LVS, the
core's own track-error row and two of the kit's rules measured on the GDS by layout/rules.py (LU.b tie
distance 5.9 um against 20 um; no wide-line space below its rule).

Magic extracts one MOS per gate finger (306 against the schematic's 40), which simulated 2.2 times
slower than the schematic. `make pex` merges each device's fingers back into one instance
(layout/merge_fingers.py), and signoff/sampler.toml signs off on that netlist (doc/failures.md).

## Results

Every figure below comes from one run: `bash .ci/run` (make test, then `signoff run
signoff/sampler.toml`) in a clean clone of commit 5650f4d, on 2026-12-24, with every corner of the
locked set (tt; ss_hot: ss, 3.0 V, 85 C; ss_cold: ss, 3.0 V, -40 C; ff_cold: ff, 3.6 V, -40 C). All are
**schematic** figures: the core is not drawn yet, so the rows that the specification wants on the
extracted core are shown on the schematic and stay open under `core-layout` in signoff/pending. Nothing
here comes from the model, which is not built yet. That run ended SIGNOFF OPEN: every failed item stands
in signoff/pending. CI's run of the later commit 9678a08 (shorter mode-change benches, tests and docs)
gave the same figures in every row, ended SIGNOFF OPEN as well, and took 30.6 min on 8 cores (make test
1833 s; `signoff run` 30.5 min of it).

| row | limit | worst figure | where | netlist | state |
|---|---|---|---|---|---|
| sfdr_fast | >= 60 dBc | 67.7 dBc (tt 73.4, ss_cold 82.1, ff_cold 77.5) | ss_hot | schematic | met on the schematic; extracted core pending |
| sfdr_fast_mismatch | >= 60 dBc, 10 samples | 72.4 dBc (10 samples 72.4 to 76.9) | tt, sample 1 | schematic | met on the schematic; extracted core pending |
| sfdr_slow | >= 62 dBc | 100.1 dBc (up to 102.2) | ss_hot | schematic | met |
| pedestal | <= 0.5 mV | 0.336 mV (tt 0.120, ss_cold 0.017, ff_cold 0.019) | ss_hot | schematic | met on the schematic; extracted core pending |
| phase_margin | >= 55 deg, both modes | 58.96 deg (fast); slow mode 64.5 to 70.8 | ff_cold, fast | schematic | met on the schematic; extracted core pending |
| wake | <= 1000 ns | 197 ns (ff_cold 134) | tt, ss_hot, ss_cold | schematic | met |
| pd_current | <= 0.5 uA at 85 C | 0.0069 uA | ff_cold | schematic | met |
| power_fast | <= 4 mW | 2.28 mW | tt | schematic | met |
| power_slow | <= 0.8 mW | 0.397 mW | tt | schematic | met |
| function_tt | <= 1.76 mV | 0.243 mV | tt | schematic | met |
| function | <= 1.76 mV | 0.457 mV (tt 0.243, ss_cold 0.134, ff_cold 0.139) | ss_hot | schematic | met |
| model_agreement | <= 3 dB | not measured | | | pending: the model is not built |
| logic_bench, logic_reset | 0 | not measured | | | pending: the logic is not built |
| logic_setup_slack, logic_hold_slack, logic_route | >= 0 ns, >= 0 ns, 0 | not measured | | | pending: the logic and its flow are not built |
| offset_sigma (stretch) | <= 4 mV sigma | 4.62 mV, 20 samples | tt | schematic | missed (stretch, gates nothing) |
| noise (stretch) | <= 250 uVrms | 198.7 uVrms, an estimate from .noise (tt 190.0) | ss_hot | schematic | met (stretch) |
| wake_slow (project, stretch) | <= 2500 ns | 1009 ns | every corner | schematic | met (stretch) |
| mode_to_fast (project, stretch) | <= 1000 ns | 72 ns | every corner | schematic | met (stretch) |
| mode_to_slow (project, stretch) | <= 2500 ns | 509 ns | every corner | schematic | met (stretch) |

Also printed by the same run (schematic): the loop's low-frequency gain 65.1 to 65.7 dB and unity-gain
frequency 81 to 123 MHz in fast mode (25 to 41 MHz slow); the hold steps at phc (18.7 to 22.1 mV per
side) and at phb (0.9 to 3.3 mV per side), which the halves cancel in the difference; and the largest
|VGS| or |VGD| of any hv MOS over the func run, 4.05 V at ff_cold (vdda 3.6 V, the clk level shifter's
latch during an edge), 3.73 V at tt, against the kit's rated 3.3 V (open: `lvlsh-stress` in
signoff/pending).

The spectrum of the fast-mode tone at typical (`make`, schematic):

![spectrum](doc/plots/spectrum_fast.png)

Block budgets of the architecture that are not met yet (sop settling and gain, bias-line ripple,
follower settling, clock-path current and hold-edge delay) are listed with their figures and runs in
signoff/pending; doc/review.md has the design review's findings with their runs, doc/failures.md the
design failures met so far, and doc/datasheet.md the datasheet.

## Sign-off

The project needs the tool `signoff`, which judges what the project built against the specification's
locked rows (signoff/sampler.limits.toml, an equal copy of the lock). Only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints.

## Use

- `make`: the whole circuit samples the full-scale 1.875 MHz tone in fast mode at typical
  (`signoff sim signoff/sampler.toml sfdr_fast --corner tt`), prints SFDR and power, and writes
  doc/plots/spectrum_fast.png.
- `make test`: what CI runs (the README's test command): the measurement code's tests
  (`python3 -m pytest tests`), `signoff run` on every configuration in signoff/, then signoff/pending.
- `make blocks`: the block benches of the design review at typical (by no row).
- `make crossings`: the one-time crossing runs of crossings/crossings.toml (outside CI).
- `.ci/run`: installs numpy, pytest and matplotlib, checks that ngspice, signoff and the IHP kit
  are on the machine, and runs `make test`.

Needs: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, signoff, Python 3 with numpy,
matplotlib and pytest.

## Layout of the repository

circuits/ (blocks), benches/ (ngspice decks; harness.inc and supplies_ramp.inc are the common bench
around the sampler), measure/ (Python posts: SFDR, function fit, pedestal, wake, loop gain, device
stress), tests/ (pytest, with tests/cases/), signoff/ (configuration, locked limits, pending),
crossings/ (the crossing configuration), doc/ (review table, design failures, plots).
