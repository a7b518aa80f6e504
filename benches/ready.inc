* The ready logic (rtl/seq.sv, built by make cosim) beside the sampler, in Icarus through d_cosim. The
* deck drives seq's fast pin from fast_s through a kit buffer; seq's mode register drives the sampler's
* mode pin through the harness's buffer (mode_s), as on the chip.
* d_cosim maps the bridges' bits to seq's ports in their order of declaration: inputs clk, en, fast, ok,
* then the outputs mode, ready.
Xbfast fast fast_s vdrv 0 sg13g2_buf_2
Aseq_in [clk en fast ok] [clk_d en_d fast_d ok_d] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
Aseq [clk_d en_d fast_d ok_d] [mode_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/seq.vvp"] delay=100p
Aseq_out [mode_d ready_d] [mode_s ready] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
