// Reset test of seq from unknown registers
`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0, en = 1'b0, fast = 1'b0;
  logic ok, mode, ready;

  // ok rises 80 ns after en (above vok's 61 ns over the four corners) and falls with it
  assign #(80.0, 0) ok = en;
  real half = 31.25;
  bit watching = 0;
  int samples = 0, unknowns = 0, registers_unknown = 0;

  seq dut (.clk(clk), .en(en), .fast(fast), .ok(ok), .mode(mode), .ready(ready));

  always begin
    #(half) clk = 1'b1;
    #(half) clk = 1'b0;
  end

  // ready and mode sampled every ns and at each change
  always begin
    #1.0;
    if (watching) begin
      samples++;
      if ($isunknown({ready, mode})) unknowns++;
    end
  end

  always @(ready, mode)
    if (watching && $isunknown({ready, mode})) begin
      unknowns++;
      $display("reset_tb: %0.3f ns ready %b mode %b", $realtime, ready, mode);
    end

  function int unknown_bits();
    unknown_bits = $countbits(dut.on_sync, 1'bx, 1'bz) + $countbits(dut.fast_sync, 1'bx, 1'bz)
                 + $countbits(dut.mode_reg, 1'bx, 1'bz) + $countbits(dut.held, 1'bx, 1'bz)
                 + $countbits(dut.done, 1'bx, 1'bz)
                 + $countbits(dut.count, 1'bx, 1'bz);
  endfunction

  // Icarus starts the registers at X, but en's first fall may clear them, so they are forced back to X
  // while en is already low and only the clk edges with en low can clear them.
  task unknown_start();
    force dut.on_sync = 'x;
    force dut.fast_sync = 'x;
    force dut.mode_reg = 'x;
    force dut.held = 'x;
    force dut.done = 'x;
    force dut.count = 'x;
    #0.001;
    release dut.on_sync;
    release dut.fast_sync;
    release dut.mode_reg;
    release dut.held;
    release dut.done;
    release dut.count;
    if (unknown_bits() != $bits(dut.on_sync) + $bits(dut.fast_sync) + 3 + $bits(dut.count)) begin
      $display("reset_tb: the registers did not start unknown");
      $fatal(1);
    end
  endtask

  task power_up(input logic start_fast);
    en = 1'b0;
    watching = 0;
    fast = start_fast;
    half = start_fast ? 31.25 : 250.0;
    @(negedge clk);
    unknown_start();
    repeat (2) @(posedge clk);
    #0.1;
    registers_unknown += unknown_bits();
    watching = 1;

    // en low, then high with a mode change
    #(20 * half + 0.37);
    en = 1'b1;
    #(40 * half);
    fast = !start_fast;
    half = start_fast ? 250.0 : 31.25;
    #(40 * half);
  endtask

  initial begin
    power_up(1'b1);
    power_up(1'b0);
    watching = 0;
    $display("reset_tb: %0d samples of ready and mode after the two periods, %0d register bits still unknown then",
             samples, registers_unknown);
    if (samples == 0) begin
      $display("reset_tb: nothing was sampled");
      $fatal(1);
    end
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
