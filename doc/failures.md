# Design failures

Each design failure met while building labile-sampler, with its cause and its fix, a few lines each.
Figures name the run that showed them; all are schematic simulations unless said otherwise.

## Whole circuit

**Operating point failed at power-down (all benches).** ngspice's .op at t = 0, with en low, failed in
gmin and source stepping ("timestep too small", trouble with node vip): in power-down the sop's inner
nodes and the level shifters' latches float. Fix: the transient benches ramp vdda, vddd and the pin
drivers' supply from 0 over the first 20 ns (benches/supplies_ramp.inc), a power-up, so the operating
point is the all-zero one. The AC and noise benches, in track mode, keep DC supplies.

**Input feedthrough in hold through the pair's well (func, tt).** With the input pair's n-well tied to
its common source (the plan's fix for DR5), the common source floats in hold and the moving input
reaches the hold node (the inverting input's gate) through it: a func_dbg run at tt (func with the hold
nodes saved; schematic) showed up to 37 mV of differential change during hold for 0.31 V of input
change, about 12%, and the function row missed (error_mv 2.27 against 1.76). Clamping the common source
to the input in hold made it worse (the gate-source capacitance then couples directly: 59 mV). Fix: the
pair's n-well on vdda: the change during hold fell to about 2 mV and error_mv to 1.63 mV in the same
run. DR5's concern, a signal-dependent step when the tail opens, is watched by the pedestal bench's
step_phb_mv.

**Hold-node drift near Nyquist (sfdr_tone at 7.25 MHz).** A full-scale 7.25 MHz tone (29 cycles in
64 samples) read 58.7 dBc at ss_hot on the merged extraction (HD3), where a bootstrapped-switch
track-and-hold on the same bench read 82 dBc. Probe runs on the schematic at ss_hot (the tone with the
core's nodes saved; the same deck at half amplitude; and with the source frozen over each hold phase by a
PWL, an ideal source outside any row) showed:
- the differential hold node 1 to 3 ns after the hold edge gives 77.6 to 78.1 dBc, and 60.5 dBc at the
  sample instant, so the error builds up during hold. It drifts by 17.7 mV at the tone, with 0.44 mV
  of HD3 and 0.80 mV of HD5;
- the tracking lag (71 mV differential) carries only 0.05 mV of HD3, so track-mode error is not the cause;
- the drift fits Delta(hp) = 0.0164 Delta(cs) + 0.0142 Delta(f2) (about 18 and 16 fF into 1.1 pF),
  leaving 0.21 of 6.37 mV rms. In hold the pair's common source cs and the folding node f2 float and
  move by hundreds of mV, and reach the hold node through XM2's overlaps (its gate is the hold node);
- at half amplitude the SFDR falls to 56.5 dBc (HD3 0.67 mV), so it is not the pair's gm compression
  but the threshold-like motion of the floating nodes; with the source frozen in hold it still reads
  61.8 dBc, because cs and f2 also settle after phb cuts the source legs.
Caps from the opposite input could cancel only the input's share. Fix: each hold node gets a cap from the
other half's cs and f2, so it carries both halves' coupling and the drift cancels in hp - hn. With
3.5/3.25 um squares (schematic, before the common-mode change) the tone read 70.1 dBc at ss_hot, and
67.6 dBc with the caps 20 % smaller. On the extraction, where the fb trunk beside the cs trunk adds
about 9 fF, a sweep of the two sizes at ss_hot (`signoff sim` sfdr_tone, cycles = 29, merged
extraction with the common-mode change) gave, for the f2 cap at 2.5, 2.75, 3.0, 3.25, 3.5, 3.75, 4.25
and 5.25 um (cs cap 3.5 um): 65.2, 67.4, 70.7, 76.2, 88.8, 76.4, 66.6 and 58.8 dBc, and for the cs
cap at 3.25, 3.5 and 3.75 um (f2 cap 3.5 um) 89.3, 88.8 and 87.7 dBc. Taken: both 3.5 um, 88.8 dBc at ss_hot, 85.2 at tt, 92.6 at ss_cold and 78.4 at
ff_cold. The match is narrow: a size 7 % off loses about 12 dB, still above 70 dBc.

**Errors at the hold edge near Nyquist, and a neutralisation sized at one corner (hold_probe, review
R16).** With the caps above, the 7.25 MHz tone read 78.4 dBc at ff_cold against 88.8 at ss_hot. The
hold_probe bench reads hp - hn 0.3 ns before each hold edge (still tracking), 3 ns after it and at the
sample. On the merged extraction of 99bf9ab (`signoff sim` hold_probe, cycles = 29, this 8-core
machine):

| corner | before the edge | 3 ns after | at the sample | step spur | drift spur |
|---|---|---|---|---|---|
| ff_cold | 84.9 dBc | 74.0 dBc | 78.8 dBc | 0.130 mV | 0.083 mV |
| tt | 80.8 dBc | 76.4 dBc | 86.7 dBc | 0.056 mV | 0.096 mV |
| ss_hot | 78.6 dBc | 77.0 dBc | 88.7 dBc | 0.024 mV | 0.126 mV |

Probe decks outside any row separated the errors (the deck with the input at the core, cs and f2 saved;
the clock held high, so the core tracks throughout; the source frozen by a behavioural pwl from each
hold edge to the next track phase, an ideal source in the bench only):
- Tracking lag. With the clock held high the loop's error at 7.25 MHz is 79.5 mV differential with
  0.111 mV of HD3 at ss_hot (78.3 dBc), the same as just before the hold edge in the clocked run. At
  3.75 MHz it falls to 0.021 mV, about f^2.5: mostly the input pair's compression, since a 7.25 MHz
  tone asks the pair for 26 uA into 1.25 pF, 16 % of its 162 uA tail. At ff_cold it is 0.054 mV.
- The turn-off steps themselves are clean. With the source frozen at the hold edge, the step to 3 ns
  after it carries 0.005 mV of HD3 and the drift to the sample 0.004 mV at ff_cold, and the sample reads
  84.0 dBc, the tracking error alone.
- The input after the hold edge. With the tone running on, the held difference gains 0.26 mV of HD3
  at ff_cold (0.17 mV at ss_hot) within 4 ns after phb: the pair still conducts from the hold edge
  until the tail is cut td later and its common source has collapsed, the moving input steers it, and
  f2 (20 mV of HD3) and cs reach the hold node through XM2. The drift over the rest of the hold then
  cancels part of this at ff_cold and more than the tracking error at ss_hot, where the MIM caps
  overshoot the coupling. The caps are MIM (10 % up at wcs, 10 % down at bcs, as the hold capacitor),
  while the coupling is XM2's overlaps (4 %) and wiring (fixed), so the balance moves with the corner.
Attempts, each on the merged extraction of 99bf9ab edited for the change, with the schematic to match
(`signoff sim` hold_probe at the sample, this 8-core machine):
1. The sinks' source-leg switch held on (gate on vdda), so f1 and f2 stay pinned near vss in hold:
   81.6 dBc at ff_cold, 77.4 at tt and 78.0 at ss_hot. The step spur fell to 0.096 mV at ff_cold, but
   at tt and ss_hot the tracking error (about 80 dBc) was left with nothing to cancel it. Without the
   f2 caps, 81.9 dBc at ff_cold, so f2 no longer needs them.
2. As 1, with the tail cut by phcb at the hold edge: 83.7, 79.9 and 78.3 dBc; step spur 0.043 mV at
   ff_cold. The tracking error now sets the figure.
3. As 2, with a tail half as large again and a narrower pair (25 units and 112u): 88.4 dBc
   before the edge at tt, but 54.67 deg of phase margin at ff_cold in fast mode (`signoff sim` pm,
   --at fast=1), below 55. With 21 units and an 80u pair, 60.5 deg and 84.0 dBc before the edge at tt;
   with 25 units, 30 sink fingers and a 64u pair, 60.3 deg, and 86.0 and 84.9 dBc before the edge at tt
   and ss_hot. The sample read 76.4 and 73.7 dBc there, the MIM caps now far above the smaller pair's
   coupling (drift spur 0.13 and 0.16 mV).
Fix, taken from 3: the tail on phcb, no sinks' switch, 25 tail units with 30 sink fingers and a 64u
pair, a vdda trunk between the fb and cs trunks (8.7 fF from cs to fb, now 3.4 fF), and in place of
the MIM caps a reversed PMOS (8 fingers of 4u/0.6u, gate on the other half's cs, drain and source on
the hold node, so it never conducts) whose overlaps and wiring give each hold node the other half's
coupling. f2 needs no neutraliser once the sinks pin it. With the gcp clamp below added, on the merged
extraction of 230c435 (`signoff sim` hold_probe, this 8-core machine):

| corner | before the edge | 3 ns after | at the sample | step spur | drift spur |
|---|---|---|---|---|---|
| ff_cold | 93.0 dBc | 86.2 dBc | 86.8 dBc | 0.024 mV | 0.029 mV |
| tt | 90.2 dBc | 89.2 dBc | 88.4 dBc | 0.010 mV | 0.027 mV |
| ss_hot | 87.8 dBc | 91.1 dBc | 84.7 dBc | 0.011 mV | 0.027 mV |

At the followers' outputs the tone (`signoff sim` sfdr_tone, cycles = 29) reads 86.9 and 85.8 dBc at
tt and ff_cold (merged extraction of 6af9050) and 82.4 and 82.5 dBc at ss_hot and ss_cold (230c435),
against 85.2, 78.4, 88.8 and 92.6 before, so the row no longer rests on one corner's balance and its
worst figure rose by 4.0 dB. The followers take 2.3 dB of it at ss_hot. The figures below are from
6af9050 unless named; pedestal at ss_hot read 0.0565 mV on 230c435. The price is power: 3.194 mW in fast mode and 0.528 mW in slow mode at tt (2.92 and
0.488 before). The other figures of the same runs stay well inside their rows: sfdr_fast 98.6 dBc at
tt and 86.3 at ss_cold (96.1 and 89.6 before), the window's ends 82.0 dBc (0.9 V, ss_hot) and 82.4 dBc
(1.1 V, ss_cold), pedestal 0.052 mV at ss_hot and 0.035 mV at ff_cold, sfdr_slow 96.7 dBc at tt,
phase margin 62.8 deg at ff_cold in fast mode.

**Finite gain at the lowest output (pedestal, tt).** With vbcn = VGS + 0.3 V the sop's output NMOS
cascode left too little VDS at an output of 0.55 V (triode at ss_hot), the DC gain there fell to 46 to
54 dB, and the held error at the ends of the range was +-4.4 mV: pedestal_mv 2.84 at tt. Fix: vbcn =
VGS + 0.2 V (the 0.3 V resistor drop in bias made 0.2 V): pedestal_mv 0.34 at tt, but 1.06 at ss_hot in
the first whole run, the held error stepping by 1.5 mV at the 0.55 V level. Second step: VGS + 0.15 V:
pedestal_mv 0.12 at tt and 0.34 at ss_hot (signoff sim, pedestal, with that bias in a scratch
configuration).

**Pedestal bench timing.** The first pedestal run read the held value 0.5 ns after the next level had
been applied (the level changed 3 ns before the clk rise, the sample was taken 2.5 ns after it had
changed): 227 mV. Fix: each level is applied at the clk rise that starts its track phase, and the first
sample instant is 1072 ns.

## sop (switched op-amp)

**Sinks ran 20% low (113 uA instead of 140).** Cause: 7 um fingers (ng = 4) instead of the 2 um unit of
the bias line's diode; the hv NMOS current per um depends on finger width. Fix: one finger per unit
(w = k x 2u, ng = k), and the same rule for PMOS units.

**Output NMOS cascode in triode at the low end of the common-mode window (pm_window, sfdr_window).**
With the input common mode at 0.9 V the hold node reaches 0.45 V. There the output cascode XMc2 had
0.10 V of VDS against a VDS(sat) of 0.175 V, and the sink under it 0.345 V against 0.28 V, at ss_hot
(operating point of the schematic). The loop gain fell to 35.5 dB (67.0 dB at 1.55 V) and sfdr_window
read 61.6 dBc at ss_hot against 83.4 dBc at ss_cold (merged extraction, `signoff sim` at 0.9 V). The
sinks' overdrive (0.32 V) and the 0.15 V resistor drop under vbcn's diode left no room for two devices.
Attempts, schematic, `signoff sim` pm_window at ss_hot with the outputs at 0.45 and 1.55 V (loop gain)
and sfdr_window at ss_hot, 0.9 V:
- sinks twice as wide (64u, with vbn's diode doubled, so the current stays): 38.5 and 69.7 dB. The
  sink's VDS(sat) fell to 0.22 V but the folding node stayed at 0.345 V, set by vbcn.
- the same with vbcn's drop at 0.10 V: 46.6 and 66.7 dB, 67.8 dBc; at 0.05 V: 49.4 and 63.2 dB,
  71.3 dBc. The sink then sat at the edge of saturation and the gain at the top fell.
- sinks three times as wide (96u) and vbcn's drop at 0.05 V: 51.4 and 65.2 dB, 87.6 dBc (2u fingers),
  and the same with 4u fingers on both the sinks and vbn's diode: 83.9 dBc. Taken, with 4u fingers so
  that the sink rows stay as wide as the pair's in the layout.

On the merged extraction sfdr_window now reads 86.0 and 90.9 dBc at ss_hot (0.9 and 1.1 V) and 91.6
and 87.9 dBc at ss_cold, and the loop gain at 0.45 V is 51.4 dB at ss_hot. The phase margin at
ff_cold in fast mode fell from 57.9 to 56.6 deg, the sinks' extra capacitance lowering the folding
node's pole. None of these reaches the sop's 80 dB DC gain budget (sop_dc at the worst level: 58.0 dB
at tt and 56.6 dB at ss_hot, from 56.4 and 52.7): the hv NMOS cascode's gm ro is about 90 at
L = 1 um, so 80 dB needs gain boosting. The budget stays in signoff/pending.

**The pair's compression set the tracking error near Nyquist (hold_probe, review R16).** A
full-scale 7.25 MHz tone asks each OTA for about 26 uA into its hold node, 16 % of the 162 uA tail,
and the pair's compression left 0.11 mV of HD3 in the tracking error at ss_hot. Fix: 25 tail units
with 30 sink fingers, and the pair narrowed to 64u, which keeps GBW at 103.6 MHz at ff_cold in fast
mode with a phase margin of 62.8 deg (57.1 before; `signoff sim` pm, merged extraction). The tail is now cut by phc and the sinks have no
switch; the entry "Errors at the hold edge near Nyquist" has the runs.

**gcp kicked over vdda after the tail moved to phc (func, tt).** With the tail cut at the hold edge,
the mirror still runs for td and drives p2 up, and the kick through XMpc2 took gcp 0.216 V over vdda
past the 4u clamp XMgpc, above the clock generator's 0.173 V in gate_over_rail (`signoff sim` func at
tt, merged extraction of 6af9050). Fix: XMgpc 12u, which left 0.173 V, the clock generator's again
(same run on the extraction edited to match). Drawn as one 12u finger, it made the stack 8 um taller and
brought half p's p2 within reach of the hn bus (1.86 fF against 0.21 fF mirrored), and func read an
offset of 1.202 mV; as three 4u fingers the couplings are mirror images again, and func at tt reads an
offset of 0.049 mV, error 0.0155 mV and 0.171 V over the rail (merged extraction of the fix).

**PMOS cascode left the mirror 0.04 V of VSD.** Cause: with its well on vdda, body effect raised the
cascode's VSG to 1.23 V against the 1.27 V that vbcp leaves. Fix: the PMOS cascodes' wells on their own
sources.

**First cut had 53.7 deg phase margin at tt.** Cause: the mirror node's pole near 120 MHz (mirror
36u/1u, cascodes 72u/1u). Fix: mirror 24u/0.5u and cascodes 36u/0.5u; the margin is now 65 to 76 deg in
the block's own loop-gain runs.

