bufsf_step: output follower settling after a 0.9 V input step, 1 pF load, fast range
.include circuits/bufsf.spice
Vdd vdd 0 {vdd}
XMd vb vb vdd vdd sg13_hv_pmos w=6u l=1u
Ib vb 0 10u
Vin vs 0 PWL(0 0.55 100n 0.55 100.2n 1.45 300n 1.45 300.2n 0.55)
Rs vs in 200
X1 in out vb vdd 0 bufsf
XCl out 0 cap_cmim w=25.82u l=25.82u
* pair on one shared diode, opposite steps
XMd2 vb2 vb2 vdd vdd sg13_hv_pmos w=6u l=1u
Ib2 vb2 0 10u
Vinn vsn 0 PWL(0 1.45 100n 1.45 100.2n 0.55 300n 0.55 300.2n 1.45)
Rsp vs inp 200
Rsn vsn inn 200
X2 inp outp vb2 vdd 0 bufsf
X3 inn outn vb2 vdd 0 bufsf
XC2 outp 0 cap_cmim w=25.82u l=25.82u
XC3 outn 0 cap_cmim w=25.82u l=25.82u
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14
.control
save in out outp outn
tran 0.02n 500n 0 0.05n
meas tran vfin_r find v(out) at=250n
meas tran vfin_f find v(out) at=450n
let er = abs(v(out) - vfin_r) - 1e-4
let ef = abs(v(out) - vfin_f) - 1e-4
meas tran tr_last when er=0 cross=last from=100n to=290n
meas tran tf_last when ef=0 cross=last from=300n to=490n
let s_r = (tr_last - 100n)*1e9
let s_f = (tf_last - 300n)*1e9
let s = max(s_r, s_f)
let dd = v(outp) - v(outn)
meas tran dfin_r find dd at=250n
meas tran dfin_f find dd at=450n
let edr = abs(dd - dfin_r) - 1e-4
let edf = abs(dd - dfin_f) - 1e-4
meas tran tdr_last when edr=0 cross=last from=100n to=290n
meas tran tdf_last when edf=0 cross=last from=300n to=490n
let sd = max((tdr_last - 100n)*1e9, (tdf_last - 300n)*1e9)
echo "settle_rise_ns = $&s_r"
echo "settle_fall_ns = $&s_f"
echo "settle_ns = $&s"
echo "settle_diff_ns = $&sd"
.endc
.end
