sop_step: switched op-amp step response, sh_core in unity gain, phases at 16 MHz, td = 2 ns (DR4)
.include circuits/sop.spice
.include circuits/sh_core.spice
.include circuits/bias.spice
.param fast=1
.param td=2n
.param tper={fast*62.5n + (1-fast)*500n}
.param thalf={tper/2}
.param t0=20n
Vdd vdda 0 {vdd}

* bias block on its own supply, so its current can be taken out of isop_ua
Vddb vddb 0 {vdd}
Iref vddb iref 10u
Ven en_h 0 {vdd}
Venb enb_h 0 0
Vfh fast_h 0 {fast*vdd}
Vfbh fastb_h 0 {(1-fast)*vdd}
Xb iref en_h enb_h fast_h fastb_h vbn vbp vbcn_b vbcp_b vbsf vddb 0 bias
Vqcn vbcn_b vbcn 0
Vqcp vbcp_b vbcp 0
Xw_vbn  vbn  0 cparasitic c=20f
Xw_vbp  vbp  0 cparasitic c=20f
Xw_vbcn vbcn 0 cparasitic c=20f
Xw_vbcp vbcp 0 cparasitic c=20f
* the two followers' current sources on vbsf
XMbs1 bs1 vbsf vddb vddb sg13_hv_pmos w=72u l=1u ng=12
XMbs2 bs2 vbsf vddb vddb sg13_hv_pmos w=72u l=1u ng=12
Vbs1 bs1 0 2.0
Vbs2 bs2 0 2.0

* ---- phases: clk falls at t0 (hold), rises t0 + thalf (track); phc leads at the fall, phb at the rise ----
Vphc phc_s 0 PULSE({vdd} 0 {t0} 100p 100p {thalf+td-100p} {tper})
Vphcb phcb_s 0 PULSE(0 {vdd} {t0} 100p 100p {thalf+td-100p} {tper})
Vphb phb_s 0 PULSE({vdd} 0 {t0+td} 100p 100p {thalf-td-100p} {tper})
Vphbb phbb_s 0 PULSE(0 {vdd} {t0+td} 100p 100p {thalf-td-100p} {tper})
Rphc phc_s phc 100
Rphcb phcb_s phcb 100
Rphb phb_s phb 100
Rphbb phbb_s phbb 100

* ---- input: 0.9 V steps in the middle of each hold phase, through 200 ohm ----
Vip ip_s 0 PULSE(1.45 0.55 {t0+thalf/2} 1n 1n {tper-1n} {2*tper})
Vin in_s 0 PULSE(0.55 1.45 {t0+thalf/2} 1n 1n {tper-1n} {2*tper})
Rip ip_s inp 200
Rin in_s inn 200

X1 inp inn hp hn hp hn phc phcb phb phbb vbn vbp vbcn vbcp vdda 0 sh_core
* next stage: follower input (estimate) and hold-node wire (estimate)
XCfp hp 0 cparasitic c=100f
XCfn hn 0 cparasitic c=100f
XCwp hp 0 cparasitic c=30f
XCwn hn 0 cparasitic c=30f

.csparam tper_c={tper}
.csparam t0_c={t0}
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.save v(hp) v(hn) v(inp) v(inn) v(phb) v(phc) v(vbn) v(vbp) v(vbcn) v(vbcp) i(Vqcn) i(Vqcp) i(Vdd)
.control
let tp = tper_c
let th = tper_c/2
let tz = t0_c
let tstop = t0_c + 4.5*tper_c
let tstep = tper_c/5000
tran $&tstep $&tstop
* track phases 3 (hp falls) and 4 (hp rises): phb rises at tb, phc falls at tb + thalf
let worst_set = 0
let worst_slew = 1e9
let worst_ft = 0
let k = 2
while k < 4
  let tb = tz + th + k*tp
  let te = tb + th - 0.2n
  let ti = tb - 0.5n
  meas tran vfp find v(hp) at=$&te
  meas tran vip find v(hp) at=$&ti
  meas tran vfn find v(hn) at=$&te
  meas tran vin0 find v(hn) at=$&ti
  let th0 = tb - th + 3n
  meas tran vhp0 find v(hp) at=$&th0
  meas tran vhn0 find v(hn) at=$&th0
  let ftp = abs(vip - vhp0)*1e3
  let ftn = abs(vin0 - vhn0)*1e3
  if ftp > worst_ft
    let worst_ft = ftp
  end
  if ftn > worst_ft
    let worst_ft = ftn
  end
  let ep = abs(v(hp) - vfp)
  let en = abs(v(hn) - vfn)
  meas tran tsp when ep=1e-4 cross=last from=$&tb to=$&te
  meas tran tsn when en=1e-4 cross=last from=$&tb to=$&te
  let sp = tsp - tb
  let sn = tsn - tb
  if sp > worst_set
    let worst_set = sp
  end
  if sn > worst_set
    let worst_set = sn
  end
  let l2p = vip + 0.2*(vfp - vip)
  let l8p = vip + 0.8*(vfp - vip)
  let l2n = vin0 + 0.2*(vfn - vin0)
  let l8n = vin0 + 0.8*(vfn - vin0)
  meas tran t2p when v(hp)=$&l2p cross=1 from=$&tb to=$&te
  meas tran t8p when v(hp)=$&l8p cross=1 from=$&tb to=$&te
  meas tran t2n when v(hn)=$&l2n cross=1 from=$&tb to=$&te
  meas tran t8n when v(hn)=$&l8n cross=1 from=$&tb to=$&te
  let srp = abs(0.6*(vfp - vip)/(t8p - t2p))/1e6
  let srn = abs(0.6*(vfn - vin0)/(t8n - t2n))/1e6
  if srp < worst_slew
    let worst_slew = srp
  end
  if srn < worst_slew
    let worst_slew = srn
  end
  let k = k + 1
end
let settle_ns = worst_set*1e9
let slew_vus = worst_slew
echo "settle_ns = $&settle_ns"
echo "slew_vus = $&slew_vus"
echo "hold_ft_mv = $&worst_ft"
* switched charge per period per sop (two sops on each line), and the average supply current
let tq0 = tz + 2*tp
let tq1 = tz + 4*tp
meas tran qcn integ i(Vqcn) from=$&tq0 to=$&tq1
meas tran qcp integ i(Vqcp) from=$&tq0 to=$&tq1
meas tran qdd integ i(Vdd) from=$&tq0 to=$&tq1
let qcn_fc = abs(qcn)/4*1e15
let qcp_fc = abs(qcp)/4*1e15
let isop_ua = abs(qdd)/(2*tp)/2*1e6
echo "qcn_fc = $&qcn_fc"
echo "qcp_fc = $&qcp_fc"
echo "isop_ua = $&isop_ua"
.endc
.end
