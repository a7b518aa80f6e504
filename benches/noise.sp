noise: differential output noise, an estimate from .noise
* An estimate: ngspice has no periodic noise, so this is the track-mode output noise, 1 kHz to 1 GHz.
.include circuits/sampler.spice
.include benches/harness.inc
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdrv vdrv 0 {vddd}
Vsp sp 0 1.0 ac 1
Vsn sn 0 1.0
Vclk clk_s 0 {vddd}
Ven en_s 0 {vddd}
Vmode mode_s 0 {vddd}
Iref 0 iref 10u
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
* rshunt: 1 Tohm from every node to ground, so that the operating point converges with the level
* shifters' latches and the switched op-amps' inner nodes (it failed at ss_cold without it); its
* current and noise are negligible here
.option rshunt=1e12
.control
op
noise v(vop,von) Vsp dec 20 1k 1G
setplot noise2
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
