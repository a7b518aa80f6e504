# Crossing runs

Before the corners count as closed, each block's shortest bench and the whole circuit's func bench ran
once at the corners that the specification's ranges allow but the locked set does not hold
(crossings/crossings.toml). `make crossings` runs them, outside CI. The core is the merged extraction
(make pex), the other blocks are schematic.

| corner | process | vdda | vddd | temp | passives |
|---|---|---|---|---|---|
| sf_cross | sf | 3.6 V | 1.08 V | -40 C | typical |
| ff_hot_low | ff | 3.0 V | 1.08 V | 85 C | bcs |
| ss_cap_bcs | ss | 3.0 V | 1.08 V | 85 C | bcs |
| ff_cap_wcs | ff | 3.6 V | 1.32 V | -40 C | wcs |

## Results

Runs of main at commit 9ac56ca (after the bias's wake starts, review R1), `make crossings`; func again
with `signoff sim crossings/crossings.toml func --corner C` to name the worst device of each block.

| bench | figure | budget | sf_cross | ff_hot_low | ss_cap_bcs | ff_cap_wcs |
|---|---|---|---|---|---|---|
| lvlsh_tr | rise / fall delay (ns) | 1.0 | 0.86 / 0.62 | 0.52 / 0.65 | 0.82 / 0.92 | 0.30 / 0.41 |
| lvlsh_tr | rise-fall difference (ns) | 0.3 | 0.24 | 0.13 | 0.10 | 0.11 |
| lvlsh_tr | static / power-down current (nA) | | 0.001 / 0.018 | 0.14 / 0.14 | 0.013 / 0.001 | 0.005 / 0.054 |
| clkgen_tr | td rise / fall (ns) | 0.7 to 2 | 1.10 / 1.01 | 1.01 / 1.04 | 1.13 / 1.17 | 1.26 / 1.07 |
| clkgen_tr | complementary skew, phc / phb (ps) | 50 | 9.5 / 4.9 | 28.7 / 17.2 | 31.9 / 19.1 | 13.7 / 4.1 |
| bias_dc | Iu on vbn (uA) | 10 | 10.05 | 9.99 | 9.86 | 10.15 |
| bias_dc | sink VDS / source VSD (V) | | 0.168 / 0.353 | 0.180 / 0.329 | 0.177 / 0.332 | 0.185 / 0.385 |
| bias_dc | power-down current (nA) | 50 | 0.38 | 1.37 | 0.72 | 0.51 |
| sop_step | settled to 0.1 mV after phb (ns) | 22 | 19.1 | 19.8 | 20.3 | 19.6 |
| sop_step | slew (V/us) | 100 | 98 | 103 | 101 | 92 |
| bufsf_step | one follower / the pair's difference settled (ns) | 20 | 28.2 / 12.7 | 34.0 / 13.3 | 33.5 / 13.6 | 28.9 / 13.8 |
| func | error_mv (limit 1.76) | | 0.026 | 0.083 | 0.083 | 0.031 |
| func | vgs_over_rail_v (limit 0.1) | | 0.197 (clkgen XMP3) | 0.170 (clkgen XMPE) | 0.190 (clkgen XMP3) | 0.140 (clkgen XMP4) |
| func | worst bias / core / clk lvlsh device (V over vdda) | 0.1 | 0.039 / 0.091 / 0.020 | 0.032 / 0.120 / 0.027 | 0.031 / 0.106 / 0.076 | not named |

Every block works at every crossing corner. The one row missed is the project's gate_over_rail, now set
by the clock generator everywhere (listed in signoff/pending, as at the locked corners). The bias, which
set it at sf_cross and ff_cap_wcs before (0.278 V in its vbcp follower), stays within 0.04 V. Note that
the core's gcp clamp (XMgpc, instance x44 of the extraction) also passes 0.1 V at ff_hot_low and
ss_cap_bcs: phcb overshoots vdda at the first edge after wake, so this is a clock-generator output
problem as well, and it is part of the same pending row. The follower's single-ended settling misses
its 20 ns budget here as at the locked corners (`bufsf-settling` in signoff/pending); the difference that
the ADC sees settles in 14 ns. The slew rate sits near the 100 V/us budget, which the settling time
still meets. Before the level-shifter change, func printed a largest |VGS| or |VGD| of 4.05 V at
ff_cap_wcs (vdda 3.6 V), the same overstress that review R1 found at ff_cold.

## vok

The vdda power-good (circuits/vok.spice) ran its block bench, vok_tr, at the four crossing corners with
`signoff sim crossings/crossings.toml vok_tr --corner C`, and at the four locked corners with `signoff
sim signoff/sampler.toml vok_tr --corner C` for comparison. These are schematic runs of the cell of
commit 916d628 on this 8-core machine. The bench drives vok from one real en shifter, ramps vdda up and
down over 36 us for the trip points, brings vdda up late in 1 us, dips it to 0 V and back, and collapses
it in 100 ns. The collapse delay runs from the start of the fall to ok at vddd/2, the late wait from the
start of a 1 us ramp to ok's rise, and en to ok from the en pin's rise (vdda up) to ok's rise. The
currents are vok's own from vdda and vddd together, with ok high (on) and with en low (power-down, at the
corner's temperature); glitches count rises of ok with vdda below the falling trip.

| corner | rise / fall trip (V) | collapse delay (ns) | late wait (us) | en to ok (ns) | on (uA) | power-down (nA) | glitches |
|---|---|---|---|---|---|---|---|
| sf_cross | 2.711 / 2.656 | 91 | 0.82 | 22 | 7.24 | 0.024 | 0 |
| ff_hot_low | 2.507 / 2.467 | 85 | 0.91 | 27 | 9.72 | 0.653 | 0 |
| ss_cap_bcs | 2.931 / 2.889 | 90 | 1.08 | 105 | 8.71 | 0.043 | 0 |
| ff_cap_wcs | 2.426 / 2.361 | 82 | 0.74 | 17 | 7.69 | 0.531 | 0 |
| tt | 2.614 / 2.561 | 85 | 0.86 | 24 | 7.73 | 0.147 | 0 |
| ss_hot | 2.625 / 2.566 | 93 | 0.97 | 48 | 5.81 | 0.043 | 0 |
| ss_cold | 2.783 / 2.725 | 97 | 1.01 | 61 | 4.40 | 0.012 | 0 |
| ff_cold | 2.603 / 2.556 | 82 | 0.78 | 14 | 10.89 | 0.531 | 0 |

ok rises below 3.0 V at every crossing, so the sampler is released at the specification's lowest
supply everywhere, and ok never rose while vdda was below the falling trip. vok misses its own rows at
three crossings, listed in signoff/pending: vok_trip_high at ss_cap_bcs (2.931 V against at most 2.8 V)
and vok_trip_low at ff_cap_wcs (2.361 V) and ff_hot_low (2.467 V) against at least 2.5 V. The divider is
rhigh alone, so its ratio does not move with the resistor corner, but the detector's load current does:
slow devices with low resistors (ss_cap_bcs) trip highest and fast devices with high resistors lowest. A
divider of rppd over rhigh, tried first, held the four locked corners within 0.1 V but rose at 3.37 V
at ss_cap_bcs (vdda raised to 3.6 V to find it), where ok would never rise at 3.0 V (doc/failures.md).
