core_track: sh_core alone in unity gain, phases static in track, 1 V on both inputs
.include circuits/sop.spice
.include circuits/sh_core.spice
.param iu=10u
Vdd vdda 0 {vdd}

* bench bias (vbn: 2 Iu into three 4u fingers, as the sinks; vbcn 0.05 V above a unit diode)
Ibn vdda vbn {2*iu}
XDn vbn vbn 0 0 sg13_hv_nmos w=12u l=1u ng=3
Ibp vbp 0 {iu}
XDp vbp vbp vdda vdda sg13_hv_pmos w=6u l=1u
Ibcn vdda ncn {iu}
Rcn ncn ncn2 {0.05/iu}
XDcn ncn2 ncn2 0 0 sg13_hv_nmos w=2u l=1u
Ecn vbcn 0 ncn 0 1
Ibcp pcp 0 {iu}
Rcp pcp2 pcp {0.3/iu}
XDcp pcp2 pcp2 vdda vdda sg13_hv_pmos w=6u l=1u
Ecp vbcp 0 pcp 0 1

* phases held in track
Vphc phc 0 {vdd}
Vphcb phcb 0 0
Vphb phb 0 {vdd}
Vphbb phbb 0 0

* inputs through 200 ohm
Vip ip_s 0 1.0
Vin in_s 0 1.0
Rip ip_s inp 200
Rin in_s inn 200

X1 inp inn hp hn hp hn phc phcb phb phbb vbn vbp vbcn vbcp vdda 0 sh_core

.save v(hp) v(hn) v(inp) v(inn)
.control
tran 2n 2u
meas tran ep find v(hp) at=2u
meas tran en find v(hn) at=2u
meas tran vp find v(inp) at=2u
meas tran vn find v(inn) at=2u
let errp = abs(ep - vp)*1e3
let errn = abs(en - vn)*1e3
let error_mv = errp
if errn > errp
  let error_mv = errn
end
echo "error_mv = $&error_mv"
.endc
.end
