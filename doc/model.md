# Sampler model

model/sampler.sv is a real-number SystemVerilog model of the whole sampler (module sampler_model),
for system simulations of the ADC and for records too long for transistors: 4096-sample spectra and
burst sequences. It has the sampler's pins (vip, vin as real, clk, en, fast, vop, von as real) plus
three outputs for testbenches: valid, settled and clock_error.

## Equations

At each hold edge the model reads the differential input at the aperture instant, the clk pin's fall
plus the fitted aperture delay. With x that value, p the previous held value, v the input's move over
the last 10 ns of track, d the input's change since the hold instant and m the mean of that change
over the hold so far, the differential output in hold is

    y = c000 + sum over i + j + k = 1 or 3 of c_ijk x^i m^j d^k  +  c500 x^5
        + ks1 s + ks3 s^3                                s = x - p
        + kv1 v + kxxv x^2 v + kv3 v^3                   v = x(t_hold) - x(t_hold - 10 ns)

The two halves are alike, so y is odd in x, m, d, s and v together: apart from the offset c000, the
fast fit takes only odd terms. With the even terms as well (x^2, x^4, x s, x v and the even cross
terms), fitting noise came out as a second harmonic of about 6 uV, which at ss_hot was as large as the
transistors' whole third harmonic once the window and Nyquist work had raised the SFDR to about
100 dBc. model/sampler.sv still reads every term, so a parameter file with even terms works as before.

The static part (j = k = 0, up to x^5) carries the gain error and the pedestal polynomial. The terms
in s carry what the track phase leaves of the previous sample: the OTA starts each track from p and
has to slew and settle to x. The terms in v carry the loop's tracking lag, which depends on how fast
the input moves at the hold instant. The terms in d and m carry the hold phase: the input keeps moving while the sampler
holds, reaches the hold node through the hold-mode coupling (about 1 %, review M1), and the
follower's output still settles towards the moving hold node when the ADC reads it. A linear time
constant cannot give the third harmonic that slope produces; these terms can. d and m are clipped at
the largest change in the fit records (d_max, 0.44 V in fast mode at tt), beyond which the cubic would
extrapolate. In the first fits, without v, the residual at ss_hot was 37 uV rms and the model missed
the transistors by 12 dB at ff_cold; the lag terms brought the residuals to 3 to 9 uV at every corner.
vop and von sit at the fitted output common mode cm plus and minus y/2. In track the
output follows the input.

The output is invalid (valid low, and 0.1 V added to y) from en's rise until the wake time, and from
any edge of fast until the mode-change time of the new mode. In power-down both outputs are 0 V. If clk
runs faster than 95 % of the mode's rate (62.5 ns period fast, 500 ns slow), clock_error rises, the
model prints a message and the samples are invalid. settled is y without the invalid offset, so a
testbench that compares vop - von with settled finds exactly the samples that are not yet usable.

The model reads its inputs between their updates by linear interpolation; a testbench should update
vip and vin at least every T/600 (0.1 ns at 16 MS/s) to read a full-scale tone to about 1 uV.

## Fitting

model/extract.py is the command bench `model`. At the corner that signoff gives it, it runs three
transistor simulations through signoff's header and netlist (the extracted core and the other blocks'
schematics), the two fit records one after the other beside the tone, each input record as a
behavioural source linear between its points (a PWL source would make every point a breakpoint):

| run | what it drives | gives |
|---|---|---|
| fit_fast | fast mode: en rises at 100 ns with 0.81 V DC; nine DC levels in a seeded order, two periods each; 32 periods of a seeded band-limited random input (5 MHz, up to 7.4 V/us per side); triangles at 2, 4 and 6 V/us per side | f.wake_ns, the fast coefficients and aperture |
| fit_slow | slow mode: en rises with 0.81 V DC; five levels; six periods of random input; fast raised 410 ns before the clock moves to 16 MHz, then lowered 590 ns after the clock returns to 2 MHz | s.wake_ns, the slow coefficients, f.change_ns, s.change_ns |
| sfdr_fast | benches/sfdr_fast.sp as the sign-off runs it | the transistors' SFDR |

