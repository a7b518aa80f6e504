// Real-number model of the sampler. At each hold edge the differential held value is a cubic in three
// variables: the input x at the hold instant, the step s = x - p from the previous held value p, and the
// input's change d since the hold instant, which keeps moving the output during hold through the
// hold-mode coupling. The coefficients, the aperture delay and the wake and mode-change times come per
// mode from a parameter file that model/extract.py fits to transistor runs at one corner.
`timescale 1ns / 1ps

module sampler_model (
    input  real  vip,
    input  real  vin,
    input  logic clk,
    input  logic en,
    input  logic fast,
    output real  vop,
    output real  von,
    output logic valid,        // model only: the held value is settled
    output real  settled,      // model only: what a DC input at x would hold
    output logic clock_error   // model only: clk faster than the mode allows
);

  // c[mode][i][j][k] multiplies x^i s^j d^k, i + j + k <= 3
  real c[2][4][4][4];
  real aperture_ns[2];
  real cm[2];
  real wake_ns[2];
  real change_ns[2];
  localparam real MIN_PERIOD_SLOW_NS = 0.95 * 500.0;
  localparam real MIN_PERIOD_FAST_NS = 0.95 * 62.5;
  localparam real INVALID_V = 0.1;

  real x, p, y, offset;
  real t_en, t_fast, t_rise, period_ns, t_hold;
  logic holding, mode;

  function automatic real cubic(input logic m, input real xv, input real sv, input real dv);
    real sum;
    sum = 0.0;
    for (int i = 0; i <= 3; i++)
      for (int j = 0; j <= 3 - i; j++)
        for (int k = 0; k <= 3 - i - j; k++)
          sum += c[m][i][j][k] * (xv ** i) * (sv ** j) * (dv ** k);
    return sum;
  endfunction

  // parameter file: "name value" lines, names f.* (fast) and s.* (slow), cIJK for the coefficients
  initial begin
    string path, name, digits;
    real value;
    int fd, mi, n;
    foreach (c[m, a, b, e]) c[m][a][b][e] = 0.0;
    if (!$value$plusargs("model_params=%s", path)) begin
      $display("sampler_model: no +model_params=FILE");
      $fatal(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("sampler_model: cannot read %s", path);
      $fatal(1);
    end
    while ($fscanf(fd, "%s %f\n", name, value) == 2) begin
      mi = (name.substr(0, 0) == "f");
      name = name.substr(2, name.len() - 1);
      if (name == "aperture_ns") aperture_ns[mi] = value;
      else if (name == "cm") cm[mi] = value;
      else if (name == "wake_ns") wake_ns[mi] = value;
      else if (name == "change_ns") change_ns[mi] = value;
      else if (name.len() == 4 && name.substr(0, 0) == "c") begin
        digits = name.substr(1, 3);
        n = digits.atoi();
        c[mi][n / 100][(n / 10) % 10][n % 10] = value;
      end else begin
        $display("sampler_model: unknown parameter %s in %s", name, path);
        $fatal(1);
      end
    end
    $fclose(fd);
  end

  initial begin
    p = 0.0;
    y = 0.0;
    offset = INVALID_V;
    holding = 1'b0;
    valid = 1'b0;
    clock_error = 1'b0;
    t_en = 0.0;
    t_fast = -1.0e9;
    t_rise = -1.0e9;
    period_ns = 0.0;
  end

  always @(posedge en) t_en = $realtime;
  always @(fast) t_fast = $realtime;

  // end of hold: keep the held value for the next step, then check the clock rule (the period may not
  // be shorter than the present mode allows)
  always @(posedge clk) begin
    if (en && holding) p = vop - von - offset;
    holding = 1'b0;
    period_ns = $realtime - t_rise;
    t_rise = $realtime;
    clock_error = en && period_ns < (fast ? MIN_PERIOD_FAST_NS : MIN_PERIOD_SLOW_NS);
    if (clock_error)
      $display("sampler_model: %0t clk period %0.1f ns is too short for fast = %b", $time, period_ns, fast);
  end

  // hold edge: held value from the input at the aperture instant
  always @(negedge clk) begin
    if (en) begin
      mode = fast;
      #(aperture_ns[mode]);
      t_hold = $realtime;
      x = vip - vin;
      y = cubic(mode, x, x - p, 0.0);
      settled = cubic(mode, x, 0.0, 0.0);
      valid = !clock_error && (t_hold + period_ns / 2.0 - t_en >= wake_ns[mode])
              && (t_hold + period_ns / 2.0 - t_fast >= change_ns[mode]);
      offset = valid ? 0.0 : INVALID_V;
      holding = 1'b1;
    end
  end

  // output: follows the input in track, moves with the input's change during hold
  always @(vip, vin, en, holding, x, offset) begin
    real held;
    if (!en) begin
      vop = 0.0;
      von = 0.0;
    end else if (holding) begin
      held = cubic(mode, x, x - p, (vip - vin) - x) + offset;
      vop = cm[mode] + held / 2.0;
      von = cm[mode] - held / 2.0;
    end else begin
      vop = cm[fast] + (vip - vin) / 2.0;
      von = cm[fast] - (vip - vin) / 2.0;
    end
  end

  always @(negedge en) begin
    p = 0.0;
    valid = 1'b0;
    holding = 1'b0;
  end

endmodule
