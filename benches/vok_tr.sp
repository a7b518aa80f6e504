vok_tr: vdda power-good, trip points, delay after a collapse, on and power-down current
.include circuits/vok.spice
.include circuits/lvlsh.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies: vddd (100 ns ramp) and en come up first, vdda is absent for 1 us
Vddd vddd 0 PWL(0 0 100n {vddd})
Vdrv vdrv 0 PWL(0 0 100n {vddd})

* vdda (us): late ramp 1-2, dip 4-4.1 and back 5.1-6.1, slow fall 8-44, slow rise 45-81, collapse 90-90.1
Vdda vdda 0 PWL(0 0 1u 0 2u {vdd} 4u {vdd} 4.1u 0 5.1u 0 6.1u {vdd} 8u {vdd} 44u 0 45u 0 81u {vdd}
+ 90u {vdd} 90.1u 0 91u 0)

* en low (power-down) from 83 to 87 us
Ven en_s 0 PWL(0 0 0.2u 0 0.2001u {vddd} 83u {vddd} 83.0001u 0 87u 0 87.0001u {vddd})
Xben en en_s vdrv 0 sg13g2_buf_2

* en shifter as in the sampler, its wire, and vok with its own supply meters
Xls_en en vddd en_h enb_h vddd vdda 0 lvlsh
Xw_en_h en_h 0 cparasitic c=10f
Vma vdda vdda_vok 0
Vmd vddd vddd_vok 0
Xdut en_h ok vddd_vok vdda_vok 0 vok

* ok's load: 10 fF of wire and the D input of seq's synchroniser flop
Xw_ok ok 0 cparasitic c=10f
Xff q qn 0 ok vddd vddd 0 sg13g2_dfrbp_1

.option method=gear reltol=1e-4
* The cell runs on 0.02 to 1 uA, and with the default 1 pA abstol ngspice stopped on "timestep too small"
* at one edge or another (en's fall at sf_cross, a collapse at ff_cold), with every node moving cleanly.
.option abstol=1e-13
* 10 ns steps at most: 1 mV of vdda on the slow ramps
.tran 1n 91u 0 10n
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vdda) v(ok) v(vddd) i(Vma) i(Vmd) v(xdut.okb)
write stress.raw
.endc
.end
