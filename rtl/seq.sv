// Ready logic of the sampler, on vddd. en and fast are synchronised to clk, and a counter runs N_FAST
// or N_SLOW clk periods after en rises or fast changes, then raises ready. The bias takes fast straight
// from the pin, so ready also drops combinationally while the fast pin differs from the mode the count
// ran for. en low is the only reset: it clears every register at once and its release is synchronised.
`timescale 1ns / 1ps

module seq #(
    parameter int N_FAST = 5,
    parameter int N_SLOW = 2
) (
    input  logic clk,
    input  logic en,
    input  logic fast,
    output logic ready
);

  localparam int WIDTH = $clog2((N_FAST > N_SLOW ? N_FAST : N_SLOW) + 1);

  logic [1:0] en_sync;
  logic [1:0] fast_sync;
  logic       mode;
  logic       done;
  logic [WIDTH-1:0] count;

  // synchronisers, cleared by en low
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_sync   <= 2'b00;
      fast_sync <= 2'b00;
    end else begin
      en_sync   <= {en_sync[0], 1'b1};
      fast_sync <= {fast_sync[0], fast};
    end
  end

  // count restarts whenever the synchronised mode changes
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      mode  <= 1'b0;
      done  <= 1'b0;
      count <= '0;
    end else if (!en_sync[1] || fast_sync[1] != mode) begin
      mode  <= fast_sync[1];
      done  <= 1'b0;
      count <= '0;
    end else if (!done) begin
      count <= count + 1'b1;
      done  <= (count + 1'b1) == (mode ? N_FAST[WIDTH-1:0] : N_SLOW[WIDTH-1:0]);
    end
  end

  assign ready = done && (fast == mode) && en;

endmodule
