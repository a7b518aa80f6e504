bufsf_dc: static transfer of the output follower over nine DC levels (design review DR3)
.include circuits/bufsf.spice
Vdd vdd 0 {vdd}
* bias: PMOS unit diode (w=6u l=1u) carrying Iu = 10 uA, as bias's vbsf line
XMd vb vb vdd vdd sg13_hv_pmos w=6u l=1u
Ib vb 0 10u
Vin vs 0 1.0
Rs vs in 200
X1 in out vb vdd 0 bufsf
XCl out 0 cap_cmim w=25.82u l=25.82u
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
save in out
dc Vin 0.55 1.45 0.1125
let x = v(in)
let y = v(out) - v(in)
let mx = mean(x)
let my = mean(y)
let b = mean((x-mx)*(y-my))/mean((x-mx)*(x-mx))
let r = y - my - b*(x-mx)
let err = (vecmax(r) - vecmin(r))*1e3
let npts = length(x)
echo "levels = $&npts"
echo "static_err_mv = $&err"
echo "shift_v = $&my"
echo "gain_dev = $&b"
print r
.endc
.end
