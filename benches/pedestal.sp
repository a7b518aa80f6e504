pedestal: signal-dependent hold pedestal over nine DC levels, fast mode
.include circuits/sampler.spice
.include benches/harness.inc
.include benches/supplies_ramp.inc
* The first level holds until 760 ns, 660 ns after en and three times the slowest wake.
.param tl0=510n tlev=250n
Vsp sp 0 PWL(0 0.5500 {tl0+1*tlev} 0.5500 {tl0+1*tlev+1n} 0.6625 {tl0+2*tlev} 0.6625 {tl0+2*tlev+1n} 0.7750
+ {tl0+3*tlev} 0.7750 {tl0+3*tlev+1n} 0.8875 {tl0+4*tlev} 0.8875 {tl0+4*tlev+1n} 1.0000
+ {tl0+5*tlev} 1.0000 {tl0+5*tlev+1n} 1.1125 {tl0+6*tlev} 1.1125 {tl0+6*tlev+1n} 1.2250
+ {tl0+7*tlev} 1.2250 {tl0+7*tlev+1n} 1.3375 {tl0+8*tlev} 1.3375 {tl0+8*tlev+1n} 1.4500)
Vsn sn 0 PWL(0 1.4500 {tl0+1*tlev} 1.4500 {tl0+1*tlev+1n} 1.3375 {tl0+2*tlev} 1.3375 {tl0+2*tlev+1n} 1.2250
+ {tl0+3*tlev} 1.2250 {tl0+3*tlev+1n} 1.1125 {tl0+4*tlev} 1.1125 {tl0+4*tlev+1n} 1.0000
+ {tl0+5*tlev} 1.0000 {tl0+5*tlev+1n} 0.8875 {tl0+6*tlev} 0.8875 {tl0+6*tlev+1n} 0.7750
+ {tl0+7*tlev} 0.7750 {tl0+7*tlev+1n} 0.6625 {tl0+8*tlev} 0.6625 {tl0+8*tlev+1n} 0.5500)
Vclk clk_s 0 PULSE(0 {vddd} 10n 100p 100p 31.15n 62.5n)
Ven en_s 0 PWL(0 0 100n 0 100.1n {vddd})
Vmode mode_s 0 {vddd}
Iref 0 iref PWL(0 0 100n 0 100.2n 10u)
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
* Max step 1 ns without interp, which mishandles long steps; the posts interpolate the raw points.
.option method=gear reltol=1e-4
.tran 0.25n 2.762u 0 1n
.control
save v(vop) v(von) v(vip) v(vin) v(xdut.hp) v(xdut.hn) v(xdut.xol.phc) v(xdut.xol.phb)
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vop) v(von) v(vip) v(vin) v(xdut.hp) v(xdut.hn) v(xdut.xol.phc) v(xdut.xol.phb)
.endc
.end
