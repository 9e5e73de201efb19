`timescale 1s/1fs

module tb_spread;

  logic en = 1'b1, spread_pin = 1'b0;
  logic [4:0] trim;
  real vctrl = 0.55;
  logic pwm, clk, ready;
  logic [3:0] legs;
  real vtri;

  ricflat carrier (.en(en), .latch(1'b0), .trim(trim), .vctrl(vctrl), .legs(legs), .pwm(pwm), .clk(clk),
                   .ready(ready), .vtri(vtri));

  spread dut (.clk(clk), .ready(ready), .spread(spread_pin), .legs(legs));

  localparam int periods_per_step = 10;
  localparam int sync_stages = 2;
  localparam int turn_steps = 8;
  localparam int stop_limit = 80;
  localparam real mean_tolerance = 2e-3;
  localparam real clock_timeout = 20e-6;

  // profile states in order, from the rest state
  logic [3:0] profile[turn_steps] = '{4'b1100, 4'b1110, 4'b1111, 4'b0111, 4'b0011, 4'b0001, 4'b0000, 4'b1000};
  int profile_level[turn_steps] = '{2, 3, 4, 3, 2, 1, 0, 1};

  function automatic int position(input logic [3:0] state);
    for (int index = 0; index < turn_steps; index++)
      if (profile[index] === state)
        return index;
    return -1;
  endfunction

  function automatic logic [3:0] successor(input logic [3:0] state);
    return profile[(position(state) + 1) % turn_steps];
  endfunction

  // clk monitors
  real last_rise = 0, last_edge = 0;
  always @(posedge clk)
    last_rise = $realtime;
  always @(clk)
    last_edge = $realtime;

  // unknown legs once ready has risen
  bit ready_seen = 0;
  integer unknown_outputs = 0;
  always @(posedge ready)
    ready_seen = 1;
  always @(legs or clk)
    if (ready_seen && ^legs === 1'bx)
      unknown_outputs++;

  integer failures = 0;
  task automatic check(input string name, input bit pass, input string detail = "");
    if (!pass) begin
      failures++;
      $display("failed %s %s", name, detail);
    end
  endtask

  // the reset must never move near a clk rise
  always @(ready)
    if (ready_seen)
      check("ready_changes_while_clk_low", clk === 1'b0, $sformatf("at %.4g s", $realtime));

  // clk rises until legs next changes, each sampled half a period later
  task automatic next_change(input int limit, output int count, output logic [3:0] old_state,
                             output logic [3:0] new_state);
    old_state = legs;
    count = 0;
    do begin
      @(posedge clk);
      count++;
      @(negedge clk);
    end while (legs === old_state && count < limit);
    new_state = legs;
  endtask

  // one step of the running profile
  task automatic check_step(input string name, input int count, input logic [3:0] old_state,
                            input logic [3:0] new_state);
    // $countones of an expression miscounts in Icarus 13, of a variable it does not
    logic [3:0] changed = old_state ^ new_state;
    check({name, "_periods"}, count == periods_per_step, $sformatf("%0d periods at %b", count, old_state));
    check({name, "_one_leg"}, $countones(changed) == 1, $sformatf("%b to %b", old_state, new_state));
    check({name, "_order"}, position(old_state) >= 0 && new_state === successor(old_state),
          $sformatf("%b to %b", old_state, new_state));
    if (position(new_state) >= 0)
      check({name, "_level"}, $countones(new_state) == profile_level[position(new_state)], $sformatf("%b", new_state));
  endtask

  // a start from rest takes the synchroniser and then a whole step
  task automatic check_start(input string name, input int count, input logic [3:0] old_state,
                             input logic [3:0] new_state);
    check({name, "_from_rest"}, old_state === profile[0], $sformatf("%b", old_state));
    check({name, "_whole_step"}, count == sync_stages + periods_per_step, $sformatf("%0d periods", count));
    check({name, "_first_state"}, new_state === profile[1], $sformatf("%b", new_state));
  endtask

  task automatic hold_check(input string name, input int periods);
    int count;
    logic [3:0] old_state, new_state;
    next_change(periods, count, old_state, new_state);
    check(name, old_state === profile[0] && new_state === profile[0], $sformatf("%b to %b", old_state, new_state));
  endtask

  initial begin
    int count, total, level_sum;
    logic [3:0] old_state, new_state;
    real spread_low_period, start, mean_period, mean_level;

    fork
      forever begin
        #(clock_timeout);
        if ($realtime - last_edge > clock_timeout)
          $fatal(1, "tb_spread: no clk edge for %g s", clock_timeout);
      end
    join_none

    // power-up with en high
    // trim is set a picosecond in, from the parameters that the model has read at time 0, so the model's ready
    // falls from unknown once the logic waits on it
    #1e-12 trim = carrier.trim_code;
    @(posedge ready);
    #1e-9;
    check("reset_state", legs === profile[0], $sformatf("%b", legs));

    // spread low
    hold_check("spread_low_holds_rest", 20);
    @(posedge clk);
    start = $realtime;
    repeat (turn_steps * periods_per_step) @(posedge clk);
    spread_low_period = ($realtime - start) / (turn_steps * periods_per_step);
    check("spread_low_at_rest", legs === profile[0], $sformatf("%b", legs));

    // profile over two turns, from rest
    @(negedge clk);
    spread_pin = 1'b1;
    next_change(3 * periods_per_step, count, old_state, new_state);
    check_start("start", count, old_state, new_state);
    start = last_rise;
    total = 0;
    level_sum = 0;
    repeat (2 * turn_steps) begin
      next_change(3 * periods_per_step, count, old_state, new_state);
      check_step("profile", count, old_state, new_state);
      total += count;
      level_sum += count * $countones(old_state);
    end
    mean_period = (last_rise - start) / total;
    mean_level = real'(level_sum) / total;
    $display("spread_low_period_s = %.7e", spread_low_period);
    $display("spread_high_mean_period_s = %.7e", mean_period);
    check("turn_periods", total == 2 * turn_steps * periods_per_step, $sformatf("%0d periods", total));
    check("mean_level", level_sum == 2 * total, $sformatf("%.4f", mean_level));
    check("mean_period", (mean_period > spread_low_period ? mean_period - spread_low_period
                          : spread_low_period - mean_period) <= mean_tolerance * spread_low_period,
          $sformatf("%.7e against %.7e", mean_period, spread_low_period));

    // spread falling just new_state the first step, the longest run-out
    while (legs !== profile[1]) begin
      next_change(3 * periods_per_step, count, old_state, new_state);
      check_step("before_fall", count, old_state, new_state);
    end
    spread_pin = 1'b0;
    total = 0;
    do begin
      next_change(3 * periods_per_step, count, old_state, new_state);
      check_step("run_out", count, old_state, new_state);
      total += count;
    end while (legs !== profile[0] && total <= stop_limit);
    check("run_out_within_limit", legs === profile[0] && total <= stop_limit, $sformatf("%0d periods", total));
    hold_check("run_out_stops", 3 * periods_per_step);

    // spread dropped two periods new_state rest, then raised again
    @(negedge clk);
    spread_pin = 1'b1;
    next_change(3 * periods_per_step, count, old_state, new_state);
    check_start("restart", count, old_state, new_state);
    while (legs !== profile[0]) begin
      next_change(3 * periods_per_step, count, old_state, new_state);
      check_step("to_rest", count, old_state, new_state);
    end
    repeat (2) @(negedge clk);
    spread_pin = 1'b0;
    repeat (4) @(negedge clk);
    spread_pin = 1'b1;
    next_change(3 * periods_per_step, count, old_state, new_state);
    check_start("toggle", count, old_state, new_state);

    // each illegal state, with spread high and low
    for (int low = 0; low < 2; low++) begin
      spread_pin = !low;
      for (int state = 0; state < 16; state++)
        if (position(state) < 0) begin
          @(negedge clk);
          force dut.legs = state;
          #1e-9 release dut.legs;
          @(negedge clk);
          check("illegal_recovery", legs === profile[0], $sformatf("%b to %b, spread %b", state[3:0], legs,
                                                                   spread_pin));
        end
    end

    // a short en low pulse new_state a clk rise is not seen, the profile runs on
    @(negedge clk);
    spread_pin = 1'b1;
    repeat (2 * periods_per_step) @(negedge clk);
    next_change(3 * periods_per_step, count, old_state, new_state);
    fork
      begin
        repeat (3) @(posedge clk);
        #(0.2 * spread_low_period) en = 1'b0;
        #(0.1 * spread_low_period) en = 1'b1;
        check("short_en_low_ready_held", ready === 1'b1);
      end
      next_change(3 * periods_per_step, count, old_state, new_state);
    join
    check_step("short_en_low", count, old_state, new_state);

    // a longer one spans a clk fall, resets the logic and restarts it whole
    while (legs === profile[0] || legs === profile[1])
      @(negedge clk);
    @(posedge clk);
    #(0.2 * spread_low_period) en = 1'b0;
    @(negedge ready);
    #1e-9;
    check("en_low_reset", legs === profile[0], $sformatf("%b", legs));
    #(0.5 * spread_low_period) en = 1'b1;
    @(posedge ready);
    #1e-9;
    check("en_low_reset_held", legs === profile[0], $sformatf("%b", legs));
    next_change(3 * periods_per_step, count, old_state, new_state);
    check_start("wake", count, old_state, new_state);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures == 0 && unknown_outputs == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish(0);
  end

endmodule
