bias_wake: bias lines waking with en_h while iref steps up with it
.include circuits/bias.spice

Vddb vddb 0 {vdd}
Vdl vdl 0 {vdd}
Iref vdl iref PWL(0 0 0.5u 0 0.5002u 10u)
Ven en0 0 PWL(0 0 0.5u 0 0.5002u {vdd})
Venb enb0 0 PWL(0 {vdd} 0.5u {vdd} 0.5002u 0)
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
save vbn vbp vbcn vbcp vbsf vdl
tran 0.2n 3u 0 1n
let vd = v(vdl)
* settle tolerance: 0.1% of the distance from the off rail
let tol_vbn  = 1e-3*abs(v(vbn)[length(v(vbn))-1])
let tol_vbcn = 1e-3*abs(v(vbcn)[length(v(vbcn))-1])
let tol_vbp  = 1e-3*abs(vd[0]-v(vbp)[length(v(vbp))-1])
let tol_vbcp = 1e-3*abs(vd[0]-v(vbcp)[length(v(vbcp))-1])
let tol_vbsf = 1e-3*abs(vd[0]-v(vbsf)[length(v(vbsf))-1])
let e_vbn  = abs(v(vbn)-v(vbn)[length(v(vbn))-1]) - tol_vbn
let e_vbcn = abs(v(vbcn)-v(vbcn)[length(v(vbcn))-1]) - tol_vbcn
let e_vbp  = abs(v(vbp)-v(vbp)[length(v(vbp))-1]) - tol_vbp
let e_vbcp = abs(v(vbcp)-v(vbcp)[length(v(vbcp))-1]) - tol_vbcp
let e_vbsf = abs(v(vbsf)-v(vbsf)[length(v(vbsf))-1]) - tol_vbsf
meas tran t_vbn  when e_vbn=0 cross=last
meas tran t_vbcn when e_vbcn=0 cross=last
meas tran t_vbp  when e_vbp=0 cross=last
meas tran t_vbcp when e_vbcp=0 cross=last
meas tran t_vbsf when e_vbsf=0 cross=last
let w_vbn  = (t_vbn-0.5u)*1e9
let w_vbcn = (t_vbcn-0.5u)*1e9
let w_vbp  = (t_vbp-0.5u)*1e9
let w_vbcp = (t_vbcp-0.5u)*1e9
let w_vbsf = (t_vbsf-0.5u)*1e9
let wk = max(max(max(w_vbn,w_vbcn),max(w_vbp,w_vbcp)),w_vbsf)
echo "wake_vbn_ns = $&w_vbn"
echo "wake_vbp_ns = $&w_vbp"
echo "wake_vbcn_ns = $&w_vbcn"
echo "wake_vbcp_ns = $&w_vbcp"
echo "wake_vbsf_ns = $&w_vbsf"
echo "wake_ns = $&wk"
.endc
.end
