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

The figures below come from `bash .ci/run` in a clean clone of commit 9ac56ca with an empty HOME,
on 2026-12-24 (make test: `signoff run` on signoff/core.toml and signoff/sampler.toml), at every
corner of the locked set (tt; ss_hot: ss, 3.0 V, 85 C; ss_cold: ss, 3.0 V, -40 C; ff_cold: ff, 3.6 V,
-40 C). sh_core is simulated from its extraction with the fingers merged (**extracted** below); the
other blocks are schematic. The run ended SIGNOFF OPEN: everything that failed stands in
signoff/pending. Nothing here comes from the model, which is not built yet.

| row | limit | worst figure | where | netlist | state |
|---|---|---|---|---|---|
| sfdr_fast | >= 60 dBc | 79.0 dBc (tt 88.6, ss_cold 89.3, ff_cold 97.6) | ss_hot | extracted core | met |
| sfdr_fast_mismatch | >= 60 dBc, 10 samples | 81.8 dBc (10 samples 81.8 to 90.6) | tt, sample 4 | extracted core | met |
| sfdr_slow | >= 62 dBc | 94.7 dBc (tt 100.2, up to 101.9) | ff_cold | extracted core | met |
| pedestal | <= 0.5 mV | 0.293 mV (tt 0.097, ss_cold 0.012, ff_cold 0.016) | ss_hot | extracted core | met |
| phase_margin | >= 55 deg, both modes | 57.89 deg fast (tt 61.4; slow 62.7 to 69.1) | ff_cold, fast | extracted core | met |
| wake | <= 1000 ns | 197 ns (ff_cold 134) | tt, ss_hot, ss_cold | extracted core | met |
| pd_current | <= 0.5 uA at 85 C | 0.0075 uA | ff_cold | extracted core | met |
| power_fast | <= 4 mW | 2.97 mW | tt | extracted core | met |
| power_slow | <= 0.8 mW | 0.494 mW | tt | extracted core | met |
| function_tt | <= 1.76 mV | 0.048 mV | tt | extracted core | met |
| function | <= 1.76 mV | 0.144 mV (tt 0.048, ss_cold 0.040, ff_cold 0.021) | ss_hot | extracted core | met |
| gate_over_rail (project) | <= 0.1 V | 0.174 V (ss_hot 0.156, ss_cold 0.142, ff_cold 0.160), clkgen | tt | extracted core | missed, listed in signoff/pending |
| model_agreement | <= 3 dB | not measured | | | pending: the model is not built |
| logic_bench, logic_reset | 0 | not measured | | | pending: the logic is not built |
| logic_setup_slack, logic_hold_slack, logic_route | >= 0 ns, >= 0 ns, 0 | not measured | | | pending: the logic and its flow are not built |
| offset_sigma (stretch) | <= 4 mV sigma | 3.72 mV, 20 samples | tt | extracted core | met (stretch) |
| noise (stretch) | <= 250 uVrms | 199.4 uVrms, an estimate from .noise | worst corner | extracted core | met (stretch) |
| wake_slow (project, stretch) | <= 2500 ns | 1009 ns | every corner | extracted core | met (stretch) |
| mode_to_fast (project, stretch) | <= 1000 ns | 134 ns (72 at tt) | ss_hot | extracted core | met (stretch) |
| mode_to_slow (project, stretch) | <= 2500 ns | 509 ns | every corner | extracted core | met (stretch) |

The ready rows came after that run. The logic (rtl/seq.sv, N_FAST = 5, N_SLOW = 2) runs in Icarus
beside the transistors in the wake and mode benches, and each row takes the worst error of a sample
read while ready is high. `signoff sim` on the merged extraction of the core gave the figures below,
at tt for every bench and at ss_hot for wake and mode_up; ss_cold and ff_cold were not run. The time
to ready is counted from the en pin's rise or the fast pin's edge.

| bench | corner | ready_error_mv | wake_ns | ready after the edge |
|---|---|---|---|---|
| wake | tt | 0.0001 | 196.95 | 448 ns |
| wake | ss_hot | 0.0007 | 196.95 | 448 ns |
| wake_slow | tt | 0.000003 | 1009.45 | 1510 ns |
| mode_up | tt | 0.00004 | 9.45 | 885 ns |
| mode_up | ss_hot | 0.00005 | 9.45 | 885 ns |
| mode_down | tt | 0.487 | 9.45 | 2010 ns |

mode_down's 0.49 mV comes from the fast-mode samples read with ready high before fast falls, which sit
0.48 mV from the slow-mode settled value. The mode rows read 9.45 ns because no sample after the fast
edge left the 1.76 mV band (doc/failures.md).

