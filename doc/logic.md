# Ready logic

seq (rtl/seq.sv) sits on vddd beside the analog macro and tells the ADC when a held sample can be used.
It brings en, ok and fast into the clk domain through two-flop synchronisers, holds the bias range in
its mode register, which drives the macro's mode pin, counts clk periods after the sampler wakes or
changes range, and raises ready when the count is done. The range therefore changes only at a clk rise,
and ready also drops combinationally while the fast pin differs from mode.

| port | dir | meaning |
|---|---|---|
| clk | in | sample clock, 16 MHz with fast = 1, 2 MHz with fast = 0; the ADC samples 0.5 ns before each rise |
| en | in | 1: on; 0: power-down, clears every register at once and forces ready low |
| fast | in | the requested range, from the ADC's controller |
| ok | in | the macro's power-good: 1 while vdda is present and en is high (cell vok); 0 acts as en low |
| mode | out | the bias range, to the macro's mode pin: the fast pin while the sampler wakes, then the mode register |
| ready | out | 1: the sample at the end of this hold phase is settled |

| register | bits | role |
|---|---|---|
| on_sync | 2 | synchroniser of en and ok together |
| fast_sync | 2 | fast synchroniser |
| mode_reg | 1 | the bias range once the synchronisers are full |
| held | 1 | mode_reg drives mode |
| count | 3 | clk periods since the last restart |
| done | 1 | count reached N_FAST (mode 1) or N_SLOW (mode 0) |

## Normal operation

After en rises (and ok with it, a few ns later), both synchronisers need two clk rises. Until then mode
follows the fast pin itself, so the bias wakes on the range it will run in: a fast wake never starts on
the slow range, and a slow wake never switches range. At the third rise mode_reg takes the synchronised
pin, which equals the pin unless it moved within the last two periods, and mode switches to it; the
count starts there. A change of the fast pin drops ready at once, reaches mode_reg through fast_sync two
or three rises later, switches the bias range at that rise and restarts the count. ready rises just
after a clk rise, so the first sample that the ADC takes with ready high is at the following rise.
Counting the clk rises from the first one after the pin edge, and taking the edge just before that rise
(the shortest case), with T the clk period:

| event | bias range changes at | ready rises at | first sample with ready high, at least |
|---|---|---|---|
| en (and ok) rises, slow | en, with the pin | rise 3 + N_SLOW | 5 T - 0.5 ns = 2499.5 ns |
| en (and ok) rises, fast | en, with the pin | rise 3 + N_FAST | 8 T - 0.5 ns = 499.5 ns |
| fast rises | rise 3 | rise 3 + N_FAST | N_FAST + 1 fast periods after rise 3 |
| fast falls | rise 3 | rise 3 + N_SLOW | 5 x 500 ns - 0.5 ns = 2499.5 ns |

N_FAST = 5 and N_SLOW = 2 stay. On the transistors with seq in d_cosim (CI's run of 9a486c2, every
corner) the fast wake settles in 197 ns against the 499.5 ns of the first sample with ready high, the
slow wake in 1009 ns against 2499.5 ns, and the changes of range read 697 ns (to fast, ff_cold) and
509 ns (to slow) from the pin, including seq's wait for the third clk rise; every sample read with ready
high in those benches lay within 0.79 mV of its settled value. One period less in either count would
still cover each figure.

## Power-good

ok comes from the cell vok in the macro: it is low while vdda is absent or collapsed and in power-down
(doc/datasheet.md has its trip points). seq treats ok low as en low: every register clears at once and
ready drops, and when vdda returns the sampler goes through a whole wake before ready rises again. ok
reaches seq's asynchronous clears and, like en, is synchronised before the count starts.

## Rules for the user

The count is in clk periods, and seq cannot see the clock's speed. The datasheet therefore requires
that fast rises before clk speeds up to 16 MHz, and falls only after clk has slowed to 2 MHz, with
glitch-free changes of clk. The range follows the pin at the third clk rise, so the clock may run at
16 MHz on the slow range for up to two periods: the model flags those samples (clock_error) and marks
them invalid, and ready is low then, since the pin differs from mode.

