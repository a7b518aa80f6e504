* bias: mirrors pin iref into the sop and bufsf bias lines, fast and slow ranges, with power-down
.subckt bias iref en_h enb_h fast_h fastb_h vbn vbp vbcn vbcp vbsf vdda vss

* ---- reference: iref diode (always connected, DR8) and the mirror gate bus vgn ----
XMref iref iref vss vss sg13_hv_nmos w=12u l=1u ng=12    ; 10 uA at 0.83 uA/um: 1u finger = Iu(slow)/2
XMpass iref en_h vgn vss sg13_hv_nmos w=2u l=0.6u         ; pass switch iref -> vgn, open in power-down
XMgnd vgn enb_h vss vss sg13_hv_nmos w=1u l=0.6u          ; grounds vgn in power-down: all NMOS mirrors off
* cascode gate vcg for the NMOS mirrors whose drains sit high (hv NMOS at l=1u gains about 10% per
* volt of VDS): two diodes fed from vdda by a long PMOS with its gate on vss (about 2.5 uA) through a
* small switch, so vcg needs no other line to start and enb_h's edge does not kick it below vss;
* vcg - VGS(cascode) is about the iref diode's 0.7 V.
* Wake starts: the core switches from en_h's rise, while vcg, the vbcp chain and vcasp alone took 15 to
* 60 ns to start, and the phase edges kicked the floating vbcp 0.37 V above vdda. Each slow node now
* shares its charge at wake with a capacitor that power-down left at the other rail.
XMcgs xcgs enb_h vdda vdda sg13_hv_pmos w=1u l=0.5u       ; on/off switch, small: little kick
XMcgp vcg vss xcgs vdda sg13_hv_pmos w=0.5u l=20u         ; starved source, about 2.5 uA at 3.3 V
XMcga vcg vcg xcg vss sg13_hv_nmos w=2u l=1u              ; upper diode: the cascodes' VGS
XMcgb xcg xcg vss vss sg13_hv_nmos w=1u l=1u              ; lower diode: about the iref diode's VGS
XScg vcg enb_h ccg vdda sg13_hv_pmos w=1u l=0.5u          ; start: joins the full ccg to vcg at wake
XCcg ccg vss cap_cmim w=5.77u l=5.77u                      ; 50 fF: vcg starts near 1.9 V, above the cascodes' Cgd kicks
XMccu ccg en_h vdda vdda sg13_hv_pmos w=0.5u l=1u         ; fills ccg to vdda in power-down (small: light on en_h)

* ---- vbsf: diode half PMOS unit at Iu/2 (unit density), its own branch (no other device on it) ----
XMsf vbsf vbsf vdda vdda sg13_hv_pmos w=3u l=1u           ; half PMOS unit at Iu/2 (3u: no width effect)
XMsfu vbsf en_h vdda vdda sg13_hv_pmos w=1u l=0.5u        ; pulls vbsf to vdda in power-down
XMns0 xsf2 vgn vss vss sg13_hv_nmos w=1u l=1u             ; Iu(slow)/2 = 0.83 uA
XMns1 xns1 vgn vss vss sg13_hv_nmos w=5u l=1u ng=5        ; + 4.17 uA in fast: Iu/2 = 5 uA
XSns1 xsf2 fast_h xns1 vss sg13_hv_nmos w=2u l=0.6u       ; range switch
XKns vbsf vcg xsf2 vss sg13_hv_nmos w=4u l=1u             ; cascode: pull's VDS = the iref diode's

