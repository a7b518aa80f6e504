# Crossing runs

The specification asks, before the corners count as closed, for each block's shortest bench once at
the crossings that its ranges allow (slow and cold; fast and hot at low supply; passives against
transistors), outside CI. crossings/crossings.toml holds those corners and `make crossings` runs the
list in the Makefile. The corners are not closed yet; this is what has been run so far (schematic).

| bench | corner | figures | run |
|---|---|---|---|
| lvlsh_tr | sf_cross (sf, vdda 3.6 V, vddd 1.08 V, -40 C) | tpd_rise 0.72 ns, tpd_fall 0.61 ns, skew 0.11 ns, idd_static 0.001 nA, toggles_pd 0: works | `signoff sim crossings/crossings.toml lvlsh_tr --corner sf_cross` |
| lvlsh_order | sf (vdda 3.6 V, vddd 1.08 V, -40 C) | out stays at 0.052 V while vddd is absent, 0.08 nA: works | the block's own scratch configuration during its design (the same corner) |
| clkgen_tr | sf (vdda 3.6 V, vddd 1.08 V, -40 C) | td 1.10 ns, complementary skew 8.8 / 5.1 ps, hold-edge delay 1.14 ns: works | the block's own scratch configuration during its design (the same corner) |

Not run yet: every bench at ff_hot_low, ss_cap_bcs and ff_cap_wcs (sop_step, clkgen_tr, bias_dc,
bufsf_step), and slow-and-cold beyond the locked ss_cold corner. They stay open in signoff/pending
(crossings).
