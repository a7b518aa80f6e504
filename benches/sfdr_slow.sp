sfdr_slow: SFDR and power in slow mode
.include circuits/sampler.spice
.include benches/harness.inc
.include benches/supplies_ramp.inc
Vsp sp 0 SIN(1.0 0.45 234.375k)
Vsn sn 0 SIN(1.0 -0.45 234.375k)
Vclk clk_s 0 PULSE(0 {vddd} 10n 100p 100p 249.9n 500n)
Ven en_s 0 PWL(0 0 100n 0 100.1n {vddd})
Vmode mode_s 0 0
Iref 0 iref PWL(0 0 100n 0 100.2n 10u)
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
* Max step 2 ns, no interp: sfdr_db 97.583 against 97.579 dBc at tt and 95.792 against 95.786 at
* ss_cold with 1 ns steps, power_mw within 0.001 %, and 11 % faster at tt (merged extraction). The
* steps at the clock edges set most of the run's time.
.option method=gear reltol=1e-4
* Samples from 2.0095 us, 1.9 us after en and about twice the slowest slow-mode wake: read from
* 1.5095, 2.0095 and 4.0095 us, SFDR agreed to 0.001 dB at tt and ss_hot.
.tran 0.5n 66.01u 0 2n
.control
save v(vop) v(von) v(vdda) v(vddd) i(Vdda) i(Vddd)
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vop) v(von)
meas tran ia avg i(Vdda) from=2.0095u to=66.0095u
meas tran id avg i(Vddd) from=2.0095u to=66.0095u
meas tran va avg v(vdda) from=2.0095u to=66.0095u
meas tran vd avg v(vddd) from=2.0095u to=66.0095u
let power_mw = -(ia*va + id*vd)*1e3
echo "power_mw = $&power_mw"
.endc
.end
