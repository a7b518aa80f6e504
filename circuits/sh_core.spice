* sh_core: the drawn core, one switched op-amp and 1 pF hold capacitor per half
.subckt sh_core inp inn fbp fbn hp hn phc phcb phb phbb vbn vbp vbcn vbcp vdda vss
Xop inp fbp hp csp f2p phc phcb phb phbb vbn vbp vbcn vbcp vdda vss sop
* half p: non-inverting input inp, output (hold node) hp
Xon inn fbn hn csn f2n phc phcb phb phbb vbn vbp vbcn vbcp vdda vss sop
* half n: non-inverting input inn, output (hold node) hn
XCp1 hp vss cap_cmim w=12.91u l=12.91u
XCp2 hp vss cap_cmim w=12.91u l=12.91u
XCp3 hp vss cap_cmim w=12.91u l=12.91u
XCp4 hp vss cap_cmim w=12.91u l=12.91u
* hold capacitor, half p: four 250 fF units (12.91 um square at 1.5 fF/um2) make 1 pF
XCn1 hn vss cap_cmim w=12.91u l=12.91u
XCn2 hn vss cap_cmim w=12.91u l=12.91u
XCn3 hn vss cap_cmim w=12.91u l=12.91u
XCn4 hn vss cap_cmim w=12.91u l=12.91u
* hold capacitor, half n: four 250 fF units, interleaved with half p in the layout
* hold feedthrough neutralisation: in hold cs and f2 float and move by hundreds of mV, with the input and
* as they settle after phb, and reach the hold node through XM2's overlaps and the fb wiring beside the
* cs trunk. A cap from the other half's cs and f2 gives each hold node the other half's coupling too,
* so it cancels in hp - hn. 3.5 um squares (19 fF) were the best of a size sweep on the extraction
* (7.25 MHz at ss_hot, doc/failures.md).
XCxp1 hp csn cap_cmim w=3.5u l=3.5u
XCxp2 hp f2n cap_cmim w=3.5u l=3.5u
XCxn1 hn csp cap_cmim w=3.5u l=3.5u
XCxn2 hn f2p cap_cmim w=3.5u l=3.5u
.ends sh_core
