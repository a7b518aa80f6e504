mode_up: settling after a change from slow to fast mode (second review, case 3)
.include circuits/sampler.spice
.include benches/harness.inc
.include benches/supplies_ramp.inc
.include benches/ready.inc
Vsp sp 0 1.405
Vsn sn 0 0.595
Vcs cks 0 PULSE(0 {vddd} 10n 100p 100p 249.9n 500n)
Vcf ckf 0 PULSE(0 {vddd} 2010n 100p 100p 31.15n 62.5n)
* bench-side clock multiplexer: the slow clock until 2009 ns (it is low from 1760 to 2010 ns), then the
* fast one (low until 2010 ns), so the pin sees no glitch
Bclk clk_s 0 V = time < 2009n ? v(cks) : v(ckf)
Ven en_s 0 PWL(0 0 100n 0 100.1n {vddd})
* fast rises 510 ns before the clock speeds up and 10 ns before a slow clk rise, the shortest way to ready
Vfast fast_s 0 PWL(0 0 1500n 0 1500.1n {vddd})
Iref 0 iref PWL(0 0 100n 0 100.2n 10u)
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
* Max step 1 ns without interp, which mishandles long steps; the posts interpolate the raw points.
.option method=gear reltol=1e-4
.tran 0.25n 3.52u 0 1n
.control
save v(vop) v(von) v(ready)
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vop) v(von) v(ready)
.endc
.end
