clkgen_tr: clock path (clk lvlsh + clkgen) at 16 MHz: td, true/complement skew, hold-edge delay, current
.include circuits/lvlsh.spice
.include circuits/clkgen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vddae vddae 0 {vdd}
Vddde vddde 0 {vddd}
Vddb vddb 0 {vddd}

Vclk clkp 0 PULSE(0 {vddd} 20n 100p 100p 31.15n 62.5n)
Ven enp 0 PULSE({vddd} 0 650n 100p 100p 2u 4u)
Xbc clk clkp vddb 0 sg13g2_buf_2
Xbe en enp vddb 0 sg13g2_buf_2

* en level shifter (top level: en input tied to vddd)
Xlse en vddde en_h enb_h vddde vddae 0 lvlsh
XCe1 enb_h 0 cparasitic c=30f
* clock path
Xlsc clk en clk_h clk_hb vddd vdda 0 lvlsh
XCc1 clk_hb 0 cparasitic c=5f
Xdut clk_h en_h phc phcb phb phbb vdda 0 clkgen
XL1 phc 0 cparasitic c=250f
XL2 phcb 0 cparasitic c=250f
XL3 phb 0 cparasitic c=250f
XL4 phbb 0 cparasitic c=250f

.control
save v(clk) v(clk_h) v(phc) v(phcb) v(phb) v(phbb) v(vdda) v(vddd) i(Vdda) i(Vddd)
tran 20p 1300n
let hvd = v(vdda)[0]/2
let hvl = v(vddd)[0]/2
* clock rising edge at 332.5 ns, falling edge at 363.75 ns (first ones after 330 ns)
meas tran tdr trig v(phb) val=$&hvd td=330n rise=1 targ v(phc) val=$&hvd td=330n rise=1
meas tran tdf trig v(phc) val=$&hvd td=330n fall=1 targ v(phb) val=$&hvd td=330n fall=1
meas tran tcr when v(phc)=$&hvd td=330n rise=1
meas tran tcbf when v(phcb)=$&hvd td=330n fall=1
meas tran tcf when v(phc)=$&hvd td=330n fall=1
meas tran tcbr when v(phcb)=$&hvd td=330n rise=1
meas tran tbr when v(phb)=$&hvd td=330n rise=1
meas tran tbbf when v(phbb)=$&hvd td=330n fall=1
meas tran tbf when v(phb)=$&hvd td=330n fall=1
meas tran tbbr when v(phbb)=$&hvd td=330n rise=1
meas tran tclkf when v(clk)=$&hvl td=330n fall=1
meas tran tclkr when v(clk)=$&hvl td=330n rise=1
meas tran tclkhf when v(clk_h)=$&hvd td=330n fall=1
meas tran tclkhr when v(clk_h)=$&hvd td=330n rise=1
let td_rise_ns = tdr*1e9
let td_fall_ns = tdf*1e9
let td_ns = td_rise_ns
if td_fall_ns > td_ns
  let td_ns = td_fall_ns
end
let sc1 = abs(tcr-tcbf)*1e12
let sc2 = abs(tcf-tcbr)*1e12
let skew_c_ps = sc1
if sc2 > sc1
  let skew_c_ps = sc2
end
let sb1 = abs(tbr-tbbf)*1e12
let sb2 = abs(tbf-tbbr)*1e12
let skew_b_ps = sb1
if sb2 > sb1
  let skew_b_ps = sb2
end
let tpd_hold_ns = (tcf-tclkf)*1e9
let tpd_rise_ns = (tbr-tclkr)*1e9
let tpd_ls_fall_ns = (tclkhf-tclkf)*1e9
let tpd_ls_rise_ns = (tclkhr-tclkr)*1e9
* average current of the clock path over four periods (332.5 ns to 582.5 ns)
meas tran ia avg i(Vdda) from=332.5n to=582.5n
meas tran id avg i(Vddd) from=332.5n to=582.5n
let idda_ua = abs(ia)*1e6
let iddd_ua = abs(id)*1e6
let idd_ua = idda_ua + iddd_ua
* power-down, clock running
meas tran ipa avg i(Vdda) from=1000n to=1300n
meas tran ipd avg i(Vddd) from=1000n to=1300n
let idd_pd_na = abs(ipa)*1e9
let iddd_pd_na = abs(ipd)*1e9
meas tran phcmax max v(phc) from=1000n to=1300n
meas tran phbmax max v(phb) from=1000n to=1300n
meas tran phcbmin min v(phcb) from=1000n to=1300n
meas tran phbbmin min v(phbb) from=1000n to=1300n
echo "td_ns = $&td_ns"
echo "td_rise_ns = $&td_rise_ns"
echo "td_fall_ns = $&td_fall_ns"
echo "skew_c_ps = $&skew_c_ps"
echo "skew_b_ps = $&skew_b_ps"
echo "skew_c_rise_ps = $&sc1"
echo "skew_c_fall_ps = $&sc2"
echo "skew_b_rise_ps = $&sb1"
echo "skew_b_fall_ps = $&sb2"
echo "tpd_hold_ns = $&tpd_hold_ns"
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_ls_fall_ns = $&tpd_ls_fall_ns"
echo "tpd_ls_rise_ns = $&tpd_ls_rise_ns"
echo "idd_ua = $&idd_ua"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "iddd_pd_na = $&iddd_pd_na"
echo "pd_phc_max_v = $&phcmax"
echo "pd_phb_max_v = $&phbmax"
echo "pd_phcb_min_v = $&phcbmin"
echo "pd_phbb_min_v = $&phbbmin"
.endc
.end
