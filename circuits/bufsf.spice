* bufsf: PMOS source follower into the ADC's 1 pF
.subckt bufsf in out vb vdda vss
XMi vss in out out sg13_hv_pmos w=192u l=0.6u ng=16       ; well on its source: no body effect; wide (0.6 uA/um) for gm, low VSG, matching
* XMs's gate-drain overlap kicks vb at each output step and vb recovers in about 4 ns, which sets the
* single-ended settling tail; the two halves' opposite kicks cancel on the shared vbsf line.
XMs out vb vdda vdda sg13_hv_pmos w=72u l=1u ng=12         ; 12 PMOS units (6u fingers, as vbsf's diode): 120 uA fast, 20 uA slow
.ends bufsf
