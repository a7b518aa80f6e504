* sop: switched op-amp half, PMOS-input folded cascode with slew clamps (Dai and Harjani, section III-B)
.subckt sop inp inm out cs phc phcb phb phbb vbn vbp vbcn vbcp vdda vss
* cs is brought out for the hold-feedthrough neutralisation in sh_core; phb is no longer used here

* ---- tail and input pair ----
* The pair's n-well sits on vdda, not on cs. With the well on cs, which floats in hold, about 12% of the
* input's change during hold reached the held value through the gate-to-well capacitance; on vdda about 1%.
* Fast mode at tt in track: tail 238 uA, each sink 180 uA, each output branch 63 uA (Iu = 10 uA).
XMswt ts phcb vdda vdda sg13_hv_pmos w=160u l=0.5u ng=16
* tail source-leg switch, cut by phc with the output cascodes rather than td later by phb: while the
* pair still conducts after the hold edge, the moving input steers it and reaches the hold node through
* XM2 (0.13 mV of HD3 at 7.25 MHz, ff_cold, doc/failures.md)
XMt cs vbp ts vdda sg13_hv_pmos w=150u l=1u ng=25
* tail: 25 PMOS units (6u/1u fingers) on vbp. The pair's share of a 7.25 MHz tone's load current sets
* the tracking lag's third harmonic, so the tail is half as large again as GBW alone would need
XM1 f1 inp cs vdda sg13_hv_pmos w=64u l=0.6u ng=16
* input device (inp): narrow, so that the larger tail leaves GBW and the phase margin where they were;
* n-well on vdda (quiet in hold)
XM2 f2 inm cs vdda sg13_hv_pmos w=64u l=0.6u ng=16
* input device (inm, tied to out one level up): same as XM1

* ---- folding sinks ----
* The sinks have no source-leg switch: held on in hold, they pin f1 and f2 near vss once the pair is
* off, so f2 no longer floats up by hundreds of mV and couples into the hold node. They draw no current
* then, since the tail and the mirror are cut.
XMs1 f1 vbn vss vss sg13_hv_nmos w=120u l=1u ng=30
* folding sink, diode side: 30 fingers of 4u/1u on vbn, whose diode has 24 fingers at 3/4 the width
* (180 uA); VDS(sat) about 0.2 V at ss_hot, so the sink and the output cascode both stay saturated
* down to 0.45 V out
XMs2 f2 vbn vss vss sg13_hv_nmos w=120u l=1u ng=30
* folding sink, output side: same as XMs1; its current is the slew current

* ---- slew enhancement: clamp diodes on the folding nodes ----
XMcl1 f1 f1 vss vss sg13_hv_nmos w=4u l=1u
* slew clamp: off at f1's 0.4 V; when the pair steers the tail fully into f1 (tail > sink) it takes
* the excess, so f1 stops near a threshold instead of rising to cs and the pair stays saturated
XMcl2 f2 f2 vss vss sg13_hv_nmos w=4u l=1u
* same for f2

* ---- NMOS cascodes ----
XMc1 x1 vbcn f1 vss sg13_hv_nmos w=96u l=1u ng=8
* diode-side cascode, gate on vbcn (never switched: its drain is not the hold node); 63 uA at about 1/8 of
* unit density, so its VGS is low and the sink keeps about 0.4 V of VDS; L = 1 um keeps the folding
* node's pole (gm / C) well above GBW
XMc2 out gcn f2 vss sg13_hv_nmos w=96u l=1u ng=8
* output NMOS cascode: same size as XMc1 (folding nodes matched); gate gcn switched by phc

* ---- PMOS wide-swing cascode mirror with its source-leg switch ----
XMswp ms phbb vdda vdda sg13_hv_pmos w=72u l=0.5u ng=6
* mirror source-leg switch: rail-to-rail gate, L = 0.5 um; the pair shares it, so its drop cancels
XMm1 p1 x1 ms vdda sg13_hv_pmos w=24u l=0.5u ng=4
* mirror, diode side: gate on its own node x1 (wide-swing connection), so its size is free: short L
* for a high mirror pole; the PMOS side's output resistance is far above the NMOS side's
XMm2 p2 x1 ms vdda sg13_hv_pmos w=24u l=0.5u ng=4
* mirror, output side: same as XMm1
XMpc1 x1 vbcp p1 p1 sg13_hv_pmos w=36u l=0.5u ng=6
* diode-side PMOS cascode, well on its source (no body effect) so the mirror keeps VSD near 0.3 V
XMpc2 out gcp p2 p2 sg13_hv_pmos w=36u l=0.5u ng=6
* output PMOS cascode: same as XMpc1 (own well on p2); its gate gcp is switched by phc

* ---- output cascode gate switches (phc) ----
* In hold (phc low) gcn and gcp are clamped to the rails, so the output cascodes turn off in saturation;
* phbb cuts the mirror's source leg td after phc at the hold edge and td before it at the track edge.
XMgns vbcn phc gcn vss sg13_hv_nmos w=4u l=0.6u
* series switch vbcn -> gcn, closed in track; rail-to-rail gate, L = 0.6 um
XMgnc gcn phcb vss vss sg13_hv_nmos w=2u l=0.6u
* clamp gcn -> vss in hold: turns XMc2 off in saturation
XMgps gcp phcb vbcp vdda sg13_hv_pmos w=8u l=0.5u
* series switch vbcp -> gcp, closed in track; rail-to-rail gate, L = 0.5 um
XMgpc gcp phc vdda vdda sg13_hv_pmos w=12u l=0.5u ng=3
* clamp gcp -> vdda in hold: turns XMpc2 off in saturation. 12u, since the mirror now runs on for td
* after the tail is cut and drives p2 up, whose kick through XMpc2 took gcp 0.22 V over vdda at 4u;
* three 4u fingers, so that the stack keeps its height and p2 stays clear of the hold buses
.ends sop
