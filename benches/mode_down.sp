mode_down: settling after a change from fast to slow mode (second review, case 3)
.include circuits/sampler.spice
.include benches/harness.inc
.include benches/supplies_ramp.inc
.include benches/ready.inc
Vsp sp 0 1.405
Vsn sn 0 0.595
Vcf ckf 0 PULSE(0 {vddd} 10n 100p 100p 31.15n 62.5n)
Vcs cks 0 PULSE(0 {vddd} 1010n 100p 100p 249.9n 500n)
* bench-side clock multiplexer: the fast clock until 1009 ns (low from 978 to 1010 ns), then the slow
* one (low until 1010 ns)
Bclk clk_s 0 V = time < 1009n ? v(ckf) : v(cks)
Ven en_s 0 PWL(0 0 100n 0 100.1n {vddd})
* fast falls 990 ns after the clock has slowed and 10 ns before a slow clk rise, the shortest way to ready
Vfast fast_s 0 PWL(0 {vddd} 2000n {vddd} 2000.1n 0)
Iref 0 iref PWL(0 0 100n 0 100.2n 10u)
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
* Max step 1 ns without interp, which mishandles long steps; the posts interpolate the raw points.
.option method=gear reltol=1e-4
.tran 0.5n 6.02u 0 1n
.control
save v(vop) v(von) v(ready)
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vop) v(von) v(ready)
.endc
.end