**Long NMOS cascodes cost phase.** Cause: L = 2u (W = 108u) gave +3 dB of gain but 49.6 deg, the
folding-node pole dropping. Fix: 96u/1u.

**Restart slowed by the bias lines (sop_step).** The plan held that the gates of tail, sinks and mirror
draw no charge since they never switch. In hold the opened source legs let the sources float (the sinks'
common source rose to 0.59 V), so at each phb rise the channel charge of tail and sinks comes through
vbp and vbn: with both halves on the lines vbn dipped 215 mV and vbp moved 155 mV, and settling to
0.1 mV took 27.0 ns at tt and 29.1 ns at ss_hot against the 22 ns budget (14.9 and 15.6 ns with ideal
buffered lines). Open: listed in signoff/pending (sop-settling); the track phase is 31 ns, so the
function still settles, with less margin than budgeted.

**Offset sigma past the stretch row after the Nyquist repair (offset, 20 samples, tt).** The input
pair went from 160u to 64u to halve the tracking lag's third harmonic near Nyquist, and the
differential offset's sigma rose from 3.43 mV (CI's run of 89d943b) to 5.49 mV (CI's run of 9a486c2,
extracted core) against the stretch row's 4 mV, as a pair of 2.5 times less area predicts. Not mended:
the row gates nothing and a wider pair brings the lag back; listed in signoff/pending.

