# Ready logic

seq (rtl/seq.sv) sits on vddd and tells the ADC when a held sample can be used. It brings en and fast
into the clk domain through two-flop synchronisers, counts clk periods after the sampler wakes or
changes mode, and raises ready when the count is done. The bias takes fast straight from the pin, so
ready also drops combinationally while the fast pin differs from the mode that the count ran for
(design review, second review of the plan, case 1). en low is the only reset.

| port | dir | meaning |
|---|---|---|
| clk | in | sample clock, 16 MHz with fast = 1, 2 MHz with fast = 0; the ADC samples 0.5 ns before each rise |
| en | in | 1: on; 0: power-down, clears every register at once and forces ready low |
| fast | in | mode pin, shared with the bias |
| ready | out | 1: the sample at the end of this hold phase is settled |

| register | bits | role |
|---|---|---|
| en_sync | 2 | en synchroniser |
| fast_sync | 2 | fast synchroniser |
| mode | 1 | the synchronised mode that the count runs for |
| count | 3 | clk periods since the last restart |
| done | 1 | count reached N_FAST (mode 1) or N_SLOW (mode 0) |

## Normal operation

After en rises, en_sync needs two clk rises. The count then runs N_SLOW periods in slow mode. In fast
mode it runs one period longer, because en low leaves mode at 0 and the synchronised fast pin first
reloads it. A change of the fast pin drops ready at once, reaches mode through fast_sync two or three
rises later, and restarts the count. ready rises just after a clk rise, so the first sample that the
ADC takes with ready high is at the following rise. Counting the clk rises from the first one after
the pin edge, and taking the edge just before that rise (the shortest case), with T the clk period:

| event | ready rises at | first sample with ready high, at least | measured on transistors, worst corner |
|---|---|---|---|
| en rises, slow | rise 2 + N_SLOW | 4 T - 0.5 ns = 1999.5 ns | wake_slow 1009.5 ns |
| en rises, fast | rise 3 + N_FAST | 8 T - 0.5 ns = 499.5 ns | wake 197 ns |
| fast rises | rise 3 + N_FAST | 8 x 62.5 ns - 0.5 ns = 499.5 ns | mode_up 134 ns (72 ns at tt) |
| fast falls | rise 3 + N_SLOW | 5 x 500 ns - 0.5 ns = 2499.5 ns | mode_down 509 ns |

The measured figures are those of the datasheet's main figures (whole circuit with the extracted core).
With N_FAST = 5 and N_SLOW = 2 every case has a wide margin. Counted from the synchronised edge alone,
5 fast periods (312.5 ns) cover the fast wake and the change to fast, and 2 slow periods (1000 ns)
cover the change to slow; the slow wake is covered because the synchroniser's two periods come on top.
For comparison, N = 1 in either mode would still cover every figure. With no count at all, ready at
the synchronised edge would miss the fast wake (187 ns against 197 ns) and the slow wake (999.5 ns
against 1009.5 ns).

## Rules for the user

The count is in clk periods, and seq cannot see the clock's speed. The datasheet must therefore
require that fast rises before clk speeds up to 16 MHz, and falls only after clk has slowed to 2 MHz,
with glitch-free changes of clk. The model flags a clock faster than its mode allows (clock_error) and
marks those samples invalid, but ready stays high (listed miss (b) below).

seq has no reset pin. If en is high while vddd ramps, its registers start anywhere and ready can be
high from the first clk edge. The datasheet must require en low while vddd ramps and for two clk
periods after. With en held low, the falling edge of en never comes, but every clk rise with en low
takes the clear branch, and ready is gated with en in any case.

## Glitches

A low pulse on en, however short, clears every register at once and drops ready. When en returns,
seq waits for a full wake, and so does the model. The testbench runs such pulses of 2 to 50 ns inside
bursts, and they pass.

A pulse on fast drops ready only while it lasts. A pulse shorter than about two clk periods is either
missed by the synchroniser or reaches mode only after the pin has returned, so ready comes back high
right after the pulse. The bias has switched meanwhile, and the model treats every edge of fast as a
mode change, so at 2 MHz the next sample is invalid with ready high. This is listed miss (c). A
datasheet rule that fast stays at each level for at least three clk periods would avoid it, since the
pin then differs from mode until the synchronised edge has restarted the count. Gating ready also on
fast_sync would cover a pulse that the synchroniser catches, but not one between two clk rises.

