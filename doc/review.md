# Review table

One line for each finding of the design review of the plan (DR1 to DR8), with the bench or run that
covers it and its result, or the later work that will. All results are schematic simulations. Row figures come
from CI's run of commit 5650f4d (`bash .ci/run` in a clean clone: `signoff run signoff/sampler.toml`,
every corner of the locked set); block figures from `signoff sim signoff/sampler.toml BENCH --corner C`
on the same circuits, with the corner named.

| id | finding (short) | bench or run | result |
|---|---|---|---|
| DR1 | power-down with the clock running: the clk shifter's vdda nodes would toggle | pd (row pd_current, clock at 16 MHz, iref off, 85 C, every corner: CI run of 5650f4d); lvlsh_tr (toggles_pd, en low with clk running, tt) | pd_current 0.0023 to 0.0069 uA against 0.5 uA; lvlsh_tr: 0 output edges with en low, 0.011 nA from vdda. Met |
| DR2 | clamping tail, sink and mirror gates would draw charge from the bias lines | bias_ripple (whole circuit, 16 MHz, against a static copy, tt); sop_step (restart with the real lines) | The gates no longer switch, but the opened source legs let the sources float, so the channel charge still comes through vbn and vbp at each phb rise: vbn 519 mV and vbp 342 mV peak-to-peak, vbcn 719 mV; 0.5 ns before the clk rise vbn is 0.20%, vbp 0.10%, vbcn 0.54%, vbcp 0.015%, vbsf 0.011% off their static values, against 0.1%. sop settles in 28.1 ns (tt). Open: `bias-lines`, `sop-settling` in signoff/pending |
| DR3 | odd-order static terms add in amplitude; the pedestal must include OTA and follower transfer | sop_dc, bufsf_dc (tt, ss_hot); pedestal (vop - von held against the input, every corner); sfdr_fast and sfdr_slow (every corner) | sop static odd-order spread 0.020 mV (tt), 0.038 mV (ss_hot) per half; bufsf 0.010 mV (tt); pedestal 0.017 to 0.336 mV against 0.5 mV; SFDR 67.7 dBc fast and 100.1 dBc slow at the worst corner (CI run of 5650f4d). Met on the schematic; the sop's DC gain is 56.4 dB (tt) and 52.7 dB (ss_hot) at the worst level against the 80 dB budget (`sop-gain`) |
| DR4 | track settling at ss_hot with the longest td | sop_step at ss_hot (td = 2 ns, 0.9 V step, real bias lines); sfdr_fast at ss_hot | settled to 0.1 mV 29.7 ns after phb at ss_hot against 22 ns (28.1 at tt); slew 59 V/us against 100. Open: `sop-settling`. sfdr_fast at ss_hot 67.7 dBc, function at ss_hot 0.46 mV: the 31 ns track phase still holds it |
| DR5 | the tail's opening couples through the inverting gate into the hold node; with the well on vdda the step follows the signal | pedestal (step_phb_mv and pedestal_mv over the nine levels, every corner including ss_cold and ff_cold); func_dbg (func with the hold nodes saved, tt, a scratch run) | The plan's fix (pair well on the common source) made the held value follow the moving input in hold (about 12%) and failed the function row; the well is on vdda now (docs/failures.md). step_phb 0.9 to 3.3 mV per side; pedestal 0.017 (ss_cold), 0.019 (ff_cold), 0.34 mV (ss_hot): the step's signal-dependent part stays within the pedestal row |
| DR6 | rail-to-rail gates see 3.6 V against a rated 3.3 V | func prints vgs_max_v at every corner | 4.05 V at ff_cold (vdda 3.6 V), 3.73 V at tt: the clk level shifter's latch overshoots the rail during an edge. Reported in docs/datasheet.md; open: `lvlsh-stress`. Rail-to-rail gates use L >= 0.6 um (NMOS) and >= 0.5 um (PMOS) |
| DR7 | level shifters at vddd 1.08 V against vdda 3.6 V, -40 C, sf; vdda up before vddd | lvlsh_tr at sf_cross (crossings/crossings.toml); lvlsh_order (block, tt); supply_order (whole circuit, tt) | sf_cross: rise 0.72 ns, fall 0.61 ns, 0.11 ns apart, works; lvlsh out 0.053 V while vddd is absent; whole circuit with vddd absent: en_h at most 0.24 uV, vdda current 0.0022 uA, and 691 uA once vddd and en come up. Met |
| DR8 | an opened iref diode leaves the pin without a DC path | wake and func start from power-down with iref stepping up with en (every corner); bias_dc with iref on in power-down (tt) | wake 134 to 197 ns, function met at every corner; iref held at 0.695 V in power-down with 10 uA on, 0.47 nA from vdda. Met |

## Second review of the plan (issue: cases from a second review)

Cases found by reading the plan; each is entered here as it held for the plan.

| case | what held | bench or run | state |
|---|---|---|---|
| 1 | ready can stay high for two or three samples after a change of the fast pin, because the bias block takes fast straight from the pin while seq sees it through a synchroniser; the logic bench cannot show it because the model changes mode at once | logic not built | not built yet: the rule (ready low combinationally while the fast pin differs from the mode the count finished for; the logic bench checks the first sample after each mode change) is in signoff/pending under `logic` |
| 2 | a model with a static polynomial, one slew rate and one time constant settles linearly in fast mode and cannot carry the budgeted dynamic distortion, so it cannot agree with the transistors within 3 dB | model not built | not built yet: the rule (settling per mode a nonlinear function of the held and present input, follower included, fitted from block step and ramp runs at the same corner) is in signoff/pending under `sampler:spec:model_agreement` |
| 3 | slow-mode wake and the settling after a change of mode were measured nowhere, so N_slow could be set too low | benches wake_slow, mode_up, mode_down on the whole circuit, kept as the project's stretch rows wake_slow, mode_to_fast and mode_to_slow, at every corner in CI | measured (CI run of 5650f4d, schematic): slow wake 1009 ns (the second slow sample), fast to slow 509 ns (the first slow sample), slow to fast 72 ns (the first fast sample), at every corner. The model's times and the logic's N_fast and N_slow are not built yet (`model`, `logic` in signoff/pending) |
