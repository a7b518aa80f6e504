// Model testbench: a coherent tone at the sampler's pins, the held samples written to a file.
`timescale 1ns / 1ps

module tone_tb;
  real vip, vin, vop, von, settled;
  logic clk = 1'b0, en = 1'b0, fast;
  logic valid, clock_error;

  real freq, amp, period_ns, step_ns, t_en_ns, first_ns, t;
  integer n, fd, taken;
  string out;

  sampler_model dut (.*);

  initial begin
    if (!$value$plusargs("freq=%f", freq) || !$value$plusargs("n=%d", n) ||
        !$value$plusargs("fast=%d", fast) || !$value$plusargs("out=%s", out)) begin
      $display("tone_tb: needs +freq= +n= +fast= +out=");
      $fatal(1);
    end
    if (!$value$plusargs("amp=%f", amp)) amp = 0.9;
    if (!$value$plusargs("t_en_ns=%f", t_en_ns)) t_en_ns = 100.05;
    period_ns = fast ? 62.5 : 500.0;
    if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = period_ns / 625.0;
    if (!$value$plusargs("first_ns=%f", first_ns)) first_ns = 10.0 + 16 * period_ns - 0.5;
  end

  // tone, 1.0 V common mode, updated on a grid the model interpolates
  initial begin
    #0.001;
    forever begin
      t = $realtime * 1.0e-9;
      vip = 1.0 + amp / 2.0 * $sin(6.283185307179586 * freq * t);
      vin = 1.0 - amp / 2.0 * $sin(6.283185307179586 * freq * t);
      #(step_ns);
    end
  end

  // clk: 50 % crossings of the benches' PULSE source, rise at 10.05 ns + k T
  initial begin
    #0.001;
    #(10.05 - 0.001);
    forever begin
      clk = 1'b1;
      #(period_ns / 2.0);
      clk = 1'b0;
      #(period_ns / 2.0);
    end
  end

  initial begin
    #(t_en_ns);
    en = 1'b1;
  end

  // ADC samples 0.55 ns before each clk rise
  initial begin
    #0.002;
    fd = $fopen(out, "w");
    taken = 0;
    #(first_ns - 0.002);
    repeat (n) begin
      $fdisplay(fd, "%.6e %.9e %0d", $realtime * 1.0e-9, vop - von, valid);
      taken++;
      #(period_ns);
    end
    $fclose(fd);
    $finish;
  end
endmodule
