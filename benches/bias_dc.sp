bias_dc: bias lines at DC in both ranges, supply current, power-down current
.include circuits/bias.spice

Vddb vddb 0 {vdd}
Vdl vdl 0 {vdd}
* reference current: ideal 10 uA from vdda into pin iref
Iref vdl iref 10u
* vdda-level logic through 1 kohm (level-shifter outputs)
Ven en0 0 {vdd}
Venb enb0 0 0
Vfh fh0 0 {vdd}
Vfbh fbh0 0 0
Ren en0 en_h 1k
Renb enb0 enb_h 1k
Rfh fh0 fast_h 1k
Rfbh fbh0 fastb_h 1k

Xb iref en_h enb_h fast_h fastb_h vbn vbp vbcn vbcp vbsf vddb 0 bias

* --- probes: one unit each on vbn, vbp, vbsf, drains held at sop-like voltages ---
XMun dun vbn 0 0 sg13_hv_nmos w=2u l=1u
Vun dun 0 1.0
XMup dup vbp vdl vdl sg13_hv_pmos w=6u l=1u
Vup dup 0 {vdd-1.0}
XMusf dusf vbsf vdl vdl sg13_hv_pmos w=6u l=1u
Vusf dusf 0 2.0
* --- wide-swing cascode stacks: unit sink + unit cascode, output at the swing's end ---
XMsn sn vbn 0 0 sg13_hv_nmos w=2u l=1u
XMcn on vbcn sn 0 sg13_hv_nmos w=2u l=1u
Von on 0 0.55
XMsp sp vbp vdl vdl sg13_hv_pmos w=6u l=1u
XMcp op vbcp sp vdl sg13_hv_pmos w=6u l=1u
Vop op 0 1.45
* --- sop-like loads: tail 12 PMOS units, sinks 2 x 8 NMOS units, cascodes 4 units ---
XMlt lt vbp vdl vdl sg13_hv_pmos w=72u l=1u ng=12
Vlt lt 0 1.5
XMls1 ls1 vbn 0 0 sg13_hv_nmos w=16u l=1u ng=8
XMls2 ls2 vbn 0 0 sg13_hv_nmos w=16u l=1u ng=8
Vls ls1 0 1.0
Vls2 ls2 0 1.0
XMlcn lcn vbcn lsn 0 sg13_hv_nmos w=8u l=1u ng=4
XMlsn lsn vbn 0 0 sg13_hv_nmos w=8u l=1u ng=4
Vlcn lcn 0 1.0
XMlcp lcp vbcp lsp vdl sg13_hv_pmos w=24u l=1u ng=4
XMlsp lsp vbp vdl vdl sg13_hv_pmos w=24u l=1u ng=4
Vlcp lcp 0 1.5
* two bufsf current sources (12 PMOS units each) on vbsf
XMbs1 bs1 vbsf vdl vdl sg13_hv_pmos w=72u l=1u ng=12
XMbs2 bs2 vbsf vdl vdl sg13_hv_pmos w=72u l=1u ng=12
Vbs1 bs1 0 2.0
Vbs2 bs2 0 2.0
* remaining gate and wiring load (estimate)
XCvbn vbn 0 cap_cmim w=34u l=34u
XCvbp vbp vdl cap_cmim w=34u l=34u
XCvbcn vbcn 0 cap_cmim w=11u l=11u
XCvbcp vbcp vdl cap_cmim w=11u l=11u

.option method=gear reltol=1e-4
.control
save all
op
let vv = v(vdl)
set vdds = $&vv
let i_fast = -i(Vddb)*1e6
let vbn_f = v(vbn)
let vbp_f = v(vbp)
let vbcn_f = v(vbcn)
let vbcp_f = v(vbcp)
let vbsf_f = v(vbsf)
let iun_f = -i(Vun)*1e6
let iup_f = i(Vup)*1e6
let iusf_f = i(Vusf)*1e6
let vdsn_f = v(sn)
let vsdp_f = v(vdl)-v(sp)
let iref_v = v(iref)
echo "vbn_fast_v = $&vbn_f"
echo "vbp_fast_v = $&vbp_f"
echo "vbcn_fast_v = $&vbcn_f"
echo "vbcp_fast_v = $&vbcp_f"
echo "vbsf_fast_v = $&vbsf_f"
echo "iu_vbn_fast_ua = $&iun_f"
echo "iu_vbp_fast_ua = $&iup_f"
echo "iu_vbsf_fast_ua = $&iusf_f"
echo "vds_sinkn_fast_v = $&vdsn_f"
echo "vsd_srcp_fast_v = $&vsdp_f"
echo "viref_v = $&iref_v"
echo "idd_fast_ua = $&i_fast"
* slow range
alter vfh dc = 0
alter vfbh dc = $vdds
op
let i_slow = -i(Vddb)*1e6
let vbn_s = v(vbn)
let vbp_s = v(vbp)
let vbcn_s = v(vbcn)
let vbcp_s = v(vbcp)
let vbsf_s = v(vbsf)
let iun_s = -i(Vun)*1e6
let iup_s = i(Vup)*1e6
let iusf_s = i(Vusf)*1e6
let vdsn_s = v(sn)
let vsdp_s = v(vdl)-v(sp)
echo "vbn_slow_v = $&vbn_s"
echo "vbp_slow_v = $&vbp_s"
echo "vbcn_slow_v = $&vbcn_s"
echo "vbcp_slow_v = $&vbcp_s"
echo "vbsf_slow_v = $&vbsf_s"
echo "iu_vbn_slow_ua = $&iun_s"
echo "iu_vbp_slow_ua = $&iup_s"
echo "iu_vbsf_slow_ua = $&iusf_s"
echo "vds_sinkn_slow_v = $&vdsn_s"
echo "vsd_srcp_slow_v = $&vsdp_s"
echo "idd_slow_ua = $&i_slow"
* power-down: from the on state (fast), en_h falls and iref stops at 100 ns; average 1.5 to 2 us
alter vfh dc = $vdds
alter vfbh dc = 0
alter ven pwl = [ 0 $vdds 100n $vdds 100.2n 0 ]
alter venb pwl = [ 0 0 100n 0 100.2n $vdds ]
alter iref pwl = [ 0 10u 100n 10u 100.2n 0 ]
tran 1n 2u
meas tran ipd avg i(Vddb) from=1.5u to=2u
let ipd_na = abs(ipd)*1e9
echo "idd_pd_na = $&ipd_na"
* power-down with iref left on (DR8): the iref diode keeps the pin near 0.7 V, the block's vdda
* current stays at leakage
alter iref pwl = [ 0 10u 2u 10u ]
tran 1n 2u
meas tran ipd2 avg i(Vddb) from=1.5u to=2u
meas tran vir2 avg v(iref) from=1.5u to=2u
let ipd2_na = abs(ipd2)*1e9
echo "idd_pd_irefon_na = $&ipd2_na"
echo "viref_pd_v = $&vir2"
.endc
.end
