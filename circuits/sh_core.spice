* sh_core: the drawn core, one switched op-amp and 1 pF hold capacitor per half
.subckt sh_core inp inn fbp fbn hp hn phc phcb phb phbb vbn vbp vbcn vbcp vdda vss
Xop inp fbp hp csp phc phcb phb phbb vbn vbp vbcn vbcp vdda vss sop
* half p: non-inverting input inp, output (hold node) hp
Xon inn fbn hn csn phc phcb phb phbb vbn vbp vbcn vbcp vdda vss sop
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
* hold feedthrough neutralisation: in hold the pair's common source cs floats and follows the input,
* and reaches the hold node through XM2's gate-source overlap. A reversed PMOS (gate on the other half's
* cs, source and drain on this hold node, so it never conducts) gives each hold node the other half's
* overlap as well, and the coupling cancels in hp - hn with the same oxide and overlap over process.
XMdp hp csn hp vdda sg13_hv_pmos w=32u l=0.6u ng=8
XMdn hn csp hn vdda sg13_hv_pmos w=32u l=0.6u ng=8
.ends sh_core
