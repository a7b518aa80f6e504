// Real-number model of the sampler. The differential held value is a cubic in the input x at the
// hold instant, the input's change d since then and its mean change m over the hold so far, plus
// step terms in s = x - p, the move from the previous held value p; d and m carry the hold-mode
// coupling and the follower's settling, which read the input's path during hold; both are clipped to
// the largest change in the fit records (d_max). Coefficients,
// aperture delay, output common mode, wake and mode-change times come per mode from a parameter file
// that model/extract.py fits to transistor runs at one corner.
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
    output real  settled,      // model only: the held value once awake and settled in its mode
    output logic clock_error   // model only: clk faster than the mode allows
);

  localparam real MIN_PERIOD_SLOW_NS = 0.95 * 500.0;
  localparam real MIN_PERIOD_FAST_NS = 0.95 * 62.5;
  localparam real INVALID_V = 0.1;
  localparam int HISTORY = 256;

  // per mode (index fast): c[i][j][k] multiplies x^i m^j d^k, i + j + k <= 3, and x^4, x^5 alone
  real c[2][6][4][4];
  real ks1[2], kxs[2], ks3[2], kv1[2], kxv[2], kxxv[2], kv3[2];
  real aperture_ns[2], cm[2], wake_ns[2], change_ns[2], d_max[2], lag_ns[2];

  real x, p, s, v, offset;
  real e[4][4];                       // held value as a cubic in m and d once x and s are known
  real m_sum, t_sum, u_sum;           // running integral of the change since the hold instant
  real hist_t[HISTORY], hist_u[HISTORY];
  int head;
  real t_en, t_fast, t_rise, t_hold, t_ok;
  logic holding, mode, pending;
  event recheck;

  // input at time t from the history, linear between updates
  function real input_at(input real t);
    int k, next;
    for (int n = 0; n < HISTORY - 1; n++) begin
      k = (head - n + HISTORY) % HISTORY;
      next = (k + 1) % HISTORY;
      if (hist_t[k] <= t)
        return (n == 0 || hist_t[next] <= hist_t[k]) ? hist_u[k]
             : hist_u[k] + (hist_u[next] - hist_u[k]) * (t - hist_t[k]) / (hist_t[next] - hist_t[k]);
    end
    return hist_u[(head + 1) % HISTORY];
  endfunction

  function real min_period(input logic fast_mode);
    return fast_mode ? MIN_PERIOD_FAST_NS : MIN_PERIOD_SLOW_NS;
  endfunction

  function real clip(input real v, input real limit);
    return v > limit ? limit : (v < -limit ? -limit : v);
  endfunction

  task take_x(input real xv);
    x = xv;
    s = x - p;
    v = x - input_at(t_hold - lag_ns[mode]);
    for (int j = 0; j <= 3; j++)
      for (int k = 0; k <= 3 - j; k++) begin
        e[j][k] = 0.0;
        for (int i = 0; i <= 3 - j - k; i++) e[j][k] += c[mode][i][j][k] * x ** i;
      end
    e[0][0] += c[mode][4][0][0] * x ** 4 + c[mode][5][0][0] * x ** 5;
    e[0][0] += ks1[mode] * s + kxs[mode] * x * s + ks3[mode] * s ** 3;
    e[0][0] += kv1[mode] * v + kxv[mode] * x * v + kxxv[mode] * x * x * v + kv3[mode] * v ** 3;
    m_sum = 0.0;
    t_sum = t_hold;
    u_sum = x;
  endtask

  // parameter file: "f.NAME value" (fast) and "s.NAME value" (slow) lines, # comments
  initial begin
    string path, name, digits, line;
    real value;
    int fd, mi, n;
    logic [5:0] seen[2];
    seen[0] = '0;
    seen[1] = '0;
    foreach (c[a, b, d, f]) c[a][b][d][f] = 0.0;
    foreach (ks1[a]) begin
      ks1[a] = 0.0;
      kxs[a] = 0.0;
      ks3[a] = 0.0;
      kv1[a] = 0.0;
      kxv[a] = 0.0;
      kxxv[a] = 0.0;
      kv3[a] = 0.0;
    end
    if (!$value$plusargs("model_params=%s", path)) begin
      $display("sampler_model: no +model_params=FILE");
      $fatal(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("sampler_model: cannot read %s", path);
      $fatal(1);
    end
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) begin
        $display("sampler_model: unreadable line in %s: %s", path, line);
        $fatal(1);
      end
      mi = (name.substr(0, 0) == "f");
      name = name.substr(2, name.len() - 1);
      if (name == "aperture_ns") begin aperture_ns[mi] = value; seen[mi][0] = 1'b1; end
      else if (name == "cm") begin cm[mi] = value; seen[mi][1] = 1'b1; end
      else if (name == "wake_ns") begin wake_ns[mi] = value; seen[mi][2] = 1'b1; end
      else if (name == "change_ns") begin change_ns[mi] = value; seen[mi][3] = 1'b1; end
      else if (name == "d_max") begin d_max[mi] = value; seen[mi][4] = 1'b1; end
      else if (name == "ks1") ks1[mi] = value;
      else if (name == "kxs") kxs[mi] = value;
      else if (name == "ks3") ks3[mi] = value;
      else if (name == "kv1") kv1[mi] = value;
      else if (name == "kxv") kxv[mi] = value;
      else if (name == "kxxv") kxxv[mi] = value;
      else if (name == "kv3") kv3[mi] = value;
      else if (name == "lag_ns") begin lag_ns[mi] = value; seen[mi][5] = 1'b1; end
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
    for (int k = 0; k < 2; k++)
      if (!(&seen[k])) begin
        $display("sampler_model: %s lacks one of aperture_ns, cm, wake_ns, change_ns, d_max, lag_ns for %s mode",
                 path, k ? "fast" : "slow");
        $fatal(1);
      end
  end

  initial begin
    foreach (hist_t[k]) begin
      hist_t[k] = -1.0;
      hist_u[k] = 0.0;
    end
    head = 0;
    p = 0.0;
    pending = 1'b0;
    holding = 1'b0;
    valid = 1'b0;
    clock_error = 1'b0;
    t_rise = -1.0e9;
    t_ok = 1.0e30;
  end

  // settled only after the wake time from en, and the mode-change time from any edge of fast
  always @(posedge en) t_ok = $realtime + wake_ns[fast];
  always @(fast) if (en && $realtime + change_ns[fast] > t_ok) t_ok = $realtime + change_ns[fast];
  always @(t_ok) if (t_ok < 1.0e29) fork #(t_ok - $realtime) ->recheck; join_none
  always @(recheck, holding, clock_error, en) valid = en && holding && !clock_error && $realtime >= t_ok;

  // end of hold: keep the held value for the next step, check the clock rule
  always @(posedge clk) begin
    if (en && holding) p = settled;
    holding = 1'b0;
    clock_error = en && $realtime - t_rise < min_period(fast);
    if (clock_error)
      $display("sampler_model: %0t clk period %0.1f ns is too short for fast = %b", $time,
               $realtime - t_rise, fast);
    t_rise = $realtime;
  end

  // input history; the first update after the hold instant settles x and starts the running mean
  always @(vip, vin) begin
    head = (head + 1) % HISTORY;
    hist_t[head] = $realtime;
    hist_u[head] = vip - vin;
    if (pending) begin
      pending = 1'b0;
      take_x(input_at(t_hold));
    end
    if (holding && $realtime > t_sum) begin
      m_sum += ((u_sum + hist_u[head]) / 2.0 - x) * ($realtime - t_sum);
      t_sum = $realtime;
      u_sum = hist_u[head];
    end
  end

  // hold edge: the input at the aperture instant, which can lie before the clk edge
  always @(negedge clk) begin
    if (en) begin
      mode = fast;
      if (aperture_ns[mode] > 0.0) #(aperture_ns[mode]);
      t_hold = $realtime + (aperture_ns[mode] < 0.0 ? aperture_ns[mode] : 0.0);
      pending = hist_t[head] < $realtime;
      take_x(input_at(t_hold));
      clock_error = clock_error || $realtime - t_rise < min_period(fast) / 2.0;
      holding = 1'b1;
    end
  end

  // output: follows the input in track, the held cubic in hold
  always @(vip, vin, en, fast, holding, e[0][0], valid) begin
    real held, d, m;
    offset = valid ? 0.0 : INVALID_V;
    if (!en) begin
      vop = 0.0;
      von = 0.0;
    end else if (holding) begin
      // the cubic holds only over the changes it was fitted to
      d = clip(hist_u[head] - x, d_max[mode]);
      m = clip((t_sum > t_hold) ? m_sum / (t_sum - t_hold) : 0.0, d_max[mode]);
      held = e[0][0] + e[0][1] * d + e[0][2] * d * d + e[0][3] * d * d * d
           + m * (e[1][0] + e[1][1] * d + e[1][2] * d * d)
           + m * m * (e[2][0] + e[2][1] * d) + m * m * m * e[3][0];
      settled = held;
      held += offset;
      vop = cm[mode] + held / 2.0;
      von = cm[mode] - held / 2.0;
    end else begin
      vop = cm[fast] + (vip - vin) / 2.0;
      von = cm[fast] - (vip - vin) / 2.0;
    end
  end

  always @(negedge en) begin
    p = 0.0;
    holding = 1'b0;
    t_ok = 1.0e30;
  end

endmodule
