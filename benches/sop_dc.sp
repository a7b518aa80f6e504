sop_dc: static transfer of sh_core in unity gain, track held on, nine DC levels (DR3)
.include circuits/sop.spice
.include circuits/sh_core.spice
.param fast=1
.param iu={fast*10u + (1-fast)*10u/6}
Vdd vdda 0 {vdd}

* ---- bench bias: ideal currents into unit diodes (vbn: 2 Iu into three 4u fingers, as the sinks) ----
Ibn vdda vbn {2*iu}
XDn vbn vbn 0 0 sg13_hv_nmos w=12u l=1u ng=3
Ibp vbp 0 {iu}
XDp vbp vbp vdda vdda sg13_hv_pmos w=6u l=1u
* cascode lines as the bias block makes them: a unit diode at Iu plus a resistor drop (0.05 V for vbcn,
* 0.3 V for vbcp), buffered by an ideal unity-gain VCVS
Ibcn vdda ncn {iu}
Rcn ncn ncn2 {0.05/iu}
XDcn ncn2 ncn2 0 0 sg13_hv_nmos w=2u l=1u
Ecn vbcn 0 ncn 0 1
Ibcp pcp 0 {iu}
Rcp pcp2 pcp {0.3/iu}
XDcp pcp2 pcp2 vdda vdda sg13_hv_pmos w=6u l=1u
Ecp vbcp 0 pcp 0 1

* ---- phases held in track, through 100 ohm ----
Vphc phc_s 0 {vdd}
Vphb phb_s 0 {vdd}
Rphc phc_s phc 100
Rphb phb_s phb 100
Rphcb phcb 0 100
Rphbb phbb 0 100

* ---- inputs through 200 ohm ----
Vip ip_s 0 1.0
Vin in_s 0 1.0
Rip ip_s inp 200
Rin in_s inn 200

X1 inp inn fbp fbn hp hn phc phcb phb phbb vbn vbp vbcn vbcp vdda 0 sh_core
* next stage: follower input (estimate) and hold-node wire (estimate)
XCfp hp 0 cparasitic c=100f
XCfn hn 0 cparasitic c=100f
XCwp hp 0 cparasitic c=30f
XCwn hn 0 cparasitic c=30f
* loop: closed at DC, open in AC
Lfp hp fbp 1G
Lfn hn fbn 1G
Cfp fbp acs 1
Cfn fbn acs 1
Vac acs 0 dc 0 ac 1

.option reltol=1e-6 vntol=1e-10 abstol=1e-15
.control
let xv = vector(9)*0.1125 - 0.45
let ep = vector(9)*0
let en = vector(9)*0
let gp = vector(9)*0
let gn = vector(9)*0
let k = 0
while k < 9
  let vp = 1.0 + xv[k]
  let vm = 1.0 - xv[k]
  alter vip dc = $&vp
  alter vin dc = $&vm
  op
  let ep[k] = (v(hp) - v(inp))*1e3
  let en[k] = (v(hn) - v(inn))*1e3
  ac lin 1 1 1
  let gp[k] = db(v(hp)/v(fbp))
  let gn[k] = db(v(hn)/v(fbn))
  let k = k + 1
end
* odd part over the levels (x and -x), then the residual after a best-fit line
let xm = mean(xv)
let sxx = 9*mean((xv - xm)*(xv - xm))
let k = 0
let eop = vector(9)*0
let eon = vector(9)*0
let edf = vector(9)*0
while k < 9
  let eop[k] = (ep[k] - ep[8-k])/2
  let eon[k] = (en[k] - en[8-k])/2
  let edf[k] = ep[k] - en[k]
  let k = k + 1
end
let rp = eop - mean(eop) - 9*mean((xv - xm)*(eop - mean(eop)))/sxx*(xv - xm)
let rn = eon - mean(eon) - 9*mean((xv - xm)*(eon - mean(eon)))/sxx*(xv - xm)
let rd = edf - mean(edf) - 9*mean((xv - xm)*(edf - mean(edf)))/sxx*(xv - xm)
let sp = vecmax(rp) - vecmin(rp)
let sn = vecmax(rn) - vecmin(rn)
let sd = vecmax(rd) - vecmin(rd)
let gpm = vecmin(gp)
let gnm = vecmin(gn)
print ep en gp gn
echo "static_err_mv = $&sp"
echo "static_err_mv = $&sn"
echo "diff_err_mv = $&sd"
echo "dc_gain_db = $&gpm"
echo "dc_gain_db = $&gnm"
.endc
.end
