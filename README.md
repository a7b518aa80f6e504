# labile-sampler

A pseudodifferential sample-and-hold for the baseband ADC of a duty-cycled low-power radio receiver, on
IHP SG13G2 with sg13_hv MOS: vdda 3.0 to 3.6 V, -40 to 85 C, 16 MS/s or 2 MS/s selected by a pin, a
power-down pin for the gaps between receive bursts, and a ready output that tells the ADC when samples
are valid. Each half is a switched op-amp: a slew-enhanced PMOS-input folded cascode in unity-gain
feedback onto its own 1 pF cap_cmim hold capacitor, whose output cascodes are shut off still in
saturation by phc, with the tail cut in its source leg at the same edge and the mirror td later (after
Dai and Harjani, "CMOS Switched-Op-Amp-Based Sample-and-Hold Circuit"). A reversed dummy PMOS from each
half's floating common source to the other half's hold node, matched to the input device's overlap,
cancels the drift of the held value near Nyquist. A PMOS source follower drives each output into the ADC's 1 pF. The input common mode may lie
anywhere from 0.9 to 1.1 V. The headline figure is 60 dBc SFDR in fast mode on the extracted core at
the worst corner; it reaches 86.3 dBc at ss_cold (CI's run of 9a486c2, extracted).

```
 pins on vddd (1.2 V)          blocks on vdda (3.3 V)
 en ───┬──> lvlsh ──────── en_h ──> bias, clkgen, vok (power-down; bufsf through vbsf)
 clk ──┼──> lvlsh (en) ─── clk_h ──> clkgen ── phc phcb phb phbb ──┐
 iref ─┼──────────────────────────> bias ── vbn vbp vbcn vbcp ─────┤
       │   mode ──> lvlsh ── fast_h ──> bias (range)   vbsf ──┐    v
 vip, vin (200 ohm) ──────────────────────────> sh_core: 2 x (sop + 1 pF cap_cmim)
       │                                                      v    │ hp, hn
       │                                    vop, von <── 2 x bufsf <┘ ──> ADC, 1 pF each
       │   ok <── vok (vdda present, on vddd)
       v
 seq (logic on vddd): clk, en, fast, ok ──> mode, ready       one ground: vss (substrate)
```

The blocks are hand-written SPICE under circuits/ (sop, sh_core, bufsf, bias, clkgen, lvlsh, vok and
the level above, sampler.spice). The core (sh_core) is drawn in layout/sh_core.tcl with the kit's Magic
generators and every sampler bench simulates its extraction. The ready logic is rtl/seq.sv: it
synchronises en, ok and fast, holds the bias range in its mode register (the macro's pin mode, changed
only at a clk rise once the sampler is awake) and raises ready a fixed count of clk periods after a
wake or a change of range. vok tells seq whether vdda is present. seq is taken through the kit's
OpenROAD flow by flow/run.sh. model/sampler.sv is the real-number model that system simulations use,
written as its equations and fitted at each corner by model/extract.py. The datasheet is
doc/datasheet.md.

## Results

From CI's run of 9a486c2 (`bash .ci/run` in a clean clone with an empty HOME, this 8-core machine),
every corner of the locked set. The core is simulated from its extraction with the fingers merged and
the other blocks as schematics (**extracted**); doc/datasheet.md has every figure with its corners and
source. `signoff run signoff/core.toml` ended SIGNOFF PASS (DRC, LVS, the core's track-error row, the
kit's LU.b and wide-metal rules measured by layout/rules.py). `signoff run signoff/sampler.toml` ended
SIGNOFF OPEN: the two failed items, ready_vdda_dip and gate_over_rail, stand in signoff/pending.

| row | limit | worst figure | source | state |
|---|---|---|---|---|
| sfdr_fast | >= 60 dBc | 86.3 dBc at ss_cold (tt 98.3) | extracted | met |
| sfdr_fast_mismatch | >= 60 dBc, 10 samples | 96.8 dBc | extracted | met |
| sfdr_slow | >= 62 dBc | 95.4 dBc at ff_cold | extracted | met |
| pedestal | <= 0.5 mV | 0.088 mV at ss_cold | extracted | met |
| phase_margin | >= 55 deg | 62.43 deg at ff_cold, slow | extracted | met |
| wake | <= 1000 ns | 197 ns | extracted | met |
| pd_current | <= 0.5 uA | 0.0116 uA at ff_cold | extracted | met |
| power_fast, power_slow | <= 4, 0.8 mW | 3.23, 0.552 mW at tt | extracted | met |
| function_tt, function | <= 1.76 mV | 0.015 mV at tt, 0.045 mV at ss_cold | extracted | met |
| model_agreement | <= 3 dB | 1.74 dB at ss_hot (0.38 to 0.90 elsewhere) | model against extracted | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | logic in Icarus | met |
| logic_setup_slack, logic_hold_slack, logic_route | >= 0, >= 0 ns, 0 | 3.917 ns, 0.107 ns, 0 | routed logic | met |
| offset_sigma, noise (stretch) | <= 4 mV, <= 250 uVrms | 5.49 mV, 237.8 uVrms (estimate) | extracted | **offset missed**, listed; noise met |
| model_sfdr, model_condition (project) | >= 60 dBc, <= 1000 | 97.4 dBc at tt, 30.6 | model | met |
| ready rows (project): wake, wake_slow, mode_up, mode_down, vdda_late | <= 1.76 mV | 0.792 mV (ready_mode_down, ss_cold) | extracted with seq in d_cosim | met |
| ready_vdda_dip (project, review R9) | <= 1.76 mV | 7.875 mV at ss_hot (1.585 mV at best) | extracted with seq in d_cosim | **missed**, listed |
| vok_trip_high, vok_trip_low (project) | <= 2.8 V, >= 2.5 V | 2.783 V at ss_cold, 2.556 V at ff_cold | schematic | met |
| sfdr_window_low, sfdr_window_high (project, review R7) | >= 60 dBc | 82.1 dBc at 0.9 V, ss_hot; 82.3 dBc at 1.1 V, ss_cold | extracted | met |
| sfdr_nyquist (project, reviews R8 and R16), every corner | >= 60 dBc | 82.5 dBc at 7.25 MHz, ss_hot (86.6 at tt) | extracted | met |
| phase_margin_window (project, review R7) | >= 55 deg | 62.2 deg at ff_cold, slow, 0.45 V out | extracted | met |
| gate_over_rail (project, review R1) | <= 0.1 V | 0.173 V at tt, clock generator | extracted | **missed**, listed |

The three planted faults of signoff/sampler.toml were caught in the same run: fault-circuit-1
(model_sfdr, 26.3 dBc), fault-circuit-2 (pd_current, 13.4 uA) and fault-logic (logic_bench, 15
failures); fault-layout is signoff/core.toml's. signoff/pending also lists the block budgets not met
(sop DC gain, follower settling, clock-path current, hold-edge delay), the logic testbench's listed miss
(a), the model's seed spread, vok's misses at the crossings, the offset stretch row and CI's time.

## Use

Two commands do the set-up and the work:

- `make` runs the main job: it draws and extracts the core if it is not built yet (`make pex`), then
  the whole circuit samples the full-scale 1.875 MHz tone in fast mode at typical on the extracted core
  (`signoff sim signoff/sampler.toml sfdr_fast --corner tt`), prints SFDR and power and writes
  doc/plots/spectrum_fast.png.
- `make test` runs what CI runs: the Python tests, the drawn core and its merged extraction, the logic
  for the benches' d_cosim, then `signoff run` on every configuration in signoff/, then prints
  signoff/pending. `.ci/run` installs numpy, scipy, pytest, matplotlib and klayout, checks that the
  tools are on the machine and runs `make test`.

The project needs the sign-off tool **signoff**, which judges what the project built against the
specification's locked rows (signoff/sampler.limits.toml, an equal copy of the lock). Only a last line
of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints.

Other targets: `make logic` (the logic's testbench around the model and its reset test), `make
model-burst`, `make model-spectrum`, `make model-check` and `make model-seeds` (doc/model.md), `make
flow` (doc/flow.md),
`make cosim`, `make layout`, `make pex`, `make layout-plot`, `make plots` (the datasheet's curves),
`make blocks` (block benches at typical), `make crossings` (doc/crossings.md), `make window` (the
input common mode's window at both ends, every corner) and `make sweep` (SFDR against input frequency
at tt and ss_hot), the last two recorded in the datasheet's "Input envelope".

Needs: ngspice 45 with d_cosim's Icarus library, Icarus Verilog 13, Magic, KLayout, OpenROAD-flow-scripts
($FLOW_HOME) with Yosys and OpenROAD, the IHP SG13G2 kit under $PDK_ROOT, signoff, and Python 3 with
numpy, scipy, matplotlib, pytest and klayout.

## CI time

CI's budget is the project's, stated at the reference speed: at most 45 min on 8 cores in a clean clone
and at most 20,000 s of simulator time (`python3 -m measure.ci_time build/signoff/sampler`, the
benches' ngspice wall time, a command's runs added up). A machine's speed factor is the median time of
one copy of a fixed reference deck per core, run side by side, against 23.0 s on the reference machine;
figures are divided by it.

CI's run of 9a486c2 took 55.9 min on this machine's 8 cores (make test 3352 s: the sampler's spec
stage 2868 s and its three planted faults 401 s) and 24,646 s of simulator time. The machine's factor
read 1.24 on the idle machine just before the run and 1.12 just after, so at the reference speed the
run comes to 45.1 min and 19,876 s, or 49.9 min and 22,005 s. The wall time is over the 45 min by the
first factor and both are over by the second, so ci-time stays in signoff/pending. Shares of the
24,646 s:

| bench | runs | share |
|---|---|---|
| sfdr_fast (with the 10 mismatch samples) | 14 | 29.9 % |
| model (fit records and the sfdr_fast deck) | 4 | 23.2 % |
| sfdr_slow | 4 | 9.4 % |
| sfdr_tone (the window's ends and the Nyquist tone at every corner) | 7 | 6.9 % |
| func, offset | 4, 20 | 3.0 %, 4.6 % |
| wake, wake_slow, mode_up, mode_down, pedestal | 20 | 15.1 % |
| vdda_dip, vdda_late, vok_tr | 12 | 5.5 % |
| pd, pm, pm_window, noise, flow, logic | 34 | 2.3 % |

The rows added since the clean-clone run of 99bf9ab (16,720 s on the reference machine) cost about
2,080 s here: vdda_dip 928 s, vdda_late 380 s, vok_tr 38 s and the Nyquist tone at three more corners
about 730 s. No saving was measured against them in this work.

## Documents

doc/datasheet.md (pins, conditions, every row with its source and run, the plots), doc/model.md (the
model's equations, fit and agreement), doc/logic.md (seq, its rules and testbench), doc/flow.md (the
logic's flow), doc/design_review.rst (every review finding with the run that covers it),
doc/failures.md (design failures met, with cause and fix), doc/crossings.md (the crossing runs).

## Layout of the repository

circuits/ (blocks), benches/ (ngspice decks; harness.inc and supplies_ramp.inc are the common bench
around the sampler, ready.inc the logic in d_cosim), measure/ (Python posts and the plots), model/ (the
real-number model, its fit and its committed tt parameters), rtl/ (seq.sv), tb/ (the logic's testbench
and reset test), flow/ (the OpenROAD flow), layout/ (the core's Magic script, rule measurements, finger
merge, layout plot), signoff/ (configurations, locked limits, pending), tests/ (pytest, cases/,
faults/), crossings/, doc/.