## bias

**Mirror currents off by VDS.** hv NMOS at l = 1u gain about 10% of current per volt of VDS, so mirrors
with drains at 2.3 V ran 9 to 16% high. Fix: the NMOS mirrors with high drains are cascoded, their
cascode gate at about 1.55 V from two diodes fed by a starved PMOS.

**Level-shift diodes in place of a cascode.** Two series NMOS diodes left the pull device at VDS 0.43 V,
near the edge of saturation, and the lines went 14% low. Fix: the cascode above.

**Finger width changes NMOS current.** A 1u NMOS finger carries 21% (tt) to 46% (ss_cold, ff_cold) more
current per um than a 2u finger, so mixed finger widths made vbsf 21% low. Fix: every iref-side NMOS in
1u fingers, the line diodes exact units, the replica on the PMOS side.

**Wake delayed by the cascode-bias node.** The en edge pushed that node below vss through the long
PMOS's gate capacitance, delaying wake by about 130 ns. Fix: a long PMOS with its gate on vss, switched
by a small series PMOS.

**Cascode-line buffer oscillated.** A super source follower went into a limit cycle under the switched
charge. Fix: a plain source follower; between draws it returns to its static current, so the line has no
DC shift.

**Slow tail on the cascode lines.** The line's dip coupled through the follower's gate-source
capacitance into its high-impedance (about 100 kohm) reference chain. Fix: a smaller follower, the vbcp
chain at Iu (half the resistor), the vbcp follower at 1.5 Iu.

## bufsf

**Single-ended settling 28 to 35 ns against 20 ns (bufsf_step).** The output step couples through the
current source's gate-drain overlap into vb, whose node (12 unit gates on one unit diode) recovers with
about 4 ns; the output follows at about 0.7 times. On the shared line the two halves' kicks cancel, and
the difference settles in 11.5 to 16.2 ns. Open: listed in signoff/pending (bufsf-settling).

## lvlsh and clkgen

**lvlsh falling edge slow (1.30 ns at ss_hot, first cut).** With 1.08 V of gate drive the hv
pull-downs are weak, and the pull-up that they must beat sets the falling edge. Fix: pull-downs widened
to 32/16 um, stronger lv drivers, a low-threshold output inverter, a smaller outb inverter: 0.85/0.95 ns
at ss_hot.

**lvlsh latched high with vdda up and vddd absent (DR7; out 3.15 V, 51 uA at tt).** The q node carried
less capacitance and won the power-up race; qb floated near 1 V and the output inverter conducted.
Fix: 6 fF of cap_cmim from vdda to qb: out below 0.06 V and 0.1 nA at every corner and at the sf
crossing, for 1 us and 100 us ramps.

