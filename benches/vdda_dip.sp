vdda_dip: vdda collapses to 0 V and returns while en and vddd stay up, fast mode, seq in d_cosim (review R9)
.include circuits/sampler.spice
.include benches/harness.inc
.include benches/ready.inc
* The sampler wakes normally (en at 100 ns). vdda then falls to 0 V over 3 us (1 V/us at the 3.0 V
* corners), stays there for 0.3 us and ramps back over 1 us. ok falls about 90 ns after vdda crosses
* vok's trip, so a faster fall reads samples below the trip with ready high (the datasheet's rules of use).
Vdda vdda 0 PWL(0 0 20n {vdd} 1u {vdd} 4u 0 4.3u 0 5.3u {vdd})
Vddd vddd 0 PWL(0 0 20n {vddd})
Vdrv vdrv 0 PWL(0 0 20n {vddd})
Vsp sp 0 1.405
Vsn sn 0 0.595
Vclk clk_s 0 PULSE(0 {vddd} 10n 100p 100p 31.15n 62.5n)
Ven en_s 0 PWL(0 0 100n 0 100.1n {vddd})
Vfast fast_s 0 {vddd}
Iref 0 iref PWL(0 0 100n 0 100.2n 10u)
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
* Max step 1 ns without interp, which mishandles long steps; the posts interpolate the raw points.
* reltol 1e-3: at 1e-4 ngspice stopped at ff_cold where a clk edge met vdda at 1.7 to 1.9 V in the clk
* shifter; at ss_hot both read the same worst ready error to four digits.
.option method=gear reltol=1e-3
.tran 0.25n 6.32u 0 1n
.control
save v(vop) v(von) v(ready) v(ok) v(vdda)
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vop) v(von) v(ready) v(ok) v(vdda)
.endc
.end
