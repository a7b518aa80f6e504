lvlsh_order: supply order, vdda up before vddd; out must stay low and vdda current at leakage (DR7)
.include circuits/lvlsh.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 5u 0 6u {vddd})
Vddb vddb 0 PWL(0 0 5u 0 6u {vddd})

Vp inp 0 PULSE(0 {vddd} 10n 100p 100p 1 2)
Xbi in inp vddb 0 sg13g2_buf_2
Xbe en inp vddb 0 sg13g2_buf_2

Xdut in en out outb vddd vdda 0 lvlsh
XCo out 0 cparasitic c=30f
XCob outb 0 cparasitic c=30f

.control
save v(out) v(outb) i(Vdda)
tran 1n 8u
meas tran outmax max v(out) from=0 to=5u
meas tran ia avg i(Vdda) from=2u to=5u
meas tran outend find v(out) at=7.9u
meas tran outbmin min v(outb) from=1.5u to=5u
let out_before_vddd_v = outmax
let idd_before_vddd_na = abs(ia)*1e9
let out_after_vddd_v = outend
let outb_before_vddd_v = outbmin
echo "out_before_vddd_v = $&out_before_vddd_v"
echo "outb_before_vddd_v = $&outb_before_vddd_v"
echo "idd_before_vddd_na = $&idd_before_vddd_na"
echo "out_after_vddd_v = $&out_after_vddd_v"
.endc
.end
