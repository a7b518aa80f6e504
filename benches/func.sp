func: whole circuit sampling a full-scale tone in fast mode after wake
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
.option method=gear reltol=1e-4 interp
* Samples from 0.5095 us, 400 ns after en, as in sfdr_fast.
.tran 0.25n 2.46u
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vop) v(von)
write stress.raw
.endc
.end
