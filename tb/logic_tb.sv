// Self-checking testbench of seq around the sampler's model, with random en bursts and mode changes
`timescale 1ns / 1ps

module logic_tb;

  localparam real CM = 1.0;
  localparam real FULL_SCALE = 0.9;
  localparam real LIMIT = 1.76e-3;
  localparam real HALF_FAST = 31.25;
  localparam real HALF_SLOW = 250.0;

  // cases: COUNTED goes into failures, the others are listed misses
  localparam int COUNTED = 0;
  localparam int EN_HIGH = 1;
  localparam int FAST_CLOCK = 2;
  localparam int FAST_PULSE = 3;
  localparam int CASES = 4;

  // ok's rise after en, above vok_tr's en_on_ns over the four corners (61 ns at worst); ok falls with
  // vdda, so the analog side is taken to fail when ok falls (the transistors' vdda_dip bench covers the
  // time between)
  localparam real OK_RISE_NS = 80.0;

  real vip = CM, vin = CM;
  logic clk = 1'b0, en = 1'b0, fast = 1'b0, vdda_up = 1'b1;
  real vop, von, settled;
  logic valid, clock_error, ready, ok, mode, analog_on;

  // the model is the analog macro: it runs on seq's mode, and vdda's absence acts on it as power-down
  assign analog_on = en && vdda_up;
  assign #(OK_RISE_NS, 0) ok = analog_on;

  sampler_model model (
      .vip(vip), .vin(vin), .clk(clk), .en(analog_on), .fast(mode),
      .vop(vop), .von(von), .valid(valid), .settled(settled), .clock_error(clock_error)
  );

  seq dut (.clk(clk), .en(en), .fast(fast), .ok(ok), .mode(mode), .ready(ready));

  integer seed = 1, bursts = 40, trials = 8;
  integer stim_state, input_state;
  string summary_path;

  int scenario = COUNTED;
  int checked = 0, checked_fast = 0, checked_slow = 0, failed_checks = 0, ready_in_power_down = 0, failures = 0;
  int listed_checked[CASES], listed_failed[CASES], listed_trials[CASES], listed_hit[CASES];
  bit trial_hit;
  int too_fast_samples = 0, too_fast_valid = 0, too_fast_windows = 0, flagged_windows = 0;
  bit window_flagged;
  int false_flags = 0;
  bit rule_power_up = 0;
  int rule_power_ups = 0, rule_checked = 0, rule_failed = 0;
  int wakes = 0, wakes_checked = 0, changes = 0, changes_checked = 0, dips = 0, dips_checked = 0;
  bit await_wake = 0, await_change = 0, await_dip = 0;
  real t_wake, t_change, t_dip;
  real first_after_wake[2], first_after_change[2], first_after_dip;

  // random numbers
  function real stim(input real low, input real high);
    stim = low + (high - low) * ($unsigned($random(stim_state)) / 4294967296.0);
  endfunction

  function real stim_input(input real low, input real high);
    stim_input = low + (high - low) * ($unsigned($random(input_state)) / 4294967296.0);
  endfunction

  // Stimulus edges land 7 ps past a 10 ps grid, while clk edges, sample instants and the model's
  // aperture instants sit on it and input steps 5 ps past it, so no two of them share a time step.
  function real aligned(input real t);
    aligned = $floor(t * 100.0) / 100.0 + 0.007;
  endfunction

  task wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  task wait_for(input real low, input real high);
    wait_until(aligned($realtime + stim(low, high)));
  endtask

  // clock: the period is taken at each rise, so a change of speed is glitch-free
  real half_request = HALF_SLOW;
  real half_now = HALF_SLOW;
  event rise;

  initial begin
    #1.0;
    forever begin
      half_now = half_request;
      clk = 1'b1;
      ->rise;
      #(half_now);
      clk = 1'b0;
      #(half_now - 0.5);
      sample();
      #0.5;
    end
  end

  task wait_rises(input int n);
    repeat (n) @(rise);
  endtask

  // input: random DC levels and slow tones, changed in the gaps and bursts alike
  initial begin
    real level, amplitude, freq, phase, change_at, diff;
    bit tone;
    #0.125;
    forever begin
      tone = stim_input(0.0, 1.0) < 0.5;
      amplitude = tone ? stim_input(0.05, FULL_SCALE) : 0.0;
      level = stim_input(-(FULL_SCALE - amplitude), FULL_SCALE - amplitude);
      freq = stim_input(10.0e3, 200.0e3);
      phase = stim_input(0.0, 6.283185307);
      change_at = $realtime + stim_input(500.0, 8000.0);
      while ($realtime < change_at) begin
        diff = level + amplitude * $sin(6.283185307 * freq * $realtime * 1.0e-9 + phase);
        vip = CM + diff / 2.0;
        vin = CM - diff / 2.0;
        #5.0;
      end
    end
  end

  // check at the sample instant, 0.5 ns before the clk rise
  task sample();
    bit good, too_fast;
    real error;
    error = (vop - von) - settled;
    good = ready === 1'b1 && valid === 1'b1 && error <= LIMIT && error >= -LIMIT;

    too_fast = en === 1'b1 && fast === 1'b0 && half_now < HALF_SLOW;
    if (too_fast) begin
      too_fast_samples++;
      if (clock_error === 1'b1) window_flagged = 1;
      if (valid !== 1'b0) begin
        too_fast_valid++;
        report("model marked a too-fast sample valid", error);
      end
    end

    if (en !== 1'b1) begin
      if (ready !== 1'b0 && scenario == COUNTED) begin
        ready_in_power_down++;
        report("ready not low with en low", error);
      end
    end else if (ready !== 1'b0) begin
      if (scenario == COUNTED) begin
        checked++;
        if (fast) checked_fast++;
        else checked_slow++;
        if (rule_power_up) rule_checked++;
        if (!good) begin
          failed_checks++;
          if (rule_power_up) rule_failed++;
          report("failed check", error);
        end
        if (await_wake) begin
          wakes_checked++;
          await_wake = 0;
          if ($realtime - t_wake < first_after_wake[fast]) first_after_wake[fast] = $realtime - t_wake;
        end
        if (await_change) begin
          changes_checked++;
          await_change = 0;
          if ($realtime - t_change < first_after_change[fast])
            first_after_change[fast] = $realtime - t_change;
        end
        if (await_dip) begin
          dips_checked++;
          await_dip = 0;
          if ($realtime - t_dip < first_after_dip) first_after_dip = $realtime - t_dip;
        end
      end else begin
        listed_checked[scenario]++;
        if (!good) begin
          listed_failed[scenario]++;
          trial_hit = 1;
        end
      end
    end
  endtask

  int reports = 0;
  task report(input string what, input real error);
    reports++;
    if (reports <= 20)
      $display("logic_tb: %0.3f ns %s: ready %b valid %b clock_error %b fast %b error %0.3f mV",
               $realtime, what, ready, valid, clock_error, fast, error * 1.0e3);
  endtask

  // While mode still lags a rise of the fast pin, the clock may already run at 16 MHz on the slow range:
  // those samples are invalid and ready is low, so only a flag with mode equal to the pin is false.
  always @(posedge clock_error)
    if (scenario != FAST_CLOCK && mode == fast) begin
      false_flags++;
      $display("logic_tb: %0.3f ns clock_error with the clock rule kept", $realtime);
    end

  // power-up: seq's registers start anywhere while vddd ramps
  logic [1:0] random_on_sync, random_fast_sync;
  logic random_mode, random_held, random_done;
  logic [31:0] random_count;

  task scramble();
    random_on_sync = $random(stim_state);
    random_fast_sync = $random(stim_state);
    random_mode = $random(stim_state);
    random_held = $random(stim_state);
    random_done = $random(stim_state);
    random_count = $random(stim_state);
    force dut.on_sync = random_on_sync;
    force dut.fast_sync = random_fast_sync;
    force dut.mode_reg = random_mode;
    force dut.held = random_held;
    force dut.done = random_done;
    force dut.count = random_count;
    #0.001;
    release dut.on_sync;
    release dut.fast_sync;
    release dut.mode_reg;
    release dut.held;
    release dut.done;
    release dut.count;
  endtask

  // en edges
  task enable();
    wait_until(aligned($realtime));
    en = 1'b1;
    if (scenario == COUNTED) begin
      wakes++;
      await_wake = 1;
      await_change = 0;
      t_wake = $realtime;
    end
  endtask

  task disable_en();
    wait_until(aligned($realtime));
    en = 1'b0;
    await_wake = 0;
    await_change = 0;
    await_dip = 0;
  endtask

  // vdda collapses with en high and returns: seq must wait for a whole wake after ok rises again
  task vdda_dip(input real low, input real high);
    wait_until(aligned($realtime));
    vdda_up = 1'b0;
    await_wake = 0;
    await_change = 0;
    await_dip = 0;
    wait_for(low, high);
    vdda_up = 1'b1;
    if (en && scenario == COUNTED) begin
      dips++;
      await_dip = 1;
      t_dip = $realtime;
    end
  endtask

  // mode change under the clock rule: fast rises before the clock speeds up and falls only after
  // the clock runs at 2 MHz
  task set_fast(input logic value);
    wait_until(aligned($realtime));
    fast = value;
    if (en && scenario == COUNTED) begin
      changes++;
      await_change = 1;
      await_wake = 0;
      t_change = $realtime;
    end
  endtask

  task change_mode();
    if (!fast) begin
      set_fast(1'b1);
      wait_for(0.0, 1500.0);
      half_request = HALF_FAST;
      do @(rise); while (half_now != HALF_FAST);
    end else begin
      half_request = HALF_SLOW;
      do @(rise); while (half_now != HALF_SLOW);
      wait_for(1.0, 1000.0);
      set_fast(1'b0);
    end
  endtask

  task gap();
    disable_en();
    wait_for(100.0, 2500.0);
    if (stim(0.0, 1.0) < 0.3) change_mode();
    wait_for(0.0, 2500.0);
  endtask

  task random_burst();
    int n;
    enable();
    if (stim(0.0, 1.0) < 0.25) begin
      wait_for(50.0, 3000.0);
    end else begin
      n = $unsigned($random(stim_state)) % 4;
      repeat (n) begin
        wait_for(4000.0, 15000.0);
        if (stim(0.0, 1.0) < 0.25) vdda_dip(10.0, 3000.0);
        else change_mode();
      end
      wait_for(4000.0, 15000.0);
    end
    gap();
  endtask

  task begin_trial(input int which);
    scenario = which;
    trial_hit = 0;
  endtask

  task end_trial();
    if (scenario != COUNTED) begin
      listed_trials[scenario]++;
      if (trial_hit) listed_hit[scenario]++;
    end
    scenario = COUNTED;
  endtask

  // slow burst, long enough for ready
  task slow_burst_until_ready();
    if (fast) change_mode();
    enable();
    wait_for(3000.0, 4000.0);
  endtask

  task write_summary(input integer fd);
    $fdisplay(fd, "logic_tb: seed %0d, %0d random bursts, %0.1f us simulated", seed, bursts,
              $realtime / 1000.0);
    $fdisplay(fd, "checked %0d samples with ready high (%0d fast, %0d slow)", checked, checked_fast,
              checked_slow);
    $fdisplay(fd, "wakes %0d, first sample after the wake checked in %0d", wakes, wakes_checked);
    $fdisplay(fd, "mode changes %0d, first sample after the change checked in %0d", changes,
              changes_checked);
    $fdisplay(fd, "vdda dips with en high %0d, first sample after vdda's return checked in %0d", dips,
              dips_checked);
    $fdisplay(fd, "earliest checked sample after en rises: %0.1f ns fast, %0.1f ns slow",
              first_after_wake[1], first_after_wake[0]);
    $fdisplay(fd, "earliest checked sample after a mode change: %0.1f ns to fast, %0.1f ns to slow",
              first_after_change[1], first_after_change[0]);
    $fdisplay(fd, "earliest checked sample after vdda's return: %0.1f ns", first_after_dip);
    $fdisplay(fd, "power-ups with en low for two clk periods: %0d, %0d checks, %0d failed", rule_power_ups,
              rule_checked, rule_failed);
    $fdisplay(fd, "clock rule broken: %0d windows, %0d flagged by clock_error, %0d too-fast samples, %0d of them marked valid",
              too_fast_windows, flagged_windows, too_fast_samples, too_fast_valid);
    $fdisplay(fd, "listed miss (a) en high while vddd ramps: %0d of %0d power-ups with a failed check, %0d of %0d checks failed",
              listed_hit[EN_HIGH], listed_trials[EN_HIGH], listed_failed[EN_HIGH], listed_checked[EN_HIGH]);
    $fdisplay(fd, "listed miss (b) clk at 16 MHz before fast: %0d of %0d windows with a failed check, %0d of %0d checks failed",
              listed_hit[FAST_CLOCK], listed_trials[FAST_CLOCK], listed_failed[FAST_CLOCK],
              listed_checked[FAST_CLOCK]);
    $fdisplay(fd, "listed miss (c) fast pulse shorter than two clk periods: %0d of %0d pulses with a failed check, %0d of %0d checks failed",
              listed_hit[FAST_PULSE], listed_trials[FAST_PULSE], listed_failed[FAST_PULSE],
              listed_checked[FAST_PULSE]);
    $fdisplay(fd, "counted: %0d failed checks, %0d samples with ready up in power-down, %0d too-fast samples marked valid, %0d windows without clock_error, %0d clock_error with the rule kept",
              failed_checks, ready_in_power_down, too_fast_valid, too_fast_windows - flagged_windows, false_flags);
    $fdisplay(fd, "failures = %0d", failures);
  endtask

  initial begin
    integer fd;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("bursts=%d", bursts));
    void'($value$plusargs("trials=%d", trials));
    stim_state = seed;
    input_state = seed + 1000003;
    foreach (listed_checked[i]) begin
      listed_checked[i] = 0;
      listed_failed[i] = 0;
      listed_trials[i] = 0;
      listed_hit[i] = 0;
    end
    first_after_wake[0] = 1.0e9;
    first_after_wake[1] = 1.0e9;
    first_after_change[0] = 1.0e9;
    first_after_change[1] = 1.0e9;
    first_after_dip = 1.0e9;

    // power-up with en low, the datasheet's rule: at least two clk periods before en rises
    fast = stim(0.0, 1.0) < 0.5;
    half_request = fast ? HALF_FAST : HALF_SLOW;
    #0.007;
    rule_power_up = 1;
    rule_power_ups++;
    scramble();
    wait_rises(2);
    wait_for(1.0, 2000.0);
    random_burst();
    rule_power_up = 0;

    repeat (bursts) random_burst();

    // more power-ups with en low: vddd ramps with en low, en rises two periods later
    repeat (trials) begin
      rule_power_up = 1;
      rule_power_ups++;
      scramble();
      wait_rises(2);
      wait_for(1.0, 500.0);
      enable();
      wait_for(6000.0, 8000.0);
      gap();
      rule_power_up = 0;
    end

    // en glitches
    repeat (trials) begin
      enable();
      wait_for(3000.0, 6000.0);
      disable_en();
      wait_for(2.0, 50.0);
      enable();
      wait_for(4000.0, 6000.0);
      gap();
    end

    // listed (a): vddd ramps with en high, so seq starts anywhere with en already high
    repeat (trials) begin
      begin_trial(EN_HIGH);
      enable();
      scramble();
      wait_for(6000.0, 8000.0);
      disable_en();
      end_trial();
      gap();
    end

    // listed (b): the clock speeds up to 16 MHz while fast is still low
    repeat (trials / 4 > 0 ? trials / 4 : 1) begin
      slow_burst_until_ready();
      begin_trial(FAST_CLOCK);
      too_fast_windows++;
      window_flagged = 0;
      half_request = HALF_FAST;
      wait_rises(20);
      disable_en();
      if (window_flagged) flagged_windows++;
      end_trial();
      half_request = HALF_SLOW;
      gap();
    end

    // listed (c): fast pulses shorter than the synchroniser's two periods, between two clk rises or
    // across one
    for (int i = 0; i < trials; i++) begin
      slow_burst_until_ready();
      @(rise);
      if (i % 2) wait_for(480.0, 495.0);
      else wait_for(50.0, 200.0);
      begin_trial(FAST_PULSE);
      fast = 1'b1;
      wait_for(25.0, 40.0);
      fast = 1'b0;
      wait_for(4000.0, 6000.0);
      disable_en();
      end_trial();
      gap();
    end

    // too-fast samples marked valid and windows without clock_error are the model's misses and count
    failures = failed_checks + ready_in_power_down + too_fast_valid + (too_fast_windows - flagged_windows) + false_flags;

    write_summary(1);
    if ($value$plusargs("summary=%s", summary_path)) begin
      fd = $fopen(summary_path, "w");
      if (fd == 0) begin
        $display("logic_tb: cannot write %s", summary_path);
        $fatal(1);
      end
      write_summary(fd);
      $fclose(fd);
    end
    if (checked == 0) begin
      $display("logic_tb: no sample was checked");
      $fatal(1);
    end
    $finish;
  end

endmodule
