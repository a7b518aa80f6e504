Design review record
====================

Every finding of the reviews of labile-sampler, with its failing case, its severity, the fix (or the
reason for none) and the test or run that covers it. Severity: *high* breaks a binding row of the
specification, *medium* eats a budget or a margin that a binding row needs, *low* concerns records or
method. Figures are schematic unless marked *extracted*; each names the run that made it.

Review of the plan (DR)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - DR1
     - Power-down with the clock running: the clk level shifter's vdda nodes toggle, 1 to 3 uA
       (estimate) against the 0.5 uA row.
     - high
     - clk is gated with en on the vddd side (NAND input stage of lvlsh).
     - pd bench, row pd_current, every corner at 85 C: 0.0069 uA at worst (CI run of 5650f4d). The
       planted fault fault-circuit-2 removes the gating and pd reads 8.06 uA at tt, 85 C
       (`signoff sim`, patched copy).
   * - DR2
     - Clamping the tail and sink gates every period draws charge from the bias lines.
     - medium
     - The tail, sinks and mirror are cut in their source legs and their gates never switch. The
       floating sources still return channel charge through vbn and vbp (see R2).
     - bias_ripple and sop_step: see R2.
   * - DR3
     - Odd-order terms add in amplitude on the third harmonic; the pedestal must include the static
       transfer of OTA and follower.
     - high
     - Budgets summed in amplitude; the pedestal bench holds vop - von against the input.
     - sop_dc, bufsf_dc (static odd-order spread 0.020 and 0.010 mV at tt); pedestal and sfdr_fast
       at every corner (CI run of 5650f4d: pedestal 0.336 mV, sfdr_fast 67.7 dBc at ss_hot).
       The sop's DC gain (56.4 dB at tt) misses the 80 dB budget and stays listed (`sop-gain`).
   * - DR4
     - Track settling at ss_hot with the longest td exceeds the track phase.
     - high
     - sop sized for 280 uA when on; settling budget 22 ns after phb.
     - sop_step at ss_hot and sfdr_fast at ss_hot: see R2 for the settling time.
   * - DR5
     - The tail's opening couples through the inverting input's gate into the hold node.
     - medium
     - The plan tied the pair's well to its common source; that made the held value follow the
       input in hold (about 12 %) and failed the function row, so the well is on vdda.
     - pedestal prints step_phb_mv over the nine levels at every corner (0.9 to 3.3 mV per side,
       pedestal met, CI run of 5650f4d).
   * - DR6
     - Rail-to-rail gates see 3.6 V against the kit's rated 3.3 V.
     - medium
     - hv NMOS at L >= 0.6 um and hv PMOS at L >= 0.5 um wherever a gate swings rail to rail; the
       datasheet carries the stress table.
     - func prints vgs_max_v and vgs_over_rail_v at every corner (see R1).
   * - DR7
     - Level shifters at vddd 1.08 V against vdda 3.6 V, -40 C, sf; vdda up before vddd.
     - high
     - lvlsh works at that crossing; out stays low while vddd is absent.
     - lvlsh_tr at sf_cross, lvlsh_order, supply_order (doc/crossings.md).
   * - DR8
     - An opened iref diode leaves the pin with no DC path in power-down.
     - high
     - The iref diode stays connected; only the mirrors stop.
     - wake and func start from power-down with iref stepping up with en (every corner in CI);
       bias_dc with iref on in power-down (tt): iref 0.695 V, 0.47 nA.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - case
     - failing case
     - severity
     - fix
     - test or run, and result
   * - 1
     - ready stays high for two or three samples after a change of the fast pin, since the bias takes
       fast from the pin while the logic sees it through a synchroniser.
     - high
     - ready low combinationally while the fast pin differs from the mode the count finished for.
     - Not built yet: the logic is later work (`logic` in signoff/pending).
   * - 2
     - A model with one slew rate and one time constant cannot carry the dynamic distortion, so it
       cannot agree with the transistors within 3 dB.
     - high
     - Settling per mode as a nonlinear function of the held and present input, follower included.
     - Not built yet: the model is later work (`sampler:spec:model_agreement`).
   * - 3
     - Slow-mode wake and mode-change settling were measured nowhere.
     - medium
     - Benches wake_slow, mode_up and mode_down on the whole circuit.
     - Project stretch rows at every corner (CI run of 5650f4d): slow wake 1009 ns, to slow 509 ns,
       to fast 72 ns.