**clkgen true/complement skew 111 ps, then 181/95 ps.** The true path drove the driver through a
transmission gate from a slow NAND; then the gates beside the TGs were unequal. Fix: dual rail from
stage 1, NAND/NOR predrivers, TGs halved, complement gates upsized, weak cross-coupled pairs on the
predrivers: skew <= 35 ps at every corner.

**clkgen power-down current read 47 nA at ss_cold.** After en fell, the starving-bias node rose through
its 770 kohm resistor for about 100 ns, and the measurement caught that tail. Fix: a PMOS on en_h pulls
the node to vdda at once; 0.6 to 0.9 nA.

## vok

**ok rose at 1.0 V of vdda on the late ramp (vok_tr, tt, first cut).** The detector's load was a
0.5/100 um hv PMOS with its gate on vss. As vdda came up through its threshold, the charge of that long
channel was drawn from det, which fell to 0.33 V while vdda rose to 1 V, and the inverter behind it
passed vdda on to the down-shifter. A stronger detector (4/1 um) against a 200 um load did the same on
the slow ramp at 0.6 to 1.0 V, since its leakage beat the load there. Fix: the load is a 0.5/2 um PMOS
that mirrors a quarter of the divider's current (XMd, XMl), 24 fF of cap_cmim from vdda to det keeps
det up on a ramp, and a PMOS on en_h holds det at vdda until en_h is up. ok now rises only past the trip
point at every corner and crossing (9897c64).

**ok fell 110 ns after vdda reached 0 V (vok_tr, ss_cold).** After a fast collapse okh stays 0.5 to
0.7 V above vss, clamped by XMPx's drain diode, and a CMOS down-shifter on 1.08 V built from hv devices
has both devices nearly off there (210 ns from the start of the fall). A keeper from okb to okh alone
made it 309 ns, because okb never left the middle. Fix: a ratioed down-shifter whose pull-up XMPy is
always on, with the keeper XMk, so okb rises as soon as okh sinks and XMk then takes okh to vss: 127 ns
at ss_cold, 90 ns at ff_cold. The cost is 0.25 to 1.2 uA from vddd while ok is high.

**okb 1.7 V below vss (vok_tr, every corner).** The first ratioed down-shifter set okh's threshold near
1 V with a weak 0.5/12 um XMNy. Its gate on okh coupled each fast okh edge (en low, a collapse) into the
small okb node, and the lv output inverter saw 3 V across its gate. Fix: a narrow, short XMNy
(0.3/0.6 um) under a current limit (XMNr, gate on vddd), a short XMk, and 19 fF on okb: okb stays
within 0.07 V of vss and vddd at every corner.

**"Timestep too small" at the trip (vok_tr, ss_hot and ff_cold).** The hysteresis came from a PMOS
across the top of the divider, whose source sits a VSG below vdda, so it barely turned on. det crossed
the inverter's threshold slowly, the down-shifter snapped on its own, and ngspice stopped at ss_hot
(71.9 us) and ff_cold (4.07 us). An abstol of 0.1 pA got through, but the sampler's benches run with the
default. Fix: an NMOS across a 4 % segment just above the tap, switched by okh, so the whole loop
regenerates, and the eight corners ran with the default abstol (9705a66). The down-shifter that came
later stopped again at one edge or another (en's fall at sf_cross, with every node moving cleanly), so
vok_tr now sets abstol to 0.1 pA. Even so, one of ten mismatch samples at tt (cb8cd85) stopped at the
falling trip on det. okh's estimated wire load, 2 fF at first, is now 5 fF for the 50 um that it runs
to the down-shifter, and that sample then ran.

**enb 0.13 V above vdda (vok_tr with measure.stress, ff_cold).** en_h's edge coupled through the enable
inverter's overlaps into its small output node, and XMPe saw 3.73 V. Fix: 10 fF of cap_cmim on enb. The
worst vok device is now 0.075 V over vdda (7156c7f).

**vok_tr stopped in the en shifter at tt while vddd ramped.** With vdda absent, a 20 ns vddd ramp
stopped on "timestep too small" at 18.5 ns (node a of the shifter). Fix: vddd ramps over 100 ns.

**ok high for 42 ns at power-up with en low (wake with vok added to a copy of the sampler, ss_hot).**
The 19 fF on okb went to vss, so okb lagged while vddd ramped and the output inverter followed vddd up
(13 to 55 ns at ss_hot, 10 to 27 ns at ff_cold). vok_tr had hidden it, since its post skipped the first
0.5 us. Fix: the capacitor goes from okb to vddd, and the post reads ok from t = 0.

## sh_core layout

**NMOS bodies on an untied substrate (LVS, first cut).** 18 NMOS came out with their bulk on a floating
substrate piece. The kit's NMOS cell draws its p-well marker 0.31 um outside the guard ring, and the
script's taps landed beside the ring instead of on it. Fix: the tap sits on the ring's contact row.

**Metal2 near the gate strap (DRC M2.b).** With the gates tied by the generator, source and drain vias
over the whole finger bring Metal2 within 0.15 um of the gate strap. Fix: those vias cover 80% of the
finger.

**Minimum area (DRC M2.d, M4.d).** Lone gate and via pads and a few short trunk ends were below the
minimum area. Fix: pads and trunk ends enlarged.

**Hold-node coupling.** The out trunk beside the mirror node x1 coupled 13.7 fF from the output into
the mirror, and the hp and hn buses coupled 11.5 fF to each other. Fix: an empty track beside each out
trunk and a vss line between the buses: 2.6 and 4.1 fF. Phase margin at tt moved from 61.71 to 61.5 deg
(extracted, `signoff sim` pm at tt).

**The cs trunk beside fb coupled 8.7 fF into the hold node.** In ch1a the fb trunk (the hold node)
ran beside the pair's common source, which floats in hold. Fix: the vdda trunk between them (3.4 fF).
The neutralisation dummy of each half sits at the foot of its pair's stack, and its drain trunk runs
down to the other half's hold bus, so the dummy's own wiring to cs (3.6 fF) matches what remains.

**The dummies' fingers stayed unmerged.** layout/merge_fingers.py skipped devices with drain and source
on one net, so each dummy simulated as eight devices. Fix: such fingers merge too, with all their
junction area and perimeter on that net.

**Extraction simulated 2.2 times slower than the schematic.** Magic writes one MOS per finger (306
against the schematic's 40). On a 2 us cut of sfdr_fast at tt (`signoff sim`, 1 ns max step) the raw
extraction took 389 s of CPU, the schematic 174 s, and the extraction with each device's fingers merged
back (layout/merge_fingers.py: summed width, ng, junction areas and perimeters on each net, every
capacitor kept) 152 s. The merged and the raw extraction held the same samples within 81 uV. Fix: the
sampler's benches run the merged extraction (`extracted` in signoff/sampler.toml, make pex).

## Benches

**A max step above the print step broke the supply-current average.** With `.option interp` and a max
step of 1 ns, sfdr_fast's power_mw read -8.7 mW at tt (2.28 mW expected), and with 2 ns the slow-mode
tone vanished from the held record (the post refused it). Cause: interp's output grid mishandles
branch currents and long steps. Fix: no interp where a max step is set; the posts interpolate the held
samples from the raw points (sfdr_fast at tt: 73.49 against 73.61 dBc, 2.276 against 2.267 mW).

**reltol 1e-3 stopped the transient.** A 2 us cut of sfdr_fast with reltol = 1e-3 ended at 1.79 us
without an error message, and 3e-4 moved the held samples by up to 5.7 mV. reltol stays at 1e-4.

**sfdr_slow timed out in CI.** In a clean-clone CI run of de9739a beside other jobs (load about 10 on 8
cores), all four sfdr_slow runs were stopped at their 30 min limit, so the row failed with no figure.
One run at tt takes 27.5 min at the 0.5 ns step under the same load, and most of its 122,000 points sit
at the clock edges, so a longer step helps only part way: 1 ns gave 20.3 min and 100.16 dBc (0.13 dB
from 100.29 at 0.5 ns), 2 ns 17.7 min and 100.00 dBc (0.29 dB, over the 0.2 dB bar). Fix: 1 ns without
interp, only the post's vectors saved, and a 60 min run limit (`signoff sim` sfdr_slow at tt, four
variants side by side).

**CI took 97 min against 60.** CI's run of d04f6be took 97 min; the fast-mode tone
(sfdr_fast at four corners, its ten mismatch samples, the model bench's comparison run at each corner
and fault-circuit-1's rerun at tt) is about 40 % of the simulator time. A 1.5 us cut of the tone deck at
tt (ngspice `rusage`) spent 86 % of its time loading the 233 PSP devices, at 3.5 Newton iterations per
time point and 26 % of time points rejected (where in the period they fall was not looked at).
Attempts, each against the held samples of that cut:
- chgtol 3e-14, 1e-13 and 1e-12 in place of 1e-14 took 72 %, 51 % and 25 % of the time points but
  moved the held samples by 35, 106 and 70 uV, against spurs of about 36 uV at tt. Not taken.
- trtol 10 (7 before): 11 % fewer points, samples moved by 13.7 uV. abstol 1e-10 and vntol 1e-5 moved
  them by under 1 uV and saved nothing. Not taken.
- The tone's first sample moved from 1.0095 us to 0.5095 us (400 ns after en; the slowest wake is
  197 ns): read from the same runs, SFDR moved by 0.006 dB at tt, 0.012 at ss_hot, 0.001 at ss_cold and
  0.011 at ff_cold. Taken: 5.6 % less of every tone run (`signoff sim` sfdr_fast at the four corners).
The same tone run took 349 to 502 s on the machine of CI's runs of e291589 and 696dfeb with eight runs
side by side, against about 954 s each in CI's run of d04f6be on another machine, so CI's time depends as
much on the machine as on the benches. CI's runs of e291589 and 696dfeb took 44.5 and 42.5 min (make test
2671 and 2550 s) there; the row left the pending list.

