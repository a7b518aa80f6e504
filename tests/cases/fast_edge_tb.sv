// The model's valid around an edge of fast inside a hold phase: fast falls at 16 MHz, or with +rise
// it rises at 2 MHz, edge_ns after the hold edge
`timescale 1ns / 1ps

module fast_edge_tb;
  real vip = 1.2, vin = 0.8, vop, von, settled;
  logic clk = 1'b0, en = 1'b0, fast;
  logic valid, clock_error;
  real edge_ns, half_ns;
  logic rise;

  sampler_model dut (.*);

  initial begin
    rise = $test$plusargs("rise");
    fast = !rise;
    half_ns = rise ? 250.0 : 31.25;
    if (!$value$plusargs("edge_ns=%f", edge_ns)) edge_ns = 10.0;
  end

  // clk rises at 10.05 ns + k period
  initial begin
    #10.05;
    forever begin
      clk = 1'b1;
      #(half_ns);
      clk = 1'b0;
      #(half_ns);
    end
  end

  // valid 0.55 ns before the rise that ends the hold with the edge, and before the one ahead of it
  initial begin
    #100.05 en = 1'b1;
    #(10.05 + (rise ? 4 : 20) * 2.0 * half_ns - 0.55 - 100.05);
    $display("valid before = %0d", valid);
    #(half_ns + 0.55 + edge_ns);
    fast = rise;
    #(half_ns - 0.55 - edge_ns);
    $display("valid after = %0d", valid);
    $finish;
  end
endmodule