Review of the first landing (R) and of the plan for the core, model and logic (M)
---------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R1
     - func at ff_cold: the clk level shifter's latch swings about 0.45 V beyond a rail, 4.05 V across
       a gate.
     - medium
     - The clk level shifter's latch gets edge neutralizers, slower turn-off edges and keepers, so no latch node passes a rail. A project row gate_over_rail (func.vgs_over_rail_v, at most 0.1 V, every corner) now judges every hv device. It then found the bias lines floating at wake (vbcp kicked 0.37 V above vdda at ff_cold): each slow bias node now starts from a capacitor that power-down left at the other rail. The clock generator's edges (en_hb, s1 to s3, pcb) are left: three recorded attempts either missed 0.1 V or broke the hold edge's 50 ps skew budget (doc/failures.md), so the row stays in signoff/pending.
     - lvlsh_tr at tt, ss_hot and the four crossing corners: delays 0.30 to 0.92 ns, rise and fall within 0.24 ns. func with the bias mended (`signoff sim`, merged extraction of the core): bias devices within 0.041 V at tt and 0.032 V at ff_cold; the row reads 0.174 V at tt (clkgen XMP3) and 0.16 V at ff_cold (clkgen XMPE). CI's run of 9ac56ca: 0.174 V at tt, 0.156 V at ss_hot, 0.142 V at ss_cold and 0.160 V at ff_cold, every one in the clkgen, with the core's gcp clamp at 0.127 V (ss_hot) and the clk level shifter at 0.072 V; at the crossing corners 0.140 to 0.197 V, with the core's gcp clamp at 0.120 V (ff_hot_low) from phcb's overshoot at the first edge after wake (doc/crossings.md).
   * - R2
     - vbcn dips 0.5 V at every phc rise and vbn jumps 0.33 V at every phb rise; sop_step settles in
       28.1 ns (tt) and 29.7 ns (ss_hot) against 22 ns.
     - medium
     - The kicks are set by the switched charge, so the line sources were made strong enough to recover within the track phase: the vbn/vbp branch at 12 Iu, the vbcn follower at 4 Iu from a 2 Iu chain with 0.3 pF (cap_cmim) on its gate. Steering into a dump path would cost about 1.6 mW, a gate precharge has no phase to run on, and a dummy cannot return the charge gcn takes. Two recorded attempts (the first left vbcn at 0.28 %).
     - sop_step with the bias block's own lines: 19.45 ns at ss_hot, 18.64 ns at tt, 19.3 to 20.4 ns at the crossing corners; bias_ripple 0.060 % worst at tt, 0.063 % at ss_hot (schematic, `signoff sim`). Wake 197 ns (tt) and 259 ns (ss_hot). Power at tt rose from 2.28 to 2.97 mW. After the bias's wake starts (R1): sop_step 19.78 ns and bias_ripple 0.053 % at ss_hot (`signoff sim`, merged extraction of the core, the rest schematic), wake 197 ns at ss_hot (CI's run of 9ac56ca).
   * - R3
     - Phase margin 58.96 deg at ff_cold (fast) on the schematic leaves little for the layout.
     - high
     - pm runs on the extracted core.
     - pm with the merged extraction of the core: 57.84 deg at ff_cold in fast mode, 62.7 deg in slow mode (`signoff sim` pm, ff_cold); 61.5 deg at tt. Met at 55 deg, short of the 60 deg aim; CI's run has every corner.
   * - R4
     - Pedestal 0.336 mV at ss_hot; unequal wiring between the halves would turn the 20 mV phc step
       into a differential error.
     - high
     - The halves of layout/sh_core.tcl are mirror images with equal wiring on hp, hn and the phase
       lines; the hold units are interleaved.
     - pedestal on the extracted core: 0.102 mV at tt and 0.271 mV at ss_hot (`signoff sim`, against 0.120 and 0.336 mV on the schematic); wiring 75.2 fF on hp and 74.4 fF on hn, every inner net of the halves equal. The layout fault aims at the wide-metal rule instead of the pedestal: a wire beside a phase line injects a constant charge, which the pedestal's best-fit line removes, and simulation sees no gradient for non-interleaved units.
   * - R5
     - The review table had no severity or fix; bias.spice and two benches cited a missing contract
       document; file headers summarized ports and steps.
     - low
     - This table; docs/ moved to doc/; the bias lines' contract is a table in the README; the circuit
       and bench files open with one title line (commit 509b0c1).
     - Read again at the next review.
   * - R6
     - CI took 30.6 min before extraction, model and flow.
     - medium
     - sfdr_fast takes a 1 ns max step without interp (9 % faster, 0.11 dB), and sfdr_slow the same (26 % faster, 0.13 dB at tt) after its four runs timed out at 30 min in a CI run under load; sfdr_slow's run limit is now 60 min. Both save only the vectors their post reads. The other benches keep the print step: most of their points sit at the clock edges, and interp with a longer step corrupted the supply-current average and the slow tone. The core is simulated from its merged extraction (M5), about as fast as the schematic.
     - CI's run of 9ac56ca took 61 min on 8 cores; with the model, logic and flow, CI's run of d04f6be took 97 min (make test 5831 s), over the review's 60 min; the model bench's own sfdr_fast runs and fault-circuit-1's rerun at tt account for most of the rise. With the fast tone's first sample 400 ns after en (5.6 % of each tone run), CI's run of 696dfeb took 42.5 min (make test 2550 s) on another machine, whose tone runs took about half as long. Each bench's share is in the README.
   * - M1
     - A model fitted on staircases that change only at the start of track misses the slope in hold.
     - high
     - Fit on inputs that move in both phases (seeded band-limited random input up to 7.4 V/us per side,
       triangles at 2 to 6 V/us, levels); the held value is a cubic in the input at the hold instant,
       its change and mean change during hold, with step terms on the previous held value, tracking-lag
       terms on the input's move over the last 10 ns of track, and a pedestal polynomial to x^5
       (doc/model.md). Without the lag terms the model missed by 12 dB at ff_cold.
     - model bench at every corner (`signoff sim`, extracted core, refitted with the final terms):
       0.27 to 1.00 dB apart against 3 dB. Tone the fit never saw, 1.125 MHz at tt (make
       model-check): 0.08 dB. The figures of CI's run are in the datasheet.
   * - M2
     - A circuit fault that moves a figure of the model is followed by the model, so model_agreement
       cannot catch it.
     - medium
     - Project row model_sfdr (model.sfdr_db at least 60 dBc, tt). fault-circuit-1 puts the bias range
       switch of the sop's lines on fastb_h, so the OTAs run on slow-range currents at 16 MS/s.
     - Model bench on the faulty copy at tt (`signoff sim`): transistors 30.69 dBc, model 33.68 dBc,
       model_agreement 2.99 dB (held, as the review expected), model_sfdr missed; CI's fault check
       plants it.
   * - M3
     - Nothing ties the clock to the fast pin, so the count in clk periods can be wrong after a mode
       change.
     - high
     - The datasheet's clock rule; mode_up raises fast 510 ns before the clock speeds up and mode_down
       lowers it 990 ns after the clock has slowed; the model raises clock_error and marks samples
       invalid when clk is faster than 95 % of its mode's rate, checked at the hold edge and at the rise.
     - Logic testbench (make logic, seed 1): 2 of 2 rule-breaking windows flagged, 0 too-fast samples
       marked valid (listed miss (b), which must fail and does); the ready rows of mode_up and mode_down
       on transistors with seq in d_cosim.
   * - M4
     - en low is the logic's only reset; with en high while vddd ramps, ready may be high early.
     - medium
     - Datasheet rule: en low while vddd ramps and for two clk periods after. The en-high start is
       listed miss (a) of the logic testbench and a row of signoff/pending (logic-power-up).
     - make logic (seed 1): 9 power-ups with en low, 0 failed checks; 3 of 8 en-high power-ups with a
       failed check (listed, not counted). Reset test: 0 unknown outputs.
   * - M5
     - Magic extracts every finger as a device: 306 MOS in the extracted core against 40 in its
       schematic.
     - medium
     - The sampler signs off on the project's own extraction: layout/merge_fingers.py merges each device's fingers back (summed width and junctions, ng, every capacitor kept); `extracted` in signoff/sampler.toml.
     - 2 us cut of sfdr_fast at tt: raw extraction 389 s of CPU, schematic 174 s, merged extraction 152 s; merged and raw held the same samples within 81 uV. Tests in tests/test_merge_fingers.py.

Review of the third landing and of the plan beyond the specification
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R7
     - Input common mode at 0.9 V, ss_hot: 61.7 dBc (HD3) against 79.0 dBc at 1.0 V. With one half's
       output at 0.45 V the loop gain is 35.5 dB against 67.0 dB at 1.55 V: about 0.05 V is left across
       the output NMOS cascode XMc2.
     - high
     - A window of 0.9 to 1.1 V around the nominal 1.0 V, stated in the datasheet. The sinks are three
       times as wide (VDS(sat) 0.20 V at ss_hot) and vbcn sits 0.05 V instead of 0.15 V above its
       diode, so both the sink and XMc2 stay saturated at 0.45 V out (three recorded attempts,
       doc/failures.md). The high end has room at ss_cold: at 1.55 V out the tail keeps 0.42 V of VDS
       (VDS(sat) 0.21 V) and the follower's current source 0.58 V (0.21 V), operating points of the
       schematic on the circuits of 8121323.
     - Project rows sfdr_window_low (0.9 V at ss_hot and ss_cold), sfdr_window_high (1.1 V at ss_cold),
       both 1.75 MHz in 64 samples, and phase_margin_window (outputs at 0.45 and 1.55 V, both modes,
       every corner). CI's run of 89d943b: sfdr_window_low 84.6 dBc at ss_hot and 92.9 dBc at
       ss_cold, sfdr_window_high 88.0 dBc at ss_cold, phase_margin_window 57.19 deg at worst
       (ff_cold, fast, 0.45 V out); make window on db5523f: 84.6 to 96.4 dBc at 0.9 V and 88.0 to
       94.3 dBc at 1.1 V over the four corners. The sop's DC gain (sop-gain) stays listed at 58.0 dB
       at tt, out of reach for this structure after three attempts.
   * - R8
     - Full-scale 7.25 MHz tone at ss_hot: 58.7 dBc (HD3); 7.125 MHz at tt 59.0 dBc. The held output
       still moves at the end of hold.
     - high
     - Probe runs (hold_probe and scratch decks) showed a drift of the hold node during hold from the
       floating cs and f2 through XM2's overlaps, not track-mode error (doc/failures.md). Each hold
       node now gets 3.5 um cap_cmim squares from the other half's cs and f2, so the coupling cancels in
       hp - hn; the sizes were swept on the merged extraction.
     - Project row sfdr_nyquist (7.25 MHz, 64 samples, ss_hot, extracted): 88.8 dBc in CI's run of 89d943b, above the 82 dBc of the bootstrapped
       switch. make sweep on 89d943b: 85.2 to 107.6 dBc at tt and 88.6 to 103.6 dBc at ss_hot from
       0.75 to 7.25 MHz. The probe bench hold_probe and measure.hold_drift stay, by no row.
   * - P3
     - The CI cap of 19,000 s left 323 s over the base while the new rows cost about 1,150 s, and "a
       leaner clock path" named no counted saving.
     - medium
     - A cap of 20,000 s, and the growth paid by measured savings: 1 ns maximum steps without interp
       and shorter records in wake, mode_up, mode_down, wake_slow, pedestal and offset, and earlier
       first samples in func, pedestal, offset and sfdr_slow (every judged figure compared old against
       new at two corners, doc/failures.md); then, when CI's run of db5523f still read 21,174 s, the
       model's fit records as behavioural sources without breakpoints and 2 ns maximum steps in
       sfdr_slow and sfdr_fast, counted in time points. No row, corner or sample dropped.
     - measure.ci_time in CI's run of 89d943b: 36,433 s and 79 min on a machine of speed factor 2.2,
       about 16,600 s at the reference speed; the clean-clone run of 99bf9ab on the reference machine
       read 16,720 s and 38.8 min.
   * - P4
     - 1.875 MHz in 64 samples is 7.5 cycles, not coherent; the spectrum post takes whole cycles and no
       window.
     - low
     - The window rows use 1.75 MHz in 64 samples (7 cycles), the Nyquist row 7.25 MHz (29 cycles):
       one deck, sfdr_tone, whose frequency is cycles x 0.25 MHz, and whose post takes the same
       cycles, so the record is coherent by construction.
     - The rows themselves; tests/test_spectrum.py checks that a non-whole cycle count is refused.
   * - R9
     - ready rose five clk periods after en whatever vdda did: seq had only clk, en and fast as inputs.
     - high
     - The cell vok returns ok on vddd, low while vdda is absent or below its trip and in power-down;
       seq treats ok low as en low. The datasheet asks for en low until vdda is in range and promises
       ready for vdda within 3.0 to 3.6 V.
     - Rows ready_vdda_late (vdda ramping up 1 us late with en high) and ready_vdda_dip (vdda falling to
       0 V at 1 V/us and back), seq in d_cosim, every corner; vok's rows vok_trip_high and
       vok_trip_low on its block bench. CI's run of 9a486c2: ready_vdda_late 0.00007 mV at worst
       (ff_cold); ready_vdda_dip 7.875 mV at ss_hot, listed (doc/failures.md, three attempts);
       vok_trip_high 2.783 V (ss_cold), vok_trip_low 2.556 V (ff_cold).
   * - R10
     - The bias took fast straight from the pin, so a fast edge just before the sample instant could
       leave ready high on a sample whose bias had started to change.
     - medium
     - seq's mode register drives the macro's pin mode (the bias range), which changes only at a clk
       rise once the sampler is awake; ready keeps fast == mode.
     - Logic testbench (make logic) with the model on seq's mode; wake, wake_slow, mode_up and mode_down
       with seq in d_cosim driving mode. The short fast pulses of listed miss (c) now pass (0 of 8).
   * - R11
     - The model's fast fit was ill-conditioned (condition number 2.6e4, m and d correlated at 0.988)
       and spread widely between refits.
     - medium
     - The model written as named terms with a two-stage fit (doc/model.md); change terms clipped
       together; fit records up to a 7.25 MHz slope.
     - Row model_condition (at most 1e3, every corner): 30.6 in CI's run of 9a486c2, with
       model_agreement 1.74 dB at worst. make model-check within 2.61 dB at 1.125, 3.875 and
       7.125 MHz and make model-seeds 5.55 dB apart, both on the core before the Nyquist repair;
       the spread is listed (model-range).
   * - R12
     - The model's input history was kept by count and ran out silently at fine input steps.
     - low
     - History kept by time; a request beyond it stops the model.
     - tests/test_model_sv.py with 0.01 ns input updates.
   * - R13
     - valid stayed 1 for the rest of a hold in which fast changed.
     - low
     - valid falls at any edge of fast.
     - tests/test_model_sv.py.
   * - P1
     - With the bias on seq's mode and ready's fast == mode term removed, mode_up would sample at
       16 MS/s on the slow range with ready high.
     - high
     - ready keeps fast == mode.
     - fault-logic (ready without the term) stays caught by logic_bench; mode_up with seq in d_cosim.
   * - P2
     - A mode register cleared to 0 by en low would start every wake on the slow range.
     - medium
     - While the synchronisers fill after en (and ok) rise, mode follows the fast pin, so each wake
       starts on the range it runs in; mode_reg takes over at the third clk rise with the same value.
     - wake, wake_slow, mode_up and mode_down with seq driving mode; N_FAST = 5 and N_SLOW = 2 kept
       (doc/logic.md). CI's run of 9a486c2: wake 197 ns, wake_slow 1009 ns, mode_to_fast 697 ns
       and mode_to_slow 509 ns from the pin; every ready row within 0.792 mV.
   * - P5
     - With no on-chip reference a vdda trip spreads far more than the 150 mV between the signal
       path's need and 3.0 V, so ok cannot prove that vdda is in range.
     - medium
     - ok is a power-good for an absent or collapsed vdda with its trip range stated (2.56 to 2.78 V
       over the four corners, 2.36 to 2.93 V with the crossings, schematic).
     - vok_tr at every corner (rows vok_trip_high, vok_trip_low) and at the crossings (doc/crossings.md,
       three crossing misses listed).

Review of the envelope work
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R16
     - sfdr_nyquist bound only ss_hot, its best corner; 7.25 MHz read 78.4 dBc at ff_cold, and the
       figure rested on neutralisation caps overshooting the hold coupling and cancelling an error
       already there at the hold edge.
     - high
     - The row at every corner. Probes separated the edge error into the input pair's tracking lag and
       the input's feedthrough in the 4 ns before the tail was cut; the tail is now cut by phcb with
       the cascodes, the sinks stay on in hold, the pair is narrower on a larger tail, and the MIM cross
       caps are replaced by reversed dummy PMOS matched to XM2's overlap (doc/failures.md).
     - sfdr_nyquist at every corner, CI's run of 9a486c2: 82.5 dBc at ss_hot, 82.6 at ss_cold,
       85.8 at ff_cold and 86.6 at tt; hold_probe at ff_cold, tt and ss_hot, before and after, in
       doc/failures.md.
   * - R17
     - The README, failure notes, review table and pending list named the machine by the work that ran
       on it, and a budget as set by that work rather than the project.
     - low
     - Runs named by commit and machine, budgets as the project's.
     - Read in this change.
   * - R18
     - CI time was judged in wall seconds, which depend on the machine.
     - medium
     - The README states CI's figures as measured and at the reference speed (the machine's factor from
       the reference deck).
     - CI's run of 9a486c2: 55.9 min and 24,646 s on this machine, 45.1 min and 19,876 s at its
       factor of 1.24 measured before the run (49.9 min and 22,005 s at the 1.12 measured after);
       listed (ci-time).
   * - R19
     - `make`, the README's main job, stopped on a fresh clone: it ran the tone on the extracted core
       without building it, and its plot called the run schematic.
     - low
     - The main job builds the merged extraction first and names the extracted core.
     - `make` on a fresh clone of 916d628: it built the extraction and ran the tone (98.27 dBc,
       3.23 mW at tt). Its plot step stopped at first because matplotlib was not yet installed on
       this machine (.ci/run installs it) and ran once it was.