## Testbench

tb/logic_tb.sv runs seq beside the real-number model (model/sampler.sv) with fixed seeds. It drives en
bursts of random length (a quarter of them shorter than 3 us) with random gaps, up to three mode
changes within a burst and some in the gaps, each under the clock rule with a glitch-free clock, and an
input that moves between random DC levels and slow tones (10 to 200 kHz) within +-0.9 V differential
at a common mode of 1.0 V. At every sample instant where ready is high it checks that valid is 1 and
that the differential output lies within 1.76 mV of settled. The first sample after every wake and
every mode change is among them, with no settling window left out. It also checks that ready is low
whenever en is low, that clock_error stays low while the rule is kept, and, in the cases that break the
rule, that clock_error rises and every sample with a too-fast clock is invalid. All of these count in
`failures`. A run that checks no sample exits non-zero.

The power-up with en low (the rule) runs at time 0, where seq's registers are forced to random values,
and again eight times later with a fresh random state. The listed misses run in their own bursts and
print their counts without adding to `failures`:

| listed miss | case |
|---|---|
| (a) | en high while vddd ramps: seq's registers take random values at the instant en rises |
| (b) | clk speeds up to 16 MHz while fast is still low |
| (c) | a pulse of 25 to 40 ns on fast in slow mode, between two clk rises or across one |

tb/reset_tb.sv forces every register of seq to X after en is already low, so only the clk rises with
en low can clear it. After two clk periods it samples ready every nanosecond and at every change, with
en low and after en rises and fast changes, once in each mode, and prints `unknowns`.

tb/run.sh builds both from source and prints `failures` and `unknowns`, as the bench `logic` of
signoff/sampler.toml does. It reads model/params/tt.txt unless a parameter file is given (argument or
MODEL_PARAMS). Until the fit at tt is committed, `make logic` and `make model-burst` use a stand-in
that the Makefile writes to build/model/standin.txt: a linear transfer (c100 = 1 in both modes), cm
2.0 V, aperture 1.5 ns, wake 197 and 1010 ns, mode change 72 and 509 ns. Note that its change to fast
is the tt figure, not the 134 ns worst case.

## Results

Every figure below is from the model with the stand-in parameters, in Icarus Verilog 13.

| run | seed, bursts | checked samples | failures | listed (a) | listed (b) | listed (c) |
|---|---|---|---|---|---|---|
| make logic | 1, 40 | 7718 (6973 fast, 745 slow) | 2 | 3 of 8 power-ups, 6 of 352 checks | 2 of 2 windows, 36 of 40 checks | 8 of 8 pulses, 8 of 64 checks |
| make model-burst | 7, 300 | 48051 (43576 fast, 4475 slow) | 4 | 4 of 16 power-ups, 5 of 749 checks | 4 of 4 windows, 72 of 80 checks | 16 of 16 pulses, 16 of 131 checks |

No ordinary check failed in either run, and every power-up with en low passed (697 checks in 9
power-ups at seed 1, 1249 in 17 at seed 7). Every failure counted is the model's: in each window of
case (b) it marks the first sample with a too-fast clock valid, because it compares the clk period
only at the rise that ends it, after that sample was taken. clock_error then flags every later sample
of the window. The logic_bench row stays open until the model checks the clock at the hold edge.

| first checked sample after | seed 1 | seed 7 |
|---|---|---|
| en rises, fast | 501.8 ns | 499.5 ns |
| en rises, slow | 2031.1 ns | 1999.7 ns |
| fast rises | 650.6 ns | 557.3 ns |
| fast falls | 2535.9 ns | 2501.6 ns |

The first sample after each of the 49 (seed 1) and 354 (seed 7) mode changes was checked. The reset
test gives `unknowns = 0` over 28125 samples of ready, and no register bit is still unknown after the
two clk periods.

The planted fault tests/faults/ready_ungated.patch (ready = done && en) was applied with `patch -p1`
to a scratch copy and run with tb/run.sh and the stand-in: 10 failed checks against none, `failures`
12 against 2, and the first checked samples came 5.5 ns after fast rose and 35.9 ns after it fell.
signoff's own fault check was not run, and it needs logic_bench to pass on a clean copy first.
