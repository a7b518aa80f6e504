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
the worst corner; it reaches 89.6 dBc at ss_cold (CI's run of 89d943b, extracted).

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

From CI's run of 89d943b (`bash .ci/run` in a clean clone with an empty HOME), every corner of the
locked set. The core is simulated from its extraction with the fingers merged and the other blocks as
schematics (**extracted**); doc/datasheet.md has every figure with its corners and source.
`signoff run signoff/core.toml` ended SIGNOFF PASS (DRC, LVS, the core's track-error row, the kit's
LU.b and wide-metal rules measured by layout/rules.py). `signoff run signoff/sampler.toml` ended
SIGNOFF OPEN: the only failed item is gate_over_rail, which stands in signoff/pending.

| row | limit | worst figure | source | state |
|---|---|---|---|---|
| sfdr_fast | >= 60 dBc | 89.6 dBc at ss_cold (tt 96.1) | extracted | met |
| sfdr_fast_mismatch | >= 60 dBc, 10 samples | 95.6 dBc | extracted | met |
| sfdr_slow | >= 62 dBc | 95.8 dBc at ss_cold | extracted | met |
| pedestal | <= 0.5 mV | 0.041 mV at ss_cold | extracted | met |
| phase_margin | >= 55 deg | 57.14 deg at ff_cold, fast | extracted | met |
| wake | <= 1000 ns | 197 ns | extracted | met |
| pd_current | <= 0.5 uA | 0.0093 uA at ff_cold | extracted | met |
| power_fast, power_slow | <= 4, 0.8 mW | 2.92, 0.488 mW at tt | extracted | met |
| function_tt, function | <= 1.76 mV | 0.016 mV at tt, 0.035 mV at ss_cold | extracted | met |
| model_agreement | <= 3 dB | 1.90 dB at ss_hot (0.49 to 1.04 elsewhere) | model against extracted | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | logic in Icarus | met |
| logic_setup_slack, logic_hold_slack, logic_route | >= 0, >= 0 ns, 0 | 4.001 ns, 0.106 ns, 0 | routed logic | met |
| offset_sigma, noise (stretch) | <= 4 mV, <= 250 uVrms | 3.43 mV, 208.5 uVrms (estimate) | extracted | met |
| model_sfdr (project, review M2) | >= 60 dBc | 97.1 dBc at tt | model | met |
| ready rows (project) | <= 1.76 mV | 0.394 mV (ready_mode_down, tt) | extracted with seq in d_cosim | met |
| sfdr_window_low, sfdr_window_high (project, review R7) | >= 60 dBc | 84.6 dBc at 0.9 V, ss_hot; 88.0 dBc at 1.1 V, ss_cold | extracted | met |
| sfdr_nyquist (project, review R8) | >= 60 dBc | 88.8 dBc at 7.25 MHz, ss_hot | extracted | met |
| phase_margin_window (project, review R7) | >= 55 deg | 57.19 deg at ff_cold, fast, 0.45 V out | extracted | met |
| gate_over_rail (project, review R1) | <= 0.1 V | 0.173 V at tt, clock generator | extracted | **missed**, listed |

The three planted faults of signoff/sampler.toml were caught in the same run: fault-circuit-1
(model_sfdr, 29.4 dBc), fault-circuit-2 (pd_current) and fault-logic (logic_bench); fault-layout is
signoff/core.toml's. signoff/pending also lists the block budgets not met (sop DC gain, follower
settling, clock-path current, hold-edge delay), the logic testbench's listed misses, the model's fitted
range and CI's time on this machine.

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

CI's run of 89d943b took 79 min on this session's machine's 8 cores (make test 4756 s: the sampler's
benches 4137 s and its three planted faults 518 s), and the benches' simulator wall time was 36,433 s
(`python3 -m measure.ci_time build/signoff/sampler`; a command's runs add up). Both are over the
issue's 45 min and 20,000 s, which were measured on an earlier session's machine, and stand in
signoff/pending (ci-time). This machine is slower: the ten benches whose decks and circuits are the
same as in CI's run of db5523f (func, offset, wake, mode_up, mode_down, pedestal, wake_slow, sfdr_tone,
pm_window, pm) took 1.85 times as long as there (1.56 to 2.21 bench by bench). Divided by 1.85, an
estimate and not a run, this run comes to 19,687 s and 43 min, against 21,174 s and about 42 min for
db5523f on the earlier machine. A second clean-clone CI run, of abd4b0d (decks byte-identical), gave every
figure the same, in 78 min (make test 4693 s) and 35,883 s. Shares of the 36,433 s:

| bench | runs | share |
|---|---|---|
| sfdr_fast (with the 10 mismatch samples) | 14 | 31.7 % |
| model (fit records and the sfdr_fast deck) | 4 | 24.3 % |
| sfdr_slow | 4 | 11.3 % |
| func, offset | 4, 20 | 3.6 %, 4.8 % |
| wake, pedestal, mode_up, mode_down, wake_slow | 20 | 17.2 % |
| sfdr_tone (the window's ends and the Nyquist tone) | 4 | 4.0 % |
| pm_window | 16 | 0.9 % |
| pd, pm, noise, flow, logic | 18 | 2.1 % |

The envelope's new rows cost 1,774 s here (sfdr_tone 1,451 s, pm_window 323 s), 997 s in db5523f's
run. They are paid by savings measured deck against deck (doc/failures.md): shorter records and 1 ns
steps in wake, mode, pedestal, offset and func; the model's fit records as behavioural sources, which
set no breakpoint at each of their points (21 % fewer time points in the fast record, 8 % in the slow);
2 ns maximum steps in sfdr_slow (25 % fewer time points at ss_cold, SFDR within 0.01 dB) and sfdr_fast
(4 % fewer, SFDR within 0.5 dB). Against the unchanged benches' 1.85, the model bench came to 24 %
below db5523f's and sfdr_slow to 20 % below; sfdr_fast came to 11 % above, against its 4 % fewer time
points, which shows how far one run's wall times spread with the load beside them. The model's fit
records now run one after the other beside the tone, so the bench holds two cores rather than three.
No row, corner or sample was dropped.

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
