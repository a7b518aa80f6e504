bias_ripple: bias lines while the phases switch at 16 MHz, against their static values (design review DR2)
.include circuits/sampler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* supplies ramp up over the first 20 ns (a power-up), so that the operating point at t = 0 is the
* trivial all-zero one: with en low the blocks' internal nodes float and ngspice's .op fails on them
Vdda vdda 0 PWL(0 0 20n {vdd})
Vddd vddd 0 PWL(0 0 20n {vddd})
Vdrv vdrv 0 PWL(0 0 20n {vddd})
Vsp sp 0 1.405
Vsn sn 0 0.595
Vclk clk_s 0 PULSE(0 {vddd} 10n 100p 100p 31.15n 62.5n)
Vhi hi_s 0 {vddd}
Ven en_s 0 PWL(0 0 100n 0 100.1n {vddd})
Iref1 0 iref1 PWL(0 0 100n 0 100.2n 10u)
Iref2 0 iref2 PWL(0 0 100n 0 100.2n 10u)
Xbclk clk clk_s vdrv 0 sg13g2_buf_2
Xbhi  hi  hi_s  vdrv 0 sg13g2_buf_2
Xben  en  en_s  vdrv 0 sg13g2_buf_2
Rsp1 sp vip1 200
Rsn1 sn vin1 200
Rsp2 sp vip2 200
Rsn2 sn vin2 200
Xdut vip1 vin1 vop1 von1 clk en hi iref1 ok1 vdda vddd 0 sampler
Xref vip2 vin2 vop2 von2 hi  en hi iref2 ok2 vdda vddd 0 sampler
XC1 vop1 0 cap_cmim w=25.82u l=25.82u
XC2 von1 0 cap_cmim w=25.82u l=25.82u
XC3 vop2 0 cap_cmim w=25.82u l=25.82u
XC4 von2 0 cap_cmim w=25.82u l=25.82u
.option method=gear reltol=1e-4
.tran 0.1n 1.58u
.control
save v(xdut.xol.vbn) v(xdut.xol.vbp) v(xdut.xol.vbcn) v(xdut.xol.vbcp) v(xdut.xol.vbsf) v(xref.xol.vbn) v(xref.xol.vbp) v(xref.xol.vbcn) v(xref.xol.vbcp) v(xref.xol.vbsf) v(vdda)
run
meas tran vdda_v avg v(vdda) from=1.51u to=1.5725u
* the first two lines are off at vss, the other three at vdda
let k = 0
foreach line vbn vbcn vbp vbcp vbsf
    let off = 0
    if k > 1
      let off = vdda_v
    end
    let k = k + 1
    meas tran a_d avg v(xdut.xol.$line) from=1.51u to=1.5725u
    meas tran a_r avg v(xref.xol.$line) from=1.51u to=1.5725u
    meas tran p_d pp v(xdut.xol.$line) from=1.51u to=1.5725u
    meas tran e_d find v(xdut.xol.$line) at=1.572u
    meas tran e_r find v(xref.xol.$line) at=1.572u
    let shift = (a_d - a_r) * 1e3
    let ripple = p_d * 1e3
    * error 0.5 ns before the next clk rise, against the line's distance from its off rail
    let err = abs(e_d - e_r) / abs(e_r - off) * 100
    echo "{$line}_shift_mv = $&shift"
    echo "{$line}_ripple_mv = $&ripple"
    echo "{$line}_err_pct = $&err"
end
.endc
.end
