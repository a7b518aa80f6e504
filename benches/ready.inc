* The ready logic (rtl/seq.sv, built by make cosim) beside the sampler, in Icarus through d_cosim
* d_cosim maps the bridges' bits to seq's ports in their order of declaration: inputs clk, en, fast, then
* the output ready.
Aseq_in [clk en fast] [clk_d en_d fast_d] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
Aseq [clk_d en_d fast_d] [ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/seq.vvp"] delay=100p
Aseq_out [ready_d] [ready] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
