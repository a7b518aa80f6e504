supply_order: vdda up before vddd, whole circuit (design review DR7)
.include circuits/sampler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 5u 0 6u {vddd})
Rsp sp vip 200
Rsn sn vin 200
Vsp sp 0 1.0
Vsn sn 0 1.0
Xbclk  clk  clk_s  vddd 0 sg13g2_buf_2
Xben   en   vddd   vddd 0 sg13g2_buf_2
Xbmode mode vddd   vddd 0 sg13g2_buf_2
Vclk clk_s 0 PULSE(0 1.32 10n 100p 100p 31.15n 62.5n)
Iref 0 iref 10u
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
XCop vop 0 cap_cmim w=25.82u l=25.82u
XCon von 0 cap_cmim w=25.82u l=25.82u
.option method=gear reltol=1e-4
.tran 0.5n 8u
.control
save v(xdut.xol.en_h) v(xdut.xol.clk_h) i(Vdda)
run
meas tran enh_max_v max v(xdut.xol.en_h) from=2u to=5u
meas tran clkh_max_v max v(xdut.xol.clk_h) from=2u to=5u
meas tran ia avg i(Vdda) from=2u to=5u
meas tran ib avg i(Vdda) from=7.5u to=8u
let idd_ua = abs(ia) * 1e6
let idd_on_ua = abs(ib) * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_on_ua = $&idd_on_ua"
.endc
.end