* ---- vbn / vbp: one branch at 12 Iu, PMOS diode - PMOS cascode Mcp - NMOS diode ----
* The tail's and sinks' source legs float in hold, so each phb edge kicks vbp and vbn by 0.2 to 0.3 V.
* At 12 Iu the diodes bring both lines back within a few ns (at Iu they took 20 ns of the track phase,
* at 8 Iu they were 0.09% off at the clk rise).
XMlp vbp vbp vdda vdda sg13_hv_pmos w=72u l=1u ng=12      ; 12 PMOS units at 12 Iu: line vbp
XMcp vbn vcasp vbp vbp sg13_hv_pmos w=72u l=2u ng=12      ; sets the branch current to 12 Iu (replica below)
XMln vbn vbn vss vss sg13_hv_nmos w=72u l=1u ng=18        ; 18 fingers of 4u at 12 Iu: line vbn (the sinks' fingers)
XMlpu vbp en_h vdda vdda sg13_hv_pmos w=1u l=0.5u         ; vbp to vdda in power-down
XMlnd vbn enb_h vss vss sg13_hv_nmos w=1u l=0.6u          ; vbn to vss in power-down
* replica at Iu/2 on the PMOS side (no width effect at 3u): vcasp = vdda - VSG(unit) - VSG(Mcp);
* its NMOS sink is the block's one range-switched link from iref to the PMOS side.
* The replica's top diode is also the PMOS master vbpi: every PMOS mirror of the block hangs on it.
XMrd vbpi vbpi vdda vdda sg13_hv_pmos w=3u l=1u           ; half PMOS unit at Iu/2: vbpi
XMpiu vbpi en_h vdda vdda sg13_hv_pmos w=1u l=0.5u        ; pulls vbpi to vdda in power-down
XMrc vcasp vcasp vbpi vbpi sg13_hv_pmos w=3u l=2u         ; half Mcp, own well as Mcp
XMrs0 xrs vgn vss vss sg13_hv_nmos w=1u l=1u              ; Iu(slow)/2
XMrs1 xrs1 vgn vss vss sg13_hv_nmos w=5u l=1u ng=5        ; + the rest in fast: Iu/2 = 5 uA
XSrs1 xrs fast_h xrs1 vss sg13_hv_nmos w=2u l=0.6u        ; range switch
XKrs vcasp vcg xrs vss sg13_hv_nmos w=4u l=1u             ; cascode: pull's VDS = the iref diode's
XMrcu vcasp en_h vdda vdda sg13_hv_pmos w=1u l=0.5u       ; vcasp to vdda in power-down (Mcp off)
XSsc vcasp en_h csc vss sg13_hv_nmos w=1u l=0.6u          ; start: joins the empty csc to vcasp at wake
XCsc csc vss cap_cmim w=11.55u l=11.55u                    ; 0.2 pF, about vcasp's own: vcasp starts near vdda/2, Mcp on at once
XMscd csc enb_h vss vss sg13_hv_nmos w=0.5u l=1u          ; empties csc in power-down (small: en_h and enb_h overlap)

* ---- vbcn: chain vinn = 2 Iu x R + VGS(unit, source at 0.05 V) + VGS(M1n); follower M1n ----
* The unit diode sits on top of the 0.05 V resistor drop. The sop's output cascode runs at about 1/8
* of unit density, so its VGS is lower and it leaves the sinks about 0.23 V of VDS at ss_hot, just above
* their VDS(sat), and itself 0.2 V at the lowest output (0.45 V). With 0.15 V the cascode went into
* triode below 0.55 V out (loop gain 35 dB at 0.45 V, ss_hot); 0.3 and 0.2 V earlier raised the
* pedestal (doc/failures.md).
XMcnp vinn vbpi vdda vdda sg13_hv_pmos w=12u l=1u ng=4    ; 2 Iu into the chain
XM1rn vinn vinn acn vss sg13_hv_nmos w=16u l=0.6u ng=4    ; half of M1n at half its current
XMcnn acn acn ccn vss sg13_hv_nmos w=4u l=1u ng=4         ; NMOS unit density at 2 Iu
XR1n1 ccn dcn vss rppd w=0.5u l=6u b=2                     ; four 10 kohm in parallel: 0.05 V at 2 Iu (fast)
XR1n2 ccn dcn vss rppd w=0.5u l=6u b=2
XR1n3 ccn dcn vss rppd w=0.5u l=6u b=2
XR1n4 ccn dcn vss rppd w=0.5u l=6u b=2
XR2n1 dcn vss vss rppd w=0.5u l=15u b=6                   ; + four 50 kohm in parallel in slow: 0.05 V at 2 Iu
XR2n2 dcn vss vss rppd w=0.5u l=15u b=6
XR2n3 dcn vss vss rppd w=0.5u l=15u b=6
XR2n4 dcn vss vss rppd w=0.5u l=15u b=6
XSr2n dcn fast_h vss vss sg13_hv_nmos w=8u l=0.6u         ; shorts R2n in fast
XMcnd vinn enb_h vss vss sg13_hv_nmos w=1u l=0.6u         ; chain to vss in power-down
* follower M1n at 4 Iu: it sources gcn's charge at each phc rise and its sink takes the charge that
* the diode-side cascodes return when f1 floats up in hold, each within a few C nUt/Iq. The cap on
* vinn holds the follower's gate against its own Cgs when the line is kicked; without it the gate
* took most of the hold phase to recover (0.15% at the clk rise).
XCvinn vinn vss cap_cmim w=14u l=14u                       ; 0.3 pF, 2 Iu charges it in 30 ns at wake
XM1n vdda vinn vbcn vss sg13_hv_nmos w=32u l=0.6u ng=8    ; 2 x M1rn at 2 x its current: vbcn = acn
XMkn0 vbcn vgn vss vss sg13_hv_nmos w=8u l=1u ng=8        ; sink 4 Iu(slow)
XMkn1 xkn1 vgn vss vss sg13_hv_nmos w=40u l=1u ng=40      ; + the rest in fast: 4 Iu = 40 uA
XSkn1 vbcn fast_h xkn1 vss sg13_hv_nmos w=8u l=0.6u       ; range switch
XMbcnd vbcn enb_h vss vss sg13_hv_nmos w=1u l=0.6u        ; vbcn to vss in power-down

* ---- vbcp: chain at Iu (low impedance at vinp): vinp = vdda - Iu x R - VSG(unit, source at
* vdda - 0.3 V) - VSG(M1p) ----
XR2p vdda dcp vss rppd w=0.5u l=30u b=9                    ; + 150 kohm in slow: 0.3 V at Iu/6
XSr2p dcp fastb_h vdda vdda sg13_hv_pmos w=2u l=0.5u      ; shorts R2p in fast
XR1p dcp ccp vss rppd w=0.5u l=12u b=4                     ; 30 kohm: 0.3 V at Iu (fast)
XMcpp acp acp ccp vdda sg13_hv_pmos w=6u l=1u             ; PMOS unit at Iu, well on vdda
XM1rp vinp vinp acp acp sg13_hv_pmos w=5.4u l=0.5u        ; M1p's density at the chain's Iu, own well
XMcpn0 xcp2 vgn vss vss sg13_hv_nmos w=2u l=1u ng=2       ; chain sink Iu(slow)
XMcpn1 xcpn1 vgn vss vss sg13_hv_nmos w=10u l=1u ng=10    ; + the rest in fast: Iu
XScpn1 xcp2 fast_h xcpn1 vss sg13_hv_nmos w=2u l=0.6u     ; range switch
XKcpn vinp vcg xcp2 vss sg13_hv_nmos w=8u l=1u            ; cascode: chain current (sets the 0.3 V)
XMcpu vinp en_h vdda vdda sg13_hv_pmos w=1u l=0.5u        ; chain to vdda in power-down
XSsp vinp en_h csp vss sg13_hv_nmos w=0.5u l=0.6u         ; start: joins the empty csp to vinp at wake
XCsp csp vss cap_cmim w=4.47u l=4.47u                      ; 30 fF: vinp starts near 1 V (settles at 1.4 V): M1p sinks at once
XMspd csp enb_h vss vss sg13_hv_nmos w=0.5u l=1u          ; empties csp in power-down
* source follower M1p: sinks the switched gate charge (clamped to vdda in hold), as M1n
XM1p vss vinp vbcp vbcp sg13_hv_pmos w=8u l=0.5u           ; follower at 1.5 Iu, own well on its source
XMkp vbcp vbpi vdda vdda sg13_hv_pmos w=9u l=1u           ; source 1.5 Iu into vbcp: PMOS follower is weaker
XMbcpu vbcp en_h vdda vdda sg13_hv_pmos w=1u l=0.5u       ; vbcp to vdda in power-down

.ends bias
