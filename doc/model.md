# Sampler model

model/sampler.sv is a real-number SystemVerilog model of the whole sampler (module sampler_model),
for system simulations of the ADC and for records too long for transistors, such as 4096-sample
spectra and burst sequences. model/extract.py fits it at one corner to transistor runs of the whole
circuit (extracted core, other blocks schematic).

| port | direction | type | meaning |
|---|---|---|---|
| vip, vin | in | real | differential input, updated by the testbench |
| clk, en, fast | in | logic | as the sampler's pins |
| vop, von | out | real | held output in hold, the input in track, 0 V in power-down |
| valid | out | logic | model only: the held value is settled (awake, mode settled, clock rule kept) |
| settled | out | real | model only: the held value without the invalid offset |
| clock_error | out | logic | model only: clk faster than 95 % of the mode's rate |

## Equations

At each hold edge (the clk pin's fall plus the aperture delay) the model takes x, the differential
input at that instant, p, the previous held value, and v = x(t_hold) - x(t_hold - 10 ns), the input's
move over the end of track. While it holds, d is the input's change since the hold instant. The
differential output in hold is

    y = x + gain + pedestal + feedthrough + settling + lag

with one named term for each effect, per mode (f. and s. in the parameter file):

| term | equation | what it carries |
|---|---|---|
| gain | gain_error x | the loop's finite gain and the follower's gain |
| pedestal | offset + pedestal3 x^3 + pedestal5 x^5 | the charge left on the hold capacitor at the hold edge, as a function of the held input |
| feedthrough | feedthrough1 d + feedthrough_xxd x^2 d + feedthrough3 d^3 | the input reaching the hold node during hold (after the neutralisation) and the follower still settling towards it |
| settling | settling1 s + settling3 s^3, s = x - p | what the track phase leaves of the step from the previous held value |
| lag | lag_xxv x^2 v + lag3 v^3 | the loop's tracking error beyond a pure delay, which grows with the input's slope |
| aperture | aperture_ns | the delay from the clk pin's fall to the instant the input is held; it carries the linear part of the lag |

The two halves are alike, so every term but the offset is odd in x, d, s and v together. vop and von
sit at the fitted output common mode cm plus and minus y/2; in track they follow the input.

The change terms hold only as far as the fit records reached (d_max and v_max in the parameter file).
Beyond that, d and v are scaled down by one factor, so their ratio, on which the fitted terms balance,
is kept. The fast records reach 1.24 V of hold change and 0.41 V of v at tt, beyond a full-scale
7.25 MHz tone's 1.16 V and 0.37 V, so no tone in the first Nyquist zone is clipped.

The input history is kept by time (100 ns). A testbench may update vip and vin as often as it likes;
the output moves only at those updates, so updates every T/600 or finer (0.1 ns at 16 MS/s) read a
full-scale tone to a few uV. A parameter file whose lag and aperture reach back more than 50 ns is
refused, and a request older than the history stops the run.

The output is invalid (valid low, and 0.1 V added to y) from en's rise until the wake time, and from
any edge of fast until the new mode's change time. valid falls at the fast edge itself, so the sample
at the end of a hold in which fast changed is never marked valid. In power-down both outputs are 0 V.
If clk runs faster than 95 % of the mode's rate (62.5 ns period fast, 500 ns slow), clock_error rises,
the model prints a message and the samples are invalid. settled is y without the invalid offset, so a
testbench that compares vop - von with settled finds exactly the samples that are not yet usable.

## Fitting

model/extract.py is the command bench `model`. At the corner that signoff gives it, it runs the two
fit records one after the other beside the transistors' sfdr_fast deck, each record a behavioural
source linear between its points (a PWL source would make every point a breakpoint):

| run | what it drives | fits |
|---|---|---|
| fit_fast | fast mode. en rises at 100 ns with 0.81 V DC for 10 periods, then nine DC levels in a seeded order, two periods each; 20 periods of seeded band-limited random input (5 MHz), 12 more at 9 MHz; 20 periods of a chirp from 6.5 to 8 MHz at 0.9 V (up to 45 V/us differential) | f.wake_ns from the DC samples; the static terms (offset, gain_error, pedestal3, pedestal5) from the second sample at each level; feedthrough, settling, lag and aperture_ns from the 61 moving samples; cm |
| fit_slow | slow mode. en rises with 0.81 V DC; five levels; six periods of random input; fast raised 410 ns before the clock moves to 16 MHz, then lowered 590 ns after the clock returns to 2 MHz | s.wake_ns; s.offset, s.gain_error, s.pedestal3 from the five levels; s.feedthrough1, s.settling1, s.aperture_ns from the six random samples; f.change_ns, s.change_ns from the mode changes |
| sfdr_fast | benches/sfdr_fast.sp as the sign-off runs it | nothing: the transistors' SFDR |

Each mode is fitted in two stages by linear least squares (scipy). The static terms come from the
settled samples alone, where d, s and v are zero. The dynamic terms then fit what is left on the moving
samples, each weighted by 1 / sqrt(1 + (d / 0.3 V)^2), at the aperture delay that minimises their
unweighted residual. Without the first stage, the residual near Nyquist bent the pedestal polynomial,
and without the weight it swamped the few uV that set a low tone's HD3 (doc/failures.md, "Model"). The
bench prints the column-normalised condition number of each mode's fit as the figure condition, which
row model_condition holds at 1e3 or less at every corner (signoff judges the worse mode), and the
residual of each mode (fit_rms_fast_uv, fit_rms_slow_uv). The fit never sees the comparison tone.

The parameter file groups the terms as the table above does. Its first line names the runs it was
fitted from, and each mode's header names its record, its number of samples, its residual and its
condition number. model/params/tt.txt holds the fit at tt; the logic testbench and the model-only
targets read it.

## Results

Agreement with the transistors, fast mode, 1.8 Vpp differential at 1.875 MHz, 128 samples (row
model_agreement, at most 3 dB), and the fits' condition numbers and residuals. Each row is
`signoff sim signoff/sampler.toml model --corner C` on COMMIT_RUNS on this 8-core machine (extracted
core, other blocks schematic):

RESULTS_TABLE

Checks on tones the fit never saw, at tt: one fit, three tones side by side (make model-check, 128
samples, extracted core):

CHECK_TABLE

Three pairs of fit records with other seeds (make model-seeds, at tt):

SEEDS_TABLE

Model alone, parameters fitted at tt (make model-spectrum, 4096 coherent samples, 479 cycles):

SPECTRUM_TABLE

The planted fault fault-circuit-1 (the bias range switch of the sop's lines on fastb_h, so the OTAs run
on slow-range currents at 16 MS/s) is caught by row model_sfdr (at least 60 dBc at tt): FAULT_LINE

## Bursts

make model-burst runs the logic testbench (doc/logic.md) for 300 bursts with seed 7: every sample with
ready high is valid and within 1.76 mV of settled.
