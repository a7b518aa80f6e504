hold_probe: the sfdr_tone run with the hold nodes and phc saved, for the drift during hold (no row)
.include circuits/sampler.spice
.include benches/harness.inc
.include benches/supplies_ramp.inc
Vsp sp 0 SIN({vcm} 0.45 {cycles*0.25meg})
Vsn sn 0 SIN({vcm} -0.45 {cycles*0.25meg})
Vclk clk_s 0 PULSE(0 {vddd} 10n 100p 100p 31.15n 62.5n)
Ven en_s 0 PWL(0 0 100n 0 100.1n {vddd})
Vmode mode_s 0 {vddd}
Iref 0 iref PWL(0 0 100n 0 100.2n 10u)
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
* step, options and first sample as sfdr_fast; 64 samples (4 us) to halve the run
.option method=gear reltol=1e-4
.tran 0.25n 4.51u 0 1n
.control
save v(vop) v(von) v(xdut.hp) v(xdut.hn) v(xdut.xol.phc)
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vop) v(von) v(xdut.hp) v(xdut.hn) v(xdut.xol.phc)
.endc
.end
