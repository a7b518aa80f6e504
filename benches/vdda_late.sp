vdda_late: en and vddd up while vdda arrives late, fast mode, seq in d_cosim (review R9)
.include circuits/sampler.spice
.include benches/harness.inc
.include benches/ready.inc
* vddd and the pin drivers power up at once, en rises at 100 ns, and vdda ramps from 0 V at 1 us to its
* corner value at 2 us: ok, and with it ready, must stay low until the sampler can hold a settled value
Vdda vdda 0 PWL(0 0 1u 0 2u {vdd})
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
.tran 0.25n 3.02u 0 1n
.control
save v(vop) v(von) v(ready) v(ok) v(vdda)
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vop) v(von) v(ready) v(ok) v(vdda)
.endc
.end
