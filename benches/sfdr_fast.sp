sfdr_fast: SFDR and power in fast mode
.include circuits/sampler.spice
.include benches/harness.inc
.include benches/supplies_ramp.inc
Vsp sp 0 SIN(1.0 0.45 1.875meg)
Vsn sn 0 SIN(1.0 -0.45 1.875meg)
Vclk clk_s 0 PULSE(0 {vddd} 10n 100p 100p 31.15n 62.5n)
Ven en_s 0 PWL(0 0 100n 0 100.1n {vddd})
Vmode mode_s 0 {vddd}
Iref 0 iref PWL(0 0 100n 0 100.2n 10u)
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
* Max step 2 ns: against 1 ns (CI's run of db5523f, merged extraction) sfdr_db read 96.06 against 95.93
* dBc at tt, 103.12 against 103.58 at ss_hot, 89.57 against 89.51 at ss_cold and 91.26 against 91.23 at
* ff_cold, power_mw 2.9221 against 2.922 at tt, with 4 % fewer time points: most points sit within
* 2.5 ns of a clock edge (about 400 of 475 a period at tt). 1 ns had moved sfdr_db by 0.11 dB and
* power_mw by 0.4 % against 0.25 ns at tt.
* No interp here, which corrupts the supply-current average once the step exceeds the print step; the
* post interpolates the held samples itself.
.option method=gear reltol=1e-4
* Samples from 0.5095 us, 400 ns after en: the slowest wake is 197 ns, and against the first sample at
* 1.0095 us the SFDR moved by 0.012 dB at most (one run at each corner read from both starts).
.tran 0.25n 8.51u 0 2n
.control
save v(vop) v(von) v(vdda) v(vddd) i(Vdda) i(Vddd)
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vop) v(von)
meas tran ia avg i(Vdda) from=0.5095u to=8.5095u
meas tran id avg i(Vddd) from=0.5095u to=8.5095u
meas tran va avg v(vdda) from=0.5095u to=8.5095u
meas tran vd avg v(vddd) from=0.5095u to=8.5095u
let power_mw = -(ia*va + id*vd)*1e3
echo "power_mw = $&power_mw"
.endc
.end
