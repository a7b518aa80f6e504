// Ready logic of the sampler, on vddd. en, ok (vdda present) and fast are synchronised to clk. Once the
// synchronisers are full, the mode register holds the sampler's bias range (pin mode), so the range
// changes only at a clk rise; while the sampler wakes, mode follows the fast pin, so a wake starts on
// the range it runs in. A counter runs N_FAST or N_SLOW clk periods after a wake or a change of mode,
// then raises ready, which also drops at once while the fast pin differs from mode. en low or ok low
// clears every register.
`timescale 1ns / 1ps

module seq #(
    parameter int N_FAST = 5,
    parameter int N_SLOW = 2
) (
    input  logic clk,
    input  logic en,
    input  logic fast,
    input  logic ok,
    output logic mode,
    output logic ready
);

  localparam int WIDTH = $clog2((N_FAST > N_SLOW ? N_FAST : N_SLOW) + 1);

  logic       on;
  logic [1:0] on_sync;
  logic [1:0] fast_sync;
  logic       mode_reg;
  logic       held;
  logic       done;
  logic [WIDTH-1:0] count;

  // the sampler is on only with en high and vdda present
  assign on = en && ok;

  // synchronisers, cleared while off
  always_ff @(posedge clk or negedge on) begin
    if (!on) begin
      on_sync   <= 2'b00;
      fast_sync <= 2'b00;
    end else begin
      on_sync   <= {on_sync[0], 1'b1};
      fast_sync <= {fast_sync[0], fast};
    end
  end

  // Once both synchronisers are full, mode_reg takes the synchronised pin, which equals the pin that
  // mode has followed so far unless the pin moved within the last two periods; the count restarts at
  // every change.
  always_ff @(posedge clk or negedge on) begin
    if (!on) begin
      mode_reg <= 1'b1;
      held     <= 1'b0;
      done     <= 1'b0;
      count    <= '0;
    end else if (!on_sync[1]) begin
      held  <= 1'b0;
      done  <= 1'b0;
      count <= '0;
    end else if (!held || fast_sync[1] != mode_reg) begin
      mode_reg <= fast_sync[1];
      held     <= 1'b1;
      done     <= 1'b0;
      count    <= '0;
    end else if (!done) begin
      count <= count + 1'b1;
      done  <= (count + 1'b1) == (mode_reg ? N_FAST[WIDTH-1:0] : N_SLOW[WIDTH-1:0]);
    end
  end

  assign mode  = held ? mode_reg : fast;
  assign ready = done && (fast == mode) && on;

endmodule
