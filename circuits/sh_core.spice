* sh_core: the drawn core, one switched op-amp and 1 pF hold capacitor per half
.subckt sh_core inp inn fbp fbn hp hn phc phcb phb phbb vbn vbp vbcn vbcp vdda vss
Xop inp fbp hp phc phcb phb phbb vbn vbp vbcn vbcp vdda vss sop
* half p: non-inverting input inp, output (hold node) hp
Xon inn fbn hn phc phcb phb phbb vbn vbp vbcn vbcp vdda vss sop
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
.ends sh_core
