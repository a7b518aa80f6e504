"""Seeded input records and clock time bases for the model's fit runs."""
import numpy as np
from scipy import signal

FAST_PERIOD = 62.5e-9
SLOW_PERIOD = 500e-9
CLK_DELAY = 10e-9          # first clk rise of a PULSE source starts here
EDGE = 100e-12             # rise and fall time of the clk source
SAMPLE_LEAD = 0.55e-9      # the ADC samples this long before the clk pin's 50 % rise


def rise_times(t_first, period, n):
    """50 % crossings of n clk rises, the first PULSE rise starting at t_first."""
    return t_first + EDGE / 2 + period * np.arange(n)


def fall_times(t_first, period, n):
    """50 % crossings of the falls that start each hold phase (high for half a period)."""
    return rise_times(t_first, period, n) + period / 2


def band_limited(rng, duration, step, cutoff, peak):
    """Random differential record, low-passed at `cutoff`, scaled to +-peak; returns times, values."""
    n = int(round(duration / step)) + 1
    white = rng.standard_normal(n + 400)
    b, a = signal.butter(4, cutoff * 2 * step)
    smooth = signal.filtfilt(b, a, white)[200:200 + n]
    smooth -= smooth.mean()
    return step * np.arange(n), peak * smooth / np.abs(smooth).max()


def chirp(duration, step, f_start, f_stop, peak, phase):
    """Differential linear chirp from f_start to f_stop at +-peak; returns times, values. Its slope
    reaches 2 pi f_stop peak, as a full-scale tone at f_stop would."""
    t = step * np.arange(int(round(duration / step)) + 1)
    return t, peak * np.sin(2 * np.pi * (f_start * t + (f_stop - f_start) * t ** 2 / (2 * duration)) + phase)


class Record:
    """Piecewise-linear differential input, built segment by segment, for a PWL source pair."""

    def __init__(self, start_value):
        self.t = [0.0]
        self.v = [start_value]

    def hold(self, until):
        self.t.append(until)
        self.v.append(self.v[-1])

    def step_to(self, at, value, ramp=1e-9):
        self.hold(at)
        self.t.append(at + ramp)
        self.v.append(value)

    def append(self, at, times, values):
        """Join a segment (times from 0) at `at`, after a 1 ns move to its first value."""
        self.step_to(at, values[0])
        self.t.extend(at + 1e-9 + times[1:])
        self.v.extend(values[1:])

    def end(self):
        return self.t[-1]

    def at(self, times):
        return np.interp(times, self.t, self.v)

    def source(self, node, common, sign):
        """A behavioural source for one side: common mode plus sign * half the difference, linear
        between the record's points. A PWL source would make each point a breakpoint, after which
        ngspice cuts its step to a tenth of the distance to the next; the 1 ns points then cost about
        four time points a nanosecond (4.4 against 1.0 on an RC test deck)."""
        pairs = [f"{t:.5e}, {common + sign * v / 2:.6f}" for t, v in zip(self.t, self.v)]
        lines = [", ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
        return f"B{node} {node} 0 V = pwl(time, " + ",\n+ ".join(lines) + ")"
