offset: differential offset before trim, one mismatch sample a run
.include circuits/sampler.spice
.include benches/harness.inc
.include benches/supplies_ramp.inc
Vsp sp 0 1.0
Vsn sn 0 1.0
Vclk clk_s 0 PULSE(0 {vddd} 10n 100p 100p 31.15n 62.5n)
Ven en_s 0 PWL(0 0 100n 0 100.1n {vddd})
Vmode mode_s 0 {vddd}
Iref 0 iref PWL(0 0 100n 0 100.2n 10u)
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
* Samples from 409.5 ns after en, twice the slowest wake: against samples from 634.5 ns the offset
* moved by under 0.1 uV (three mismatch samples at tt, ss_hot and ff_cold).
.option method=gear reltol=1e-4
.tran 0.25n 0.705u 0 1n
.control
save v(vop) v(von)
run
let vd = v(vop) - v(von)
meas tran y0 find vd at=509.5n
meas tran y1 find vd at=572n
meas tran y2 find vd at=634.5n
meas tran y3 find vd at=697n
let offset_mv = (y0 + y1 + y2 + y3) / 4 * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
