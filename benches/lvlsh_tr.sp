lvlsh_tr: level shifter delays at 16 MHz, static vdda current, no toggling with en low (DR1)
.include circuits/lvlsh.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vddb vddb 0 {vddd}

* clock 16 MHz, 50% duty: rises at 20 ns + k 62.5 ns
Vclk clkp 0 PULSE(0 {vddd} 20n 100p 100p 31.15n 62.5n)
* run: high to 245 ns (clock low then), low to 420.2 ns, high after
Vrun run 0 PULSE({vddd} 0 245n 100p 100p 175n 2u)
* en: high to 400 ns, low after
Ven enp 0 PULSE({vddd} 0 400n 100p 100p 2u 4u)
Xg clkg clkp run vddb 0 sg13g2_and2_1
Xbi in clkg vddb 0 sg13g2_buf_2
Xbe en enp vddb 0 sg13g2_buf_2

Xdut in en out outb vddd vdda 0 lvlsh
XCo out 0 cparasitic c=30f
XCob outb 0 cparasitic c=30f

.control
save v(in) v(out) v(vdda) v(vddd) i(Vdda)
tran 20p 700n
let hvd = v(vdda)[0]/2
let hvl = v(vddd)[0]/2
* third rising and falling edges of in (145 ns, 176.25 ns)
meas tran tpr trig v(in) val=$&hvl rise=3 targ v(out) val=$&hvd rise=3
meas tran tpf trig v(in) val=$&hvl fall=3 targ v(out) val=$&hvd fall=3
let tpd_rise_ns = tpr*1e9
let tpd_fall_ns = tpf*1e9
let tpd_skew_ns = abs(tpr-tpf)*1e9
* static vdda current: out high late in a high half-period (160-175 ns), out low with the clock stopped (300-395 ns)
meas tran ihi avg i(Vdda) from=160n to=175n
meas tran ilo avg i(Vdda) from=300n to=395n
let idd_hi_na = abs(ihi)*1e9
let idd_lo_na = abs(ilo)*1e9
let idd_static_na = idd_hi_na
if idd_lo_na > idd_hi_na
  let idd_static_na = idd_lo_na
end
* en low, clock running (420 to 700 ns): vdda current and out edges
meas tran ipd avg i(Vdda) from=425n to=700n
let idd_pd_na = abs(ipd)*1e9
let ob = v(out) gt hvd
let n = length(time)
let k = 0
let cnt = 0
let prev = -1
while k < n
  if time[k] ge 405e-9
    if prev lt 0
      let prev = ob[k]
    end
    if ob[k] ne prev
      let cnt = cnt + 1
      let prev = ob[k]
    end
  end
  let k = k + 1
end
let toggles_pd = cnt
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "tpd_skew_ns = $&tpd_skew_ns"
echo "idd_static_na = $&idd_static_na"
echo "idd_hi_na = $&idd_hi_na"
echo "idd_lo_na = $&idd_lo_na"
echo "idd_pd_na = $&idd_pd_na"
echo "toggles_pd = $&toggles_pd"
.endc
.end
