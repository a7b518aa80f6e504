# labile-sampler

A pseudodifferential sample-and-hold for the baseband ADC of a duty-cycled low-power radio receiver, on
IHP SG13G2 with sg13_hv MOS: vdda 3.0 to 3.6 V, -40 to 85 C, 16 MS/s or 2 MS/s selected by a pin, a
power-down pin for the gaps between receive bursts, and a ready output that tells the ADC when samples
are valid. Each half is a switched op-amp: a slew-enhanced PMOS-input folded cascode in unity-gain
feedback onto its own 1 pF cap_cmim hold capacitor, whose output cascodes are shut off still in
saturation by phc, with the tail, sinks and mirror cut td later in their source legs by phb (after Dai
and Harjani, "CMOS Switched-Op-Amp-Based Sample-and-Hold Circuit"). A PMOS source follower drives each
output into the ADC's 1 pF. The headline figure is 60 dBc SFDR in fast mode on the extracted core at
the worst corner; it reaches 79.0 dBc.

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
      seq (logic on vddd) ──> ready                    one ground: vss (substrate)
```

The blocks are hand-written SPICE under circuits/ (sop, sh_core, bufsf, bias, clkgen, lvlsh and the
level above, sampler.spice). The core (sh_core) is drawn in layout/sh_core.tcl with the kit's Magic
generators and every sampler bench simulates its extraction. The ready logic is rtl/seq.sv, taken
through the kit's OpenROAD flow by flow/run.sh. model/sampler.sv is the real-number model that system
simulations use, fitted at each corner by model/extract.py. The datasheet is doc/datasheet.md.

## Results

From CI's run of 696dfeb (`bash .ci/run` in a clean clone with an empty HOME), every corner of the
locked set. The core is simulated from its extraction with the fingers merged and the other blocks as
schematics (**extracted**); doc/datasheet.md has every figure with its corners and source.
`signoff run signoff/core.toml` ended SIGNOFF PASS (DRC, LVS, the core's track-error row, the kit's
LU.b and wide-metal rules measured by layout/rules.py). `signoff run signoff/sampler.toml` ended
SIGNOFF OPEN: the only failed item is gate_over_rail, which stands in signoff/pending.

| row | limit | worst figure | source | state |
|---|---|---|---|---|
| sfdr_fast | >= 60 dBc | 79.0 dBc at ss_hot (tt 88.6) | extracted | met |
| sfdr_fast_mismatch | >= 60 dBc, 10 samples | 81.8 dBc | extracted | met |
| sfdr_slow | >= 62 dBc | 94.7 dBc at ff_cold | extracted | met |
| pedestal | <= 0.5 mV | 0.293 mV at ss_hot | extracted | met |
| phase_margin | >= 55 deg | 57.89 deg at ff_cold, fast | extracted | met |
| wake | <= 1000 ns | 197 ns | extracted | met |
| pd_current | <= 0.5 uA | 0.0075 uA at ff_cold | extracted | met |
| power_fast, power_slow | <= 4, 0.8 mW | 2.97, 0.494 mW at tt | extracted | met |
| function_tt, function | <= 1.76 mV | 0.048 mV at tt, 0.144 mV at ss_hot | extracted | met |
| model_agreement | <= 3 dB | 1.01 dB at tt (0.28 to 0.73 elsewhere) | model against extracted | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | logic in Icarus | met |
| logic_setup_slack, logic_hold_slack, logic_route | >= 0, >= 0 ns, 0 | 4.001 ns, 0.106 ns, 0 | routed logic | met |
| offset_sigma, noise (stretch) | <= 4 mV, <= 250 uVrms | 3.72 mV, 199.4 uVrms (estimate) | extracted | met |
| model_sfdr (project, review M2) | >= 60 dBc | 87.6 dBc at tt | model | met |
| ready rows (project) | <= 1.76 mV | 0.56 mV (ready_mode_down, ss_hot) | extracted with seq in d_cosim | met |
| gate_over_rail (project, review R1) | <= 0.1 V | 0.174 V at tt, clock generator | extracted | **missed**, listed |

The four planted faults were caught in the same run: fault-layout (signoff/core.toml),
fault-circuit-1 (model_sfdr), fault-circuit-2 (pd_current) and fault-logic (logic_bench).
signoff/pending also lists the block budgets not met (sop DC gain, follower settling, clock-path
current, hold-edge delay), the logic testbench's listed misses and the model's fitted range.

## Use

Two commands do the set-up and the work:

- `make` runs the main job: the whole circuit samples the full-scale 1.875 MHz tone in fast mode at
  typical (`signoff sim signoff/sampler.toml sfdr_fast --corner tt`), prints SFDR and power and writes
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
model-burst`, `make model-spectrum` and `make model-check` (doc/model.md), `make flow` (doc/flow.md),
`make cosim`, `make layout`, `make pex`, `make layout-plot`, `make plots` (the datasheet's curves),
`make blocks` (block benches at typical) and `make crossings` (doc/crossings.md).

Needs: ngspice 45 with d_cosim's Icarus library, Icarus Verilog 13, Magic, KLayout, OpenROAD-flow-scripts
($FLOW_HOME) with Yosys and OpenROAD, the IHP SG13G2 kit under $PDK_ROOT, signoff, and Python 3 with
numpy, scipy, matplotlib, pytest and klayout.

## CI time

CI's run of 696dfeb took 42.5 min on this machine's 8 cores (make test 2550 s: signoff/core.toml about
1 min, the sampler's benches 2136 s and its three planted faults 350 s), within the 60 min that review
R6 and the issue ask for and above the specification's 30 min aim; the run of e291589 took 44.5 min.
CI's run of d04f6be, with the same benches except that the fast tone's first sample came 500 ns later
and wake_slow's record was 2 us shorter, took 97 min on an earlier session's machine (make test
5831 s), where each tone run took about twice as long: the time depends on the machine as much as on
the benches. The simulator wall time of each bench in the run of 696dfeb, from its run folders
(`python3 -m measure.ci_time build/signoff/sampler`; a command's side-by-side runs add up), 19,677 s
in all:

| bench | runs | share |
|---|---|---|
| sfdr_fast (with the 10 mismatch samples) | 14 | 29.6 % |
| model (fit records and the sfdr_fast deck, three runs side by side) | 4 | 29.0 % |
| sfdr_slow | 4 | 12.0 % |
| func, offset | 4, 20 | 5.3 %, 6.1 % |
| wake, pedestal, mode_up, mode_down, wake_slow | 20 | 16.2 % |
| pd, pm, noise, flow, logic | 18 | 1.8 % |

The model bench runs the fast-mode tone again at every corner, because it must run the transistors'
own sfdr_fast deck beside its fit, and fault-circuit-1 reruns it at tt after every other bench (most
of the faults' 350 s). The tone's first sample now comes 400 ns after en rather than 900 ns (5.6 % of
every tone run; SFDR within 0.012 dB at every corner). Looser simulator tolerances were tried and not
taken: the charge tolerance that halves the tone's time points moves the held samples by about 100 uV
against spurs of about 36 uV at tt (doc/failures.md).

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