**Operating point of the loop-gain decks failed at the window's ends.** With the outputs at 0.45 V,
pm's settings (1 Tohm shunts and start values on the bias lines) failed every stepping method at tt in
slow mode, and each later change moved the failure to another corner; with the neutralisation caps the
nominal pm failed at tt in slow mode too (merged extraction). The last node voltages were all nan.
Variants tried over the 24 cases (0.45, 1.0 and 1.55 V, both modes, four corners): 10 Gohm shunts with
start values on the shifted pins and phases (one failure), with KLU and gmin 1e-11 (two), 1 Gohm (one),
KLU with start values on the hold nodes alone (four of sixteen). Taken for pm and pm_window: 10 Gohm
shunts, KLU, and start values on the bias lines, the shifted pins and phases and the hold nodes, which
converged in all 24 cases (`signoff sim`, merged extraction). In CI's run of db5523f one of them,
pm_window at tt in slow mode with the outputs at 1.55 V, reached its operating point only through
ngspice's last fallback, the transient operating point, and read 66.0 deg, in line with its neighbours.

**The envelope's rows would have taken CI past 20,000 s of simulator time.** The window's ends and the
Nyquist tone add four 64-sample tone runs (about 170 to 220 s each) and phase_margin_window sixteen AC
runs (about 10 s each), about 930 s, against 323 s left under the cap in CI's run of 696dfeb. Savings,
each deck run old against new with `signoff sim` on the merged extraction at tt and ss_hot (offset also
at ff_cold and on three mismatch samples), and every printed figure compared:
- wake, mode_up, mode_down, wake_slow and pedestal: a 1 ns maximum step without interp and only the
  posts' vectors saved (wake 245.8 to 243.5 s at tt, 208.1 to 184.6 s at ss_hot; mode_up 170.3 to
  144.2 s at tt). wake_ns unchanged at both corners; ready errors within a few tenths of a uV.
- pedestal: its levels 500 ns earlier as well (186.7 to 133.2 s at tt); pedestal_mv moved by 12 nV.
- offset: a 1 ns maximum step and its four samples from 409.5 ns after en, twice the slowest wake
  (56.6 to 35.3 s at tt); offset moved by under 0.1 uV.
- func: first sample 400 ns after en as in sfdr_fast, the record 1 us shorter, its 0.25 ns step and
  interp kept for the stress reading (180.4 to 141.9 s at tt); error_mv 0.0483 to 0.0505 mV (other
  samples of the tone), vgs_over_rail_v unchanged.
- sfdr_slow: first sample at 2.0095 us instead of 4.0095 us (540.9 to 517.6 s at tt); sfdr_db and
  power_mw unchanged to the printed digits.
Scaled to CI's run counts, about 1,110 s. KLU in the tone deck saved nothing (the devices' load is about
90 % of a run) and was not taken.
CI's run of db5523f, with these savings and the new rows, still took 21,174 s: the model bench (6,297
against 5,706 s in the run of 696dfeb) and sfdr_slow (2,803 against 2,361 s) had grown, and wake, mode
and pedestal together did not shrink (3,209 against 3,188 s), so the wall times of one CI run spread
more with the load beside them than the savings above. More savings, each counted in time points, which
do not depend on the load (`signoff sim` on eb662c6, merged extraction; sfdr_fast's 1 ns figures are
CI's run of db5523f, its 1 ns time points those of the model bench's tone deck): the fit records as behavioural sources (next entry); sfdr_slow at a 2 ns
maximum step (93,494 against 124,172 time points at ss_cold, 749 against 846 s at tt, sfdr_db 95.792
against 95.786 dBc at ss_cold and 97.583 against 97.579 at tt); sfdr_fast at 2 ns (61,803 against
64,446 time points at tt; sfdr_db within 0.13 dB at tt, ss_cold and ff_cold and 0.46 dB lower at
ss_hot, 103.12 against 103.58 dBc). Most of a fast-mode run's points lie within 2.5 ns of a clock edge
(about 400 of 475 a period at tt), so the maximum step has little left to give. CI's run of 89d943b
took 36,433 s on its machine (8 cores, speed factor 2.2 by the reference deck of the project's CI-time
budget), whose unchanged benches ran 1.85 times slower than in CI's run of db5523f: about 19,700 s at that
speed, an estimate. The clean-clone run of 99bf9ab on the reference machine (factor 1.0) read 16,720 s.

