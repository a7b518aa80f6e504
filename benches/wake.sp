wake: from the enable pin's rise to the first settled sample, fast mode
.include circuits/sampler.spice
.include benches/harness.inc
.include benches/supplies_ramp.inc
.include benches/ready.inc
Vsp sp 0 1.405
Vsn sn 0 0.595
Vclk clk_s 0 PULSE(0 {vddd} 10n 100p 100p 31.15n 62.5n)
Ven en_s 0 PWL(0 0 500n 0 500.1n {vddd})
Vfast fast_s 0 {vddd}
Iref 0 iref PWL(0 0 500n 0 500.2n 10u)
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
* Max step 1 ns without interp, which mishandles long steps; the posts interpolate the raw points.
.option method=gear reltol=1e-4
.tran 0.25n 2.89u 0 1n
.control
save v(vop) v(von) v(ready)
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vop) v(von) v(ready)
.endc
.end