The core's own configuration (signoff/core.toml) ended SIGNOFF PASS in the same run: DRC clean, LVS
matched, track error within 2 mV at tt, ss_hot and ff_cold, LU.b tie distance 5.9 um, no wide-line
space below its rule, and its planted fault caught.

The same run printed the hold steps at phb, 5.5 to 9.9 mV per side on the extracted core (0.9 to 3.3
mV on the schematic), which the halves cancel in the difference, and the largest |VGS| or |VGD| of any
hv MOS over the func run: 3.760 V at ff_cold (vdda 3.6 V), in the clock generator, against the kit's
rated 3.3 V. Per block in the same runs (their stress.raw read with measure/stress.py's functions), the largest excess over vdda is 0.174 V in the clock generator,
0.127 V in the core's gcp clamp (ss_hot, from phcb's overshoot at the first edge after wake), 0.072 V
in the clk level shifter and 0.041 V in the bias. The offset sigma moved from 4.16 mV to 3.72 mV without a change to the input pair or
mirror. The bias gained devices in between, which may have changed the fixed-seed mismatch draws; this
was not checked, so the margin should be taken as small.

## CI time

CI's run of 9ac56ca took 61 min on 8 cores (make test 3669 s: signoff/core.toml about 50 s, the
sampler's benches 3501 s and its planted fault 126 s). The ngspice wall time of each bench, from its
run folders (`python3 -m measure.ci_time build/signoff/sampler`), 27,591 s in all:

| bench | runs | share |
|---|---|---|
| sfdr_fast (with the 10 mismatch samples) | 14 | 46.7 % |
| sfdr_slow | 4 | 18.5 % |
| offset | 20 | 7.0 % |
| func | 4 | 6.6 % |
| pedestal | 4 | 5.7 % |
| wake | 4 | 5.0 % |
| mode_up, mode_down, wake_slow | 12 | 8.4 % |
| pd, pm, noise | 16 | 2.1 % |

One sfdr_slow run takes about 20 min beside the other benches, so its run limit is 60 min
(doc/failures.md). The 61 min are over the 60 min that review R6 asks for and twice
the specification's 30 min aim; sfdr_fast's 14 runs are the first place to look.

The spectrum of the fast-mode tone at typical (`make`, from an earlier schematic run):

![spectrum](doc/plots/spectrum_fast.png)

Block budgets of the architecture that are not met yet (sop DC gain, follower settling, clock-path
current and hold-edge delay) are listed with their figures and runs in signoff/pending.
doc/design_review.rst has the review findings with their runs, doc/failures.md the design failures met
so far, doc/crossings.md the crossing runs, and doc/datasheet.md the datasheet.

## Sign-off

The project needs the tool `signoff`, which judges what the project built against the specification's
locked rows (signoff/sampler.limits.toml, an equal copy of the lock). Only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints.

## Use

- `make`: the whole circuit samples the full-scale 1.875 MHz tone in fast mode at typical
  (`signoff sim signoff/sampler.toml sfdr_fast --corner tt`), prints SFDR and power, and writes
  doc/plots/spectrum_fast.png.
- `make test`: what CI runs (the README's test command): the Python tests (`python3 -m pytest tests`),
  the drawn core and its merged extraction (`make pex`), `signoff run` on every configuration in
  signoff/, then signoff/pending.
- `make cosim`: the ready logic compiled by Icarus (build/cosim/seq.vvp), which the wake and mode
  benches run beside the transistors through ngspice's d_cosim (benches/ready.inc). `make test` builds it
  before `signoff run`.
- `make layout`, `make pex`, `make layout-plot`: the core's GDS (build/gds/sh_core.gds), its extraction
  with merged fingers (build/pex/sh_core.spice) and doc/plots/sh_core_layout.png.
- `make blocks`: the block benches of the design review at typical (by no row).
- `make crossings`: the one-time crossing runs of crossings/crossings.toml (outside CI).
- `.ci/run`: installs numpy, pytest, matplotlib and klayout, checks that ngspice, Icarus Verilog,
  signoff, Magic and the IHP kit are on the machine, and runs `make test`.

Needs: ngspice 45 with d_cosim's Icarus library (ivlng), Icarus Verilog 13 built with libvvp, Magic with
the IHP SG13G2 kit under $PDK_ROOT, signoff, Python 3 with numpy, matplotlib, pytest and klayout.

## Layout of the repository

circuits/ (blocks), benches/ (ngspice decks; harness.inc and supplies_ramp.inc are the common bench
around the sampler), measure/ (Python posts: SFDR, function fit, pedestal, wake, ready, loop gain,
device stress), tests/ (pytest, with tests/cases/), signoff/ (configuration, locked limits, pending),
layout/ (the core's Magic script, the rule measurements, the finger merge, the layout plot), crossings/
(the crossing configuration), doc/ (review table, design failures, crossings, datasheet, plots).
