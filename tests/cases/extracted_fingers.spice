* sh_core-like extraction: four fingers of one NMOS (alternating drain and source), two PMOS fingers,
* a one-finger switch, a shorted dummy, two fingers of a dummy with drain and source on one net, a
* hold-capacitor unit and two wiring capacitors
.subckt pair a b g vdda vss
X0 a g m vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 m g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=1u pre_layout=0
X2 a g m vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u
+ w=2u l=1u pre_layout=0
X3 m g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=1u pre_layout=0
X4 b g vdda vdda sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=6u l=0.5u pre_layout=0
X5 vdda g b vdda sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=6u l=0.5u pre_layout=0
X6 a g m vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.6u pre_layout=0
X7 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X9 b m b vdda sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=4u l=0.6u pre_layout=0
X10 b m b vdda sg13_hv_pmos ad=0.5p pd=3u as=0 ps=0 w=4u l=0.6u pre_layout=0
X8 a vss cap_cmim l=12.91u w=12.91u
C0 a vss 1.5f
C1 m g 0.25f
.ends
