pd: analog supply current in power-down with the clock running
.include circuits/sampler.spice
.include benches/harness.inc
.include benches/supplies_ramp.inc
Vsp sp 0 SIN(1.0 0.45 1.875meg)
Vsn sn 0 SIN(1.0 -0.45 1.875meg)
Vclk clk_s 0 PULSE(0 {vddd} 10n 100p 100p 31.15n 62.5n)
Ven en_s 0 0
Vmode mode_s 0 {vddd}
Iref 0 iref 0
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
.option method=gear reltol=1e-4
.tran 0.25n 2u
.control
run
meas tran ia avg i(Vdda) from=1u to=2u
let idd_ua = abs(ia)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
