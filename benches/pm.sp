pm: loop gain and phase margin of each sampling OTA in the sample configuration
* Each loop is broken between hp (hn) and fbp (fbn) by a Middlebrook two-injection probe.
.include circuits/sampler.spice
.include benches/harness.inc
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdrv vdrv 0 {vddd}
Vsp sp 0 1.0
Vsn sn 0 1.0
Vclk clk_s 0 {vddd}
Ven en_s 0 {vddd}
Vmode mode_s 0 {fast*vddd}
Iref 0 iref 10u
Xdut vip vin fbp fbn hp hn vop von clk en mode iref ok vdda vddd 0 sampler_ol
Vz_p jp hp 0 ac 0
Vy_p jp fbp 0
Ii_p 0 jp 0 ac 0
Vz_n jn hn 0 ac 0
Vy_n jn fbn 0
Ii_n 0 jn 0 ac 0
* rshunt: 10 Gohm from every node to ground, so that the operating point converges with the level
* shifters' latches and the switched op-amps' inner nodes; 10 Gohm is still about 5000 times the
* op-amp's output resistance. With pm's 1 Tohm, or without KLU, the operating point with the outputs
* at 0.45 V failed at one corner or another.
.option rshunt=1e10 klu
* start values for the bias lines, the shifted pins and phases, and the hold nodes: with the vbn/vbp
* branch at 12 Iu the operating point at ff_cold in fast mode failed gmin and source stepping from
* ngspice's own start, and with the outputs at the window's ends or the neutralisation caps in sh_core
* some corner failed without the logic levels or the hold nodes (24 of 24 converged with all four)
.nodeset v(xdut.vbn)={0.65+0.13*fast} v(xdut.vbp)={vdd-0.85-0.1*fast} v(xdut.vbcn)={0.8+0.17*fast} v(xdut.vbcp)={vdd-1.35-0.1*fast}
.nodeset v(xdut.en_h)={vdd} v(xdut.enb_h)=0 v(xdut.clk_h)={vdd} v(xdut.clkb_h)=0 v(xdut.fast_h)={fast*vdd} v(xdut.fastb_h)={(1-fast)*vdd}
.nodeset v(xdut.phc)={vdd} v(xdut.phb)={vdd} v(xdut.phcb)=0 v(xdut.phbb)=0
.nodeset v(hp)=1.0 v(hn)=1.0 v(fbp)=1.0 v(fbn)=1.0
.control
set wr_singlescale
set wr_vecnames
op
alter @Vz_p[acmag] = 1
ac dec 40 1k 3G
let re_vx = real(v(hp))
let im_vx = imag(v(hp))
let re_vy = real(v(fbp))
let im_vy = imag(v(fbp))
wrdata lg_v_p.txt re_vx im_vx re_vy im_vy
alter @Vz_p[acmag] = 0
alter @Ii_p[acmag] = 1
ac dec 40 1k 3G
let re_ix = real(i(Vz_p))
let im_ix = imag(i(Vz_p))
let re_iy = real(i(Vy_p))
let im_iy = imag(i(Vy_p))
wrdata lg_i_p.txt re_ix im_ix re_iy im_iy
alter @Ii_p[acmag] = 0
alter @Vz_n[acmag] = 1
ac dec 40 1k 3G
let re_vx = real(v(hn))
let im_vx = imag(v(hn))
let re_vy = real(v(fbn))
let im_vy = imag(v(fbn))
wrdata lg_v_n.txt re_vx im_vx re_vy im_vy
alter @Vz_n[acmag] = 0
alter @Ii_n[acmag] = 1
ac dec 40 1k 3G
let re_ix = real(i(Vz_n))
let im_ix = imag(i(Vz_n))
let re_iy = real(i(Vy_n))
let im_iy = imag(i(Vy_n))
wrdata lg_i_n.txt re_ix im_ix re_iy im_iy
.endc
.end