The coefficients come from a weighted linear least-squares fit (scipy) of the 68 fast and 11 slow
samples whose track phase lies in the moving records (20 fast terms). Each sample is weighted by
1 / (1 + (s / 0.1 V)^2), so the staircase's full-scale steps, whose settling the step terms fit least
well, do not set the terms that a tone's smaller steps use; the residual printed is unweighted. The
aperture delay is the one that minimises that unweighted residual. Slow mode fits fewer terms (x to the third, d, m and s), since its settling error is far
smaller. The
fit never sees the comparison tone. The bench then writes the parameters, runs the model in Icarus on
the sfdr_fast tone (model/tone_tb.sv) and prints sfdr_db (the model's), transistor_sfdr_db and
sfdr_delta_db, with each fitted parameter. Wake and mode-change times use the same rule as the wake
bench (within 1.76 mV of the settled value, later samples staying within); a record that has not
settled by its end gives its own length, a lower bound, and a printed note.

model/params/tt.txt holds the fit at tt, generated by model/extract.py from the runs listed in its
first line; the logic testbench and the model-only targets read it.

## Results

Agreement with the transistors, fast mode, 1.8 Vpp differential at 1.875 MHz, 128 samples (row
model_agreement, at most 3 dB), from CI's run of 89d943b (extracted core, other blocks schematic; the
first sample 400 ns after en):

| corner | transistors, dBc | model, dBc | difference, dB | fit residual, uV rms |
|---|---|---|---|---|
| tt | 96.06 | 97.10 | 1.04 | 5.3 |
| ss_hot | 103.12 | 105.02 | 1.90 | 6.8 |
| ss_cold | 89.57 | 89.01 | 0.56 | 7.7 |
| ff_cold | 91.26 | 90.76 | 0.49 | 6.8 |

With the earlier fit, which took the even terms as well and weighted every sample alike, CI's run of
db5523f read 3.17 dB at ss_cold, over the row's limit (doc/failures.md).

Checks on tones the fit never saw, at tt (make model-check on 89d943b, each bench fitted on its own
records, 128 samples, extracted core):

| tone | cycles in 128 | transistors, dBc | model, dBc | difference, dB |
|---|---|---|---|---|
| 1.125 MHz | 9 | 105.46 | 105.44 | 0.03 |
| 3.875 MHz | 31 | 86.49 | 58.86 | 27.63 |
| 7.125 MHz | 57 | 82.17 | 48.79 | 33.37 |

At 1.125 MHz the model agrees to 0.03 dB. The two higher tones move further during hold than any fit
record, and there the model is pessimistic by 28 and 33 dB: it holds for tones up to about 0.16 times
the sample rate, the range of the fit records. With the neutralisation of the hold nodes the
transistors now hold 82.2 dBc at 7.125 MHz (59.0 dBc on the circuits of e291589), so the gap has grown
from 5 and 12 dB; the specification's rows judge 1.875 MHz only, and the model's range is the next
piece of work (signoff/pending, model-range).

Model alone, parameters fitted at tt (make model-spectrum on 89d943b, 4096 coherent samples, 479
cycles):

| mode | tone | SFDR |
|---|---|---|
| fast, 16 MS/s | 1.87109 MHz | 97.14 dBc |
| slow, 2 MS/s | 233.89 kHz | 95.55 dBc |

SFDR against input frequency (make model-spectrum, 512 samples, fast mode): 107.6, 102.6 and 96.0 dBc
at 0.84, 1.41 and 1.97 MHz. From 0.16 times the sample rate (2.5 MHz) up, a full-scale tone moves
further during hold than any fit record, d and m are clipped, and the model's figures (89.8 dBc at
2.53 MHz, falling to 45.5 dBc at 5.34 MHz) describe the clipping and the cubic's extrapolation, not the
circuit: the transistors read 86.5 dBc at 0.24 and 82.2 dBc at 0.45 times the sample rate (the checks
above), and 85.2 to 88.8 dBc at 7.25 MHz in make sweep (doc/datasheet.md, "Input envelope"). Listed in
signoff/pending (model-range).

The planted fault fault-circuit-1 (the bias range switch of the sop's lines on fastb_h, so the OTAs run
on slow-range currents at 16 MS/s) gave, at tt in CI's run of 89d943b: transistors 25.08 dBc, model
29.44 dBc, 4.36 dB apart. The model follows the faulty circuit to within a few dB; row model_sfdr (at
least 60 dBc at tt) catches it.

## Bursts

make model-burst runs the logic testbench (doc/logic.md) for 300 bursts with seed 7: every sample with
ready high is valid and within 1.76 mV of settled.
