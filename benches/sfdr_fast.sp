sfdr_fast: SFDR and power in fast mode
.include circuits/sampler.spice
.include benches/harness.inc
.include benches/supplies_ramp.inc
Vsp sp 0 SIN(1.0 0.45 1.875meg)
Vsn sn 0 SIN(1.0 -0.45 1.875meg)
Vclk clk_s 0 PULSE(0 {vddd} 10n 100p 100p 31.15n 62.5n)
Ven en_s 0 PWL(0 0 100n 0 100.1n {vddd})
Vfast fast_s 0 {vddd}
Iref 0 iref PWL(0 0 100n 0 100.2n 10u)
Xdut vip vin vop von clk en fast iref vdda vddd 0 sampler
* Max step 1 ns: at tt it moved sfdr_db by 0.11 dB and power_mw by 0.4 % against 0.25 ns, 9 % faster.
* No interp here, which corrupts the supply-current average once the step exceeds the print step; the
* post interpolates the held samples itself.
.option method=gear reltol=1e-4
.tran 0.25n 9.01u 0 1n
.control
save v(vop) v(von) v(vdda) v(vddd) i(Vdda) i(Vddd)
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vop) v(von)
meas tran ia avg i(Vdda) from=1.0095u to=9.0095u
meas tran id avg i(Vddd) from=1.0095u to=9.0095u
meas tran va avg v(vdda) from=1.0095u to=9.0095u
meas tran vd avg v(vddd) from=1.0095u to=9.0095u
let power_mw = -(ia*va + id*vd)*1e3
echo "power_mw = $&power_mw"
.endc
.end