seq has no reset pin of its own. If en is high while vddd ramps and ok rises with vddd, its registers
start anywhere and ready can be high early (listed miss (a) below). The datasheet requires en low while
vddd ramps and for two clk periods after.

## Glitches

A low pulse on en or ok, however short, clears every register at once and drops ready. When both are
high again, seq waits for a full wake, and so does the model.

A pulse on fast drops ready while it lasts. A pulse shorter than about two clk periods is either missed
by the synchroniser or reaches mode_reg only after the pin has returned; in both cases the bias range
either never moved or moved at a clk rise with the count restarted, so ready is never high on a sample
taken while the range was changing. This was listed miss (c) while the bias took fast straight from
the pin; the mode register cures it (section Results).

## Testbench

tb/logic_tb.sv runs seq beside the real-number model (model/sampler.sv), which stands for the analog
macro: it takes seq's mode as its range, and en and the presence of vdda together as its enable. ok
rises 80 ns after both (vok_tr reads 14 to 61 ns over the four corners and 105 ns at the crossing ss_cap_bcs) and falls
with vdda; the transistors' vdda_dip bench covers the analog side of a collapse. The testbench drives en
bursts of random length (a quarter of them shorter than 3 us) with random gaps, up to three mode changes
or vdda dips within a burst and some mode changes in the gaps, each under the clock rule with a
glitch-free clock, and an input that moves between random DC levels and slow tones (10 to 200 kHz)
within +-0.9 V differential at a common mode of 1.0 V. At every sample instant where ready is high it
checks that valid is 1 and that the differential output lies within 1.76 mV of settled. The first
sample after every wake, every mode change and every return of vdda is among them, with no settling
window left out. It also checks that ready is low whenever en is low, that clock_error stays low while
the rule is kept and mode equals the pin, and, in the cases that break the rule, that clock_error rises
and every sample with a too-fast clock is invalid. All of these count in `failures`. A run that checks
no sample exits non-zero.

The power-up with en low (the rule) runs at time 0, where seq's registers are forced to random values,
and again eight times later with a fresh random state. The listed misses run in their own bursts and
print their counts without adding to `failures`:

| listed miss | case |
|---|---|
| (a) | en high while vddd ramps: seq's registers take random values at the instant en rises |
| (b) | clk speeds up to 16 MHz while fast is still low |
| (c) | a pulse of 25 to 40 ns on fast in slow mode, between two clk rises or across one |

tb/reset_tb.sv forces every register of seq to X after en is already low, so only the clk rises with
en low can clear it. After two clk periods it samples ready and mode every nanosecond and at every
change, with en low and after en rises and fast changes, once in each mode, and prints `unknowns`.

tb/run.sh builds both from source and prints `failures` and `unknowns`, as the bench `logic` of
signoff/sampler.toml does. It reads model/params/tt.txt unless a parameter file is given (argument or
MODEL_PARAMS).

## Results

`make logic` (seed 1, 40 bursts) on the model fitted at tt on 552286d (model/params/tt.txt), Icarus
Verilog 13, this 8-core machine:

| checked samples | failures | vdda dips checked | listed (a) | listed (b) | listed (c) |
|---|---|---|---|---|---|
| 7733 (7069 fast, 664 slow) | 0 | 9 of 9 | 2 of 8 power-ups, 6 of 547 checks | 2 of 2 windows, 38 of 40 checks | 0 of 8 pulses, 0 of 63 checks |

| first checked sample after | seed 1 |
|---|---|
| en rises, fast | 583.7 ns |
| en rises, slow | 2590.8 ns |
| fast rises | 743.5 ns |
| fast falls | 2501.2 ns |
| vdda returns | 594.3 ns |

Every power-up with en low passed (742 checks in 9 power-ups). Listed miss (c) is cured by the mode
register: a short pulse on fast never moves the bias range while ready is high. Listed miss (a) stays
a rule of use. The reset test gives `unknowns = 0` over 28125 samples of ready and mode, and no register
bit is still unknown after the two clk periods.

The planted fault tests/faults/ready_ungated.patch (ready = done && on) was applied with `patch -p1` to
a scratch copy and run with tb/run.sh and the same parameters: `failures` 15 against 0. Without the
fast == mode term, ready stays high while the clock already runs at 16 MHz on the slow range, and the
model marks those samples invalid.