**model_agreement missed at ss_cold after the neutralisation (CI's run of db5523f).** The model bench
read 3.167 dB at ss_cold against 3 dB, the transistors' 89.5 dBc against a model that fitted its records
as well as before. The fit then took 29 fast-mode terms, even ones among them, although the two halves
are alike and the differential held value is odd in the input; fitted noise came out as a second
harmonic as large as the transistors' whole third harmonic, and the staircase's full-scale steps, whose
settling the step terms fit least well, set the terms that a tone's small steps use. Variants refitted
from that run's fit records at the four corners, with the model run in Icarus on each: the offset and
the odd terms alone; the lag window at 5, 15 and 20 ns; the fit without the staircase; and weights
against the step size s of 1 / (1 + (s / w)^2) with w from 0.05 to 0.2 V. Their figures were printed in
that work and not kept. Taken: the offset and the odd terms, weighted with w = 0.1 V, which gave 1.00,
0.14, 1.11 and 0.21 dB at tt, ss_hot, ss_cold and ff_cold on those records, with the model's own SFDR
94.9 dBc at tt; the fault-circuit-1 records still put the model at 29.4 dBc, so that fault is still
caught. The tt parameters in model/params were refitted from the same run.

**Each point of the model's fit records was a breakpoint.** The fit records were PWL sources with
a point every 1 ns (fast) or 4 ns (slow). ngspice makes each PWL point a breakpoint and, after each,
cuts its step to a tenth of the distance to the next (on an RC test deck, 4.4 time points a
nanosecond against 1.0), so the 5 us fast record took 47,868 time points
and 464 s at tt (`signoff sim` model on eb662c6, merged extraction, beside four other runs). Fix: the same points in a behavioural
source's pwl(time, ...), which sets no breakpoints: 37,840 time points and 357 s at tt beside seven
other runs, and 8 % fewer points in the slow record. The records are the same piecewise-linear inputs,
so the fit is unchanged in kind; model_agreement read 1.168 dB at tt (1.003 with PWL sources) and
0.500 dB at ss_cold (1.11 on CI's records), with the tone deck still at 1 ns steps; CI's run of 89d943b,
with 2 ns, read 1.04 and 0.56 dB.

**Mode benches broke the datasheet's clock rule.** mode_down lowered fast at 1000 ns and slowed the
clock at 1009 ns, and mode_up raised fast only 9 ns before the clock sped up, so neither exercised the
order the datasheet asks for. Fix: mode_up raises fast at 1500 ns, 510 ns before the clock moves to
16 MHz, and mode_down slows the clock at 1010 ns and lowers fast at 2000 ns. In both, fast moves 10 ns
before a clk rise, so the synchroniser takes it at once and ready comes as early as it can. Note that
the first sample read after the fast edge was then held from a hold edge before it, and every later one
stayed within 1.76 mV, so mode_to_fast and mode_to_slow read 9.45 ns at tt (`signoff sim`, merged
extraction of the core), the time to that sample and no settling.

**ready_wake_slow judged only its own settled samples.** wake_slow took eight samples and ready rose
at the fifth, so the four samples read with ready high were the four that set the settled value, and
the row printed their spread. Fix: twelve samples (6.02 us); ready is high from the fifth at every
corner, so samples five to eight are judged against the mean of the last four (`signoff sim`
wake_slow at the four corners: 4.4e-6 mV worst, at tt; wake_slow 1009.5 ns unchanged).

**Bias lines floated at wake.** The core's phases start at en_h's rise, but vcg, the vbcp chain and vcasp
took 15 to 60 ns to start. Meanwhile the phase edges kicked the undriven vbcp 0.37 V above vdda and vbn
0.14 V below vss, 0.28 V over the rail at ff_cold (func). Fix: at wake each of these nodes shares its
charge with a capacitor that power-down left at the other rail (50 fF full on vcg, 0.2 pF and 30 fF
empty on vcasp and vinp). The bias devices then stay within 0.041 V of the rail (func at tt and ff_cold,
merged extraction of the core).

**Clock generator edges past the rails (three attempts, listed).** With the bias mended, the clkgen sets
gate_over_rail: en_hb dips about 0.2 V below vss at each clk_h fall (the gated TG's 3 um PMOS couples
the edge into en_hb, which a 0.5 um NMOS holds), the starved nodes s1 to s3 are kicked past the rails
by the fast edges before them, and pcb overshoots vdda at the hold edge (a 5 ps step showed 0.18 V at
tt and 0.22 V at ff_cold). The attempts, each with `signoff sim` func at tt and ff_cold:
a stronger en_hb inverter with 37 fF, 6 fF on s0 to s2 with wider starving NMOS, and 37 fF on en_h
(0.107 V at tt, the slower en_h moved the overshoot to pcb); the same without the en_h cap and with the
predriver stacks reordered (0.238 V, dt and db then kicked past the rails); the same with the original
stacks and a wider pcb pull-down (0.089 V at tt and 0.086 V at ff_cold, but the hold edge's
true/complement skew rose from 14.7 to 50.4 ps at tt and 72.1 ps at ss_hot against 50 ps, and td_fall
grew by 0.22 ns at ss_hot). None was merged; the row stays in signoff/pending.

## Supply and ready

**The sample in flight when vdda collapses within a sample period (vdda_dip, first cut).** The first
dip deck dropped vdda from 3.3 V to 0 V in 100 ns. At tt the sample read 9.5 ns into the fall, with
vdda still at 2.99 V, was already 1.525 mV off with ready high (`signoff sim` vdda_dip at tt on the
merged extraction, with a scratch stand-in for vok that tripped at once at 2.4 V; seq in d_cosim). At
33 V/us the supply's slope moves the followers' outputs before any detector without a reference can
trip, so no power-good can cover the sample in flight. Fix: none in the circuit. The bench drops vdda
over 1 us, the slope of the late arrival, and the datasheet's rules of use state the limit.

**Samples read off below 2.6 V at the slow corners (vdda_dip with the stand-in).** With the 1 us fall
and the stand-in tripping at 2.4 V, the samples read with ready high as vdda fell were -0.78, -1.47 and
-7.8 mV off at 2.78, 2.60 and 2.41 V at ss_cold, and -0.79, -1.37 and -4.38 mV at ss_hot (the stand-in
at 1.9 V). About 0.65 mV of each is the slope, since the return ramp reads the opposite sign; the rest
grows below about 2.65 V, where the follower on the high side (vop at 2.14 V at ss_hot and 2.25 V at
ss_cold for the 0.81 V input) runs out of headroom. Fix: vok's falling trip at 2.62 V or more at both
slow corners (next note).

**vok's first trip drifted with temperature (vok_tr).** The first vok divided vdda with rhigh alone, so
its trip followed the detector's threshold: 2.69 V rising and 2.40 V falling at ss_cold against 2.24 and
1.94 V at ss_hot, about -3.6 mV/K, while the followers need about the same vdda at both temperatures.
No fixed ratio could then trip above 2.62 V at ss_hot and below 3.0 V at ss_cold. First fix, later
withdrawn (two notes below): the divider's upper leg in rppd (+170 ppm/K) over a lower leg in rhigh
(-2300 ppm/K), so the ratio falls with temperature as the threshold does. The trip then moved by 25 to
50 mV between ss_cold and ss_hot, and little between the four corners.

**ok fell 0.45 V late on a 1 us fall (vdda_dip on the whole circuit, then vok alone).** With the
compensated divider at about 1.3 uA, ok stayed high down to 0.91 V of vdda in the whole-circuit dip at
ss_hot, and alone fell at 2.23 V against a slow-ramp trip of 2.70 V. Three causes, each read from the
nodes of vok alone under the same fall: the long rppd leg and the detector's gate made the tap lag its
static value by 0.08 to 0.13 V, the detector's load of a quarter of the divider's current slewed det at
about 11 V/us up to an inverter threshold near 1.1 V, and the down-shifter's weak pull-up took 30 to
45 ns into its 19 fF. Fix: the divider at a third of its resistance (about 4 uA), the load at half the
divider's current with a detector twice as wide, a stronger inverter NMOS and a pull-up of twice the
current: ok then fell 90 ns after the trip (2.42 V on a 3 V/us fall, ss_hot). A capacitor across the
upper leg moved the fall by only 30 mV and was not kept. The dip bench falls at 1 V/us, at which those
90 ns cost about 90 mV, and the datasheet gives that slope as the limit.

**The compensated divider failed at the crossings (vok_tr at the crossing corners).** With rppd over
rhigh the whole-circuit dip at 1 V/us met its row at the four corners (0.72 mV at tt, 1.19 at ss_hot,
1.46 at ss_cold, 0.51 at ff_cold, `signoff sim` on the core of 99bf9ab). But the two resistor types move
differently between the kit's resistor corners (rhigh by 25 %, rppd by 10 %), and the locked corners
pair slow devices with high resistors, where the two effects cancel. At the crossings they add: ok rose
at 3.37 V at ss_cap_bcs (vdda set to 3.6 V to find it), so at 3.0 V it would never rise, and at 2.36 V
at ff_cap_wcs. Fix: the divider back to rhigh alone, whose ratio no corner moves, with a detector at a
higher overdrive (2/2 um at half the divider's current), whose VGS grows with the load current as
rhigh falls with temperature: about 1.3 mV/K of drift left. The trips are 2.60 to 2.78 V rising and
2.56 to 2.73 V falling at the four corners. vok_trip_low had been raised to at least 2.6 V with the
compensated divider, which was never landed; with the divider withdrawn it holds at least 2.5 V.

**The dip row missed at the slow corners (ready_vdda_dip, three attempts).** The 100 ns collapse (first
note above), the compensated divider (previous note) and the rhigh divider are the three. With the
rhigh divider, ss_hot read 1.905 mV on the core of 99bf9ab (ok fell at about 2.48 V), and on the core
with the Nyquist repair 7.875 mV at ss_hot and 1.993 mV at ss_cold: the repaired core holds a sample
1 mV off already at 2.74 V (ss_hot), since its tail is cut with the cascodes and its sinks stay on in
hold. Meeting the row would take a falling trip near 2.75 V at ss_hot, so a rising trip near 2.95 V at
ss_cold, and 3.1 V or more at ss_cap_bcs, where ok would then never rise at 3.0 V. Without an on-chip
reference the trip cannot be held that close to 3.0 V, so the row stays in signoff/pending with its
figures, and the datasheet states that a brown-out below about 2.8 V may leave samples a few mV off
before ready drops.

## Logic

**The model misses the first sample of a too-fast clock (logic bench, stand-in parameters).** When clk
speeds up to 16 MHz while fast is still low, model/sampler.sv compares the clk period only at the rise
that ends it, after the ADC has taken that period's sample. That first sample comes out valid with
clock_error low, and only the later ones are flagged, so the bench counts one failure per window
(failures = 2 at seed 1). Fix: the model checks the high phase at the hold edge as well, and judges a
sample settled by the time it is read rather than at its hold edge (make logic: failures = 0).

**A short pulse on fast leaves ready high on an invalid sample (listed miss (c)).** The first bench
held that a pulse across a clk rise is caught by the synchroniser and passes. It is caught, but it
reaches mode two rises later, and by then the pin has returned, so ready is high for the sample in
between, while the model counts 509 ns of mode change from the pulse's last edge. Pulses between two
rises are never seen at all. Both kinds are listed miss (c); doc/logic.md gives the options (a
datasheet rule or more gating in seq).

## Logic flow

**Max delay on ready read against the interface delays (flow, first run).** With input delays of
12.5 ns on en and fast and an output delay of 12.5 ns on ready, OpenSTA took both out of the 5 ns max
delay from en and fast to ready, and the flow's worst setup slack was -20.93 ns for a path of 0.68 ns
at the slow corner. Fix: en and fast, which are asynchronous, get no input delay, and the SDC writes the
bound as 5 ns plus ready's output delay, so it holds from pin to pin (setup slack 4.00 ns).

## Model

**A cubic without the tracking lag missed ff_cold by 12 dB (model bench, every corner).** The first
model took the held value as a cubic in the input at the hold instant, its change during hold and
the step from the previous held value. At tt, ss_hot and ss_cold it agreed within 2.4 dB, but at
ff_cold it gave 85.2 dBc against the transistors' 97.6 dBc, with fit residuals of 18 uV rms (37 uV at
ss_hot), larger than the spurs it had to reproduce. The residual followed the input's slope at the
hold instant: the loop lags a moving input, and the lag is not a function of the previous held value.
Fix: terms in v, the input's move over the last 10 ns of track, and the pedestal polynomial to x^5.
Residuals fell to 3 to 9 uV and the four corners to within 1.0 dB (`signoff sim ... model`, records
refitted with `--no-sim`).

**A record that does not settle stopped the fit (fault trial).** With the follower's bias range
inverted, the fast record's wake segment had not settled by its end, and model/extract.py stopped on
the wake measurement, which signoff counts as a crash rather than a catch. Fix: a wake or mode-change
time that does not settle within its record takes the record's length, a lower bound, with a printed
note.

**The fit's terms traded against each other (review R11).** The fast fit took 20 terms, the full odd
cubic in x, d and m plus step and lag terms, on 68 samples. On a tone, d and m (the mean change over the
hold) move together (m is d/2 on a ramp, 0.988 correlated on the fit record), so the cubic terms in
them came out large and of opposite sign, and the column-normalised condition number was about 1e4.
The noise of one run then moved the model's SFDR by several dB, and since d and m were clipped each on
its own, a tone beyond the records' reach broke the cancellation (58.9 against 86.5 dBc at 3.875 MHz).
Fix: one named term per effect, d alone for the hold change (a term in m beside d raised the
condition number tenfold and spread the low tones by 5 dB between fits), d and v clipped by one
factor, and the pedestal polynomial fitted on its own samples. The condition number is now 31 (fast)
and 6 (slow) at tt and is a project row (model_condition).

**Triangles in the fit record left kinks that no tone has (exploring the new records at tt).** The
old record's triangles reverse their slope inside a hold or the lag window; at their corners the fit
missed by up to 76 uV (refit of the fit_fast run of `signoff sim ... model --corner tt` on 99bf9ab),
and steeper triangles, needed to reach a 7.25 MHz tone's slope, would only have made it worse. Fix: a
chirp from 6.5 to 8 MHz at 0.9 V, whose start phase is chosen from 16 so that a hold spans the largest
change (1.24 V against the tone's 1.16 V).

**One least-squares stage let the near-Nyquist samples set the pedestal polynomial (tt, make
model-check's records, decks as on cddaff8).** With the chirp in the record, the fast fit's residual
rose to 25 to 35 uV rms, mostly on samples with large hold changes, and the single fit bent the static
and low-order
terms to serve them: the model read 4.8 to 13 dB too little SFDR at 1.125 MHz and up to 8 dB too
little at 1.875 MHz, depending on the weights. Fix: the static terms (offset, gain error, x^3, x^5)
from the staircase's settled samples alone (0.09 uV rms at tt), then the dynamic terms on the moving
samples, weighted by 1 / sqrt(1 + (d / 0.3 V)^2). The residual near Nyquist stays (33 to 38 uV rms
at tt);
its cause, a memory of the track phase beyond what x, d, s and v carry, was not found (more lag
windows, an exponential lag, terms in |s| s, |d| d and the step at the start of track each took at
most a third of it).

**Well conditioned, still spread by the residual (make model-seeds at tt on bc7de1e, model bench at
ss_hot on 2a4da4a).** With the two-stage fit the condition number was 31, yet three pairs of fit
records put the model's SFDR at 1.875 MHz at 97.43, 94.81 and 107.97 dBc, and at ss_hot the model read
95.53 against the
transistors' 103.12 dBc. The terms in x^2 d, x^2 v and s^3 had followed the residual near Nyquist (38
to 64 uV rms), several times a low tone's spurs. Fix, in part: those terms left out of the fast fit, so a
low tone's HD3 comes from the static terms and from d^3 and v^3. The spread fell to 1.94 dB and ss_hot
to 0.58 dB, but tt now read 5.28 dB optimistic (model_agreement missed) and 1.125 MHz 3.46 dB (see the
next note).

**The static terms missed a third harmonic in phase with x^3 (model bench at every corner, refits of
the runs on cddaff8, 2a4da4a and 55dc69b on this 8-core machine).** Without the terms in x^2 d, x^2 v
and s^3, the model read 5.28, 0.58, 2.95 and 4.48 dB more SFDR at 1.875 MHz than the transistors at tt,
ss_hot, ss_cold and ff_cold. The third harmonic it missed was 7 to 10 uV at tt, ss_cold and ff_cold and
lay 13 to 42 degrees from the phase of a static x^3, while the terms odd in the motion give one in
quadrature. Of 109 combinations of term set and weighting refitted on the four corners' records, none
without a gain term even in the motion held 3 dB at every corner (3.92 dB at best). Fix: gain terms in
x v^2 and x d^2 in the fast fit, chosen by looking at the agreement, which then read 0.45, 1.79, 0.83
and 1.34 dB; make model-check's tones read 2.49, 1.38 and 2.61 dB. The gain terms are set by the
residual as well, so the three seeds' spread at 1.875 MHz rose from 1.94 to 5.55 dB (aim 0.5 dB), and
one seed's x v^2 term has the other sign. We did not check on the transistors which mechanism carries
the in-phase harmonic. The residual itself is still the open item: fit records with more low-slope
samples, or a track-phase term that carries the memory seen in the records.

**The input history ran out at fine input steps (review R12).** The model kept the last 256 input
updates; with an update every 10 ps they reach back 2.56 ns, so the input 10 ns before the hold instant
came from the oldest entry without a message. At 1.875 MHz the held samples moved by 0.29 mV between
updates every 0.1 ns and every 0.01 ns (old model, the parameters of 99bf9ab). Fix: the history is kept
for 100 ns of simulated time, a parameter file whose lag and aperture reach further back is refused,
and a request older than the history stops the run; the same check now moves by 4 uV, which is the
model's output moving only at input updates (tests/test_model_sv.py).

**valid stayed high after a change of fast inside a hold (review R13).** A fast edge moved only t_ok,
and valid was recomputed at the next hold edge, so the sample at the end of the hold in which fast
changed read valid = 1 (tests/cases/fast_edge_tb.sv, both edges, old model). Fix: valid falls at the
edge itself.

**Three seeds wrote one pair of files (make model-seeds on 0605f34).** The fit decks named their
output fit_fast.txt and fit_slow.txt whatever their seed, so the three pairs, run side by side in one
folder, overwrote each other, and the second fit stopped on a missing file. Fix: each deck writes the
file named after itself (fit_fast_seed1.txt and so on), with a test.

## Planted faults

**Two first choices for fault-circuit-1 did not move the model's SFDR below 60 dBc.** The output
cascodes' gate switches on phb instead of phc (the review's example) gave 80.7 dBc on the transistors
at tt (sfdr_fast, schematic core). The follower's range switch on fastb_h left the tone at 86.8 dBc,
since the follower at a sixth of its current still follows the tone, and the model fitted to it gave
62.1 dBc. The fault now inverts the range switch of the sop's own lines (XSrs1), so the OTAs run on
slow-range currents at 16 MS/s: transistors 30.7 dBc, model 33.7 dBc at tt.
