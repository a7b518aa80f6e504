// Real-number model of the sampler. At each hold edge the model takes the differential input x at the
// aperture instant and adds named terms to it: gain error, which moves with the input's slope and its
// change in hold, the pedestal polynomial in x, settling from the previous held value and tracking lag
// in the input's slope. While it holds, the hold feedthrough of the input's change since the hold
// instant is added as well. model/extract.py fits every term per mode at one corner and writes them,
// with the wake and mode-change times, to the parameter file.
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
  // Input history is kept for this long. The model stops with an error if it is asked for an older
  // input, so a parameter file whose lag and aperture reach further back is refused when read.
  localparam real HISTORY_NS = 100.0;

  // terms per mode, index 1 fast and 0 slow
  real offset[2], gain_error[2], gain_vv[2], gain_dd[2], pedestal3[2], pedestal5[2];
  real feedthrough1[2], feedthrough_xxd[2], feedthrough3[2];
  real settling1[2], settling3[2], lag_xxv[2], lag3[2];
  real aperture_ns[2], lag_ns[2], d_max[2], v_max[2], cm[2], wake_ns[2], change_ns[2];

  real hist_t[$], hist_u[$];
  bit history_cut;

  real x, p, s, v;
  real t_rise, t_hold, t_ok;
  logic holding, held_mode, pending;
  int taken;
  event recheck;

  // named terms
  function real gain_term(input int m, input real x, input real d, input real v);
    return gain_error[m] * x + gain_vv[m] * x * v * v + gain_dd[m] * x * d * d;
  endfunction

  function real pedestal_term(input int m, input real x);
    return offset[m] + pedestal3[m] * x ** 3 + pedestal5[m] * x ** 5;
  endfunction

  function real feedthrough_term(input int m, input real x, input real d);
    return feedthrough1[m] * d + feedthrough_xxd[m] * x * x * d + feedthrough3[m] * d ** 3;
  endfunction

  function real settling_term(input int m, input real s);
    return settling1[m] * s + settling3[m] * s ** 3;
  endfunction

  function real lag_term(input int m, input real x, input real v);
    return lag_xxv[m] * x * x * v + lag3[m] * v ** 3;
  endfunction

  // The change terms hold only as far as the fit records reached; d and v are scaled down by one
  // factor, so that their ratio, and the balance of the terms fitted on them, stays as it was. A mode
  // without terms in v (slow) leaves v out, since its slow record reaches little slope.
  function real change_scale(input real change, input real reach, input real scale);
    real size;
    size = change < 0.0 ? -change : change;
    return size * scale > reach ? reach / size : scale;
  endfunction

  function real held_value(input int m, input real d);
    real k;
    k = change_scale(d, d_max[m], 1.0);
    if (lag_xxv[m] != 0.0 || lag3[m] != 0.0 || gain_vv[m] != 0.0) k = change_scale(v, v_max[m], k);
    return x + gain_term(m, x, k * d, k * v) + pedestal_term(m, x) + settling_term(m, s)
         + lag_term(m, x, k * v) + feedthrough_term(m, x, k * d);
  endfunction

  // input at time t, linear between updates
  function real input_at(input real t);
    int n;
    n = hist_t.size();
    if (n == 0) return 0.0;
    if (t < hist_t[0]) begin
      if (history_cut) begin
        $display("sampler_model: input at %0.3f ns asked for, history kept from %0.3f ns", t, hist_t[0]);
        $fatal(1);
      end
      return hist_u[0];
    end
    for (int k = n - 1; k >= 0; k--)
      if (hist_t[k] <= t)
        return k == n - 1 ? hist_u[k]
             : hist_u[k] + (hist_u[k + 1] - hist_u[k]) * (t - hist_t[k]) / (hist_t[k + 1] - hist_t[k]);
    return hist_u[0];
  endfunction

  function real min_period(input logic fast_mode);
    return fast_mode ? MIN_PERIOD_FAST_NS : MIN_PERIOD_SLOW_NS;
  endfunction

  task take_x(input real xv);
    x = xv;
    s = x - p;
    v = x - input_at(t_hold - lag_ns[held_mode]);
    taken++;
  endtask

  task drive_output();
    if (!en) begin
      vop = 0.0;
      von = 0.0;
    end else if (holding) begin
      settled = held_value(held_mode, vip - vin - x);
      vop = cm[held_mode] + (settled + (valid ? 0.0 : INVALID_V)) / 2.0;
      von = cm[held_mode] - (settled + (valid ? 0.0 : INVALID_V)) / 2.0;
    end else begin
      vop = cm[fast] + (vip - vin) / 2.0;
      von = cm[fast] - (vip - vin) / 2.0;
    end
  endtask

  // parameter file: "f.NAME value" (fast) and "s.NAME value" (slow) lines, # comments
  initial begin
    string path, name, line;
    real value;
    int fd, mi;
    logic [6:0] seen[2];
    seen[0] = '0;
    seen[1] = '0;
    for (int k = 0; k < 2; k++) begin
      offset[k] = 0.0;
      gain_error[k] = 0.0;
      gain_vv[k] = 0.0;
      gain_dd[k] = 0.0;
      pedestal3[k] = 0.0;
      pedestal5[k] = 0.0;
      feedthrough1[k] = 0.0;
      feedthrough_xxd[k] = 0.0;
      feedthrough3[k] = 0.0;
      settling1[k] = 0.0;
      settling3[k] = 0.0;
      lag_xxv[k] = 0.0;
      lag3[k] = 0.0;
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
      if ($sscanf(line, "%s %f", name, value) != 2 || name.len() < 3 || name.substr(1, 1) != "."
          || (name.substr(0, 0) != "f" && name.substr(0, 0) != "s")) begin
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
      else if (name == "v_max") begin v_max[mi] = value; seen[mi][5] = 1'b1; end
      else if (name == "lag_ns") begin lag_ns[mi] = value; seen[mi][6] = 1'b1; end
      else if (name == "offset") offset[mi] = value;
      else if (name == "gain_error") gain_error[mi] = value;
      else if (name == "gain_vv") gain_vv[mi] = value;
      else if (name == "gain_dd") gain_dd[mi] = value;
      else if (name == "pedestal3") pedestal3[mi] = value;
      else if (name == "pedestal5") pedestal5[mi] = value;
      else if (name == "feedthrough1") feedthrough1[mi] = value;
      else if (name == "feedthrough_xxd") feedthrough_xxd[mi] = value;
      else if (name == "feedthrough3") feedthrough3[mi] = value;
      else if (name == "settling1") settling1[mi] = value;
      else if (name == "settling3") settling3[mi] = value;
      else if (name == "lag_xxv") lag_xxv[mi] = value;
      else if (name == "lag3") lag3[mi] = value;
      else begin
        $display("sampler_model: unknown parameter %s in %s", name, path);
        $fatal(1);
      end
    end
    $fclose(fd);
    for (int k = 0; k < 2; k++) begin
      if (!(&seen[k])) begin
        $display("sampler_model: %s lacks one of aperture_ns, cm, wake_ns, change_ns, d_max, v_max, lag_ns for %s mode",
                 path, k ? "fast" : "slow");
        $fatal(1);
      end
      if (lag_ns[k] + (aperture_ns[k] < 0.0 ? -aperture_ns[k] : 0.0) > HISTORY_NS / 2.0
          || d_max[k] <= 0.0 || v_max[k] <= 0.0) begin
        $display("sampler_model: %s: %s mode's lag_ns, aperture_ns, d_max or v_max out of range", path,
                 k ? "fast" : "slow");
        $fatal(1);
      end
    end
  end

  initial begin
    history_cut = 1'b0;
    p = 0.0;
    x = 0.0;
    s = 0.0;
    v = 0.0;
    t_hold = 0.0;
    taken = 0;
    pending = 1'b0;
    holding = 1'b0;
    held_mode = 1'b0;
    valid = 1'b0;
    clock_error = 1'b0;
    t_rise = -1.0e9;
    t_ok = 1.0e30;
  end

  // Settled only after the wake time from en, and the mode-change time from any edge of fast. valid
  // falls at the edge itself, so the sample at the end of a hold in which fast changed is not valid.
  always @(posedge en) t_ok = $realtime + wake_ns[fast];
  always @(fast) begin
    if (en && $realtime + change_ns[fast] > t_ok) t_ok = $realtime + change_ns[fast];
    valid = 1'b0;
  end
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

  // input history by time; an update at the time of the last one replaces it
  always @(vip, vin) begin
    if (hist_t.size() > 0 && hist_t[hist_t.size() - 1] == $realtime) begin
      void'(hist_u.pop_back());
      void'(hist_t.pop_back());
    end
    hist_t.push_back($realtime);
    hist_u.push_back(vip - vin);
    while (hist_t.size() > 2 && hist_t[1] <= $realtime - HISTORY_NS) begin
      void'(hist_t.pop_front());
      void'(hist_u.pop_front());
      history_cut = 1'b1;
    end
    if (pending) begin
      pending = 1'b0;
      take_x(input_at(t_hold));
    end
    drive_output();
  end

  // hold edge: the input at the aperture instant, which can lie before the clk edge
  always @(negedge clk) begin
    if (en) begin
      held_mode = fast;
      if (aperture_ns[held_mode] > 0.0) #(aperture_ns[held_mode]);
      t_hold = $realtime + (aperture_ns[held_mode] < 0.0 ? aperture_ns[held_mode] : 0.0);
      pending = hist_t.size() == 0 || hist_t[hist_t.size() - 1] < $realtime;
      take_x(input_at(t_hold));
      clock_error = clock_error || $realtime - t_rise < min_period(fast) / 2.0;
      holding = 1'b1;
    end
  end

  // output: follows the input in track, the held value and its feedthrough in hold
  always @(en, fast, holding, taken, valid) drive_output();

  always @(negedge en) begin
    p = 0.0;
    holding = 1'b0;
    t_ok = 1.0e30;
  end

endmodule
