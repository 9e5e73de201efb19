`timescale 1s/1fs

module tb_ricflat;

  logic en = 1'b0, latch = 1'b0;
  logic [4:0] trim;
  real vctrl = 0;
  logic pwm, clk;
  real vtri;

  ricflat dut (.en(en), .latch(latch), .trim(trim), .vctrl(vctrl), .legs(4'b1100), .pwm(pwm), .clk(clk), .ready(),
               .vtri(vtri));

  // parameter file, read here on its own
  real capacitance, threshold_high, threshold_low, delay_high, delay_low, fixed_units;
  real delay_ratio, delay_high_at_ratio, delay_low_at_ratio;
  integer untrimmed_code, trim_code;
  real source_voltage[$], charge_current[$], discharge_current[$];
  real control_voltage[$], offset[$], rise_delay[$], fall_delay[$];

  task automatic read_parameters(input string path);
    integer file, rows, count;
    string line, key, word;
    real value, column_1, column_2, column_3, column_4;
    bit [12:0] found = 0;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tb_ricflat: cannot open %s", path);
    while ($fgets(line, file)) begin
      key = "";
      count = $sscanf(line, "%s %f", key, value);
      if (count < 1 || key.substr(0, 0) == "#")
        continue;
      if (count != 2)
        $fatal(1, "tb_ricflat: %s: no number after %s", path, key);

      if (key == "sources" || key == "comparator") begin
        rows = value;
        while (rows > 0 && $fgets(line, file)) begin
          word = "";
          if ($sscanf(line, "%s", word) < 1 || word.substr(0, 0) == "#")
            continue;
          count = $sscanf(line, "%f %f %f %f", column_1, column_2, column_3, column_4);
          if (key == "sources" && count == 3) begin
            source_voltage.push_back(column_1);
            charge_current.push_back(column_2);
            discharge_current.push_back(column_3);
          end else if (key == "comparator" && count == 4) begin
            control_voltage.push_back(column_1);
            offset.push_back(column_2);
            rise_delay.push_back(column_3);
            fall_delay.push_back(column_4);
          end else
            $fatal(1, "tb_ricflat: %s: bad row in table %s", path, key);
          rows--;
        end
        if (rows > 0)
          $fatal(1, "tb_ricflat: %s: table %s is short", path, key);
        found[key == "sources" ? 8 : 9] = 1;
      end
      else if (key == "capacitance_f") begin capacitance = value; found[0] = 1; end
      else if (key == "threshold_high_v") begin threshold_high = value; found[1] = 1; end
      else if (key == "threshold_low_v") begin threshold_low = value; found[2] = 1; end
      else if (key == "delay_high_s") begin delay_high = value; found[3] = 1; end
      else if (key == "delay_low_s") begin delay_low = value; found[4] = 1; end
      else if (key == "fixed_units") begin fixed_units = value; found[5] = 1; end
      else if (key == "untrimmed_code") begin untrimmed_code = value; found[6] = 1; end
      else if (key == "trim_code") begin trim_code = value; found[7] = 1; end
      else if (key == "delay_ratio") begin delay_ratio = value; found[10] = 1; end
      else if (key == "delay_high_at_ratio_s") begin delay_high_at_ratio = value; found[11] = 1; end
      else if (key == "delay_low_at_ratio_s") begin delay_low_at_ratio = value; found[12] = 1; end
      else $fatal(1, "tb_ricflat: %s: unknown key %s", path, key);
    end
    $fclose(file);
    if (found != '1)
      $fatal(1, "tb_ricflat: %s: keys missing, found mask %b", path, found);
  endtask

  // linear interpolation, held at the ends
  function automatic real source_current(input real v, input bit charge);
    int last = source_voltage.size() - 1;
    int row = 0;
    real fraction;
    if (v <= source_voltage[0])
      return charge ? charge_current[0] : discharge_current[0];
    if (v >= source_voltage[last])
      return charge ? charge_current[last] : discharge_current[last];
    while (v > source_voltage[row + 1])
      row++;
    fraction = (v - source_voltage[row]) / (source_voltage[row + 1] - source_voltage[row]);
    if (charge)
      return charge_current[row] + fraction * (charge_current[row + 1] - charge_current[row]);
    return discharge_current[row] + fraction * (discharge_current[row + 1] - discharge_current[row]);
  endfunction

  function automatic real comparator_value(input real v, input int column);
    int last = control_voltage.size() - 1;
    int row = 0;
    real fraction, low, high;
    if (last > 0 && v > control_voltage[0]) begin
      while (row < last - 1 && v > control_voltage[row + 1])
        row++;
      fraction = (v - control_voltage[row]) / (control_voltage[row + 1] - control_voltage[row]);
      if (fraction > 1)
        fraction = 1;
    end else
      fraction = 0;
    case (column)
      0: begin low = offset[row]; high = last > 0 ? offset[row + 1] : low; end
      1: begin low = rise_delay[row]; high = last > 0 ? rise_delay[row + 1] : low; end
      default: begin low = fall_delay[row]; high = last > 0 ? fall_delay[row + 1] : low; end
    endcase
    return low + fraction * (high - low);
  endfunction

  // C (charge_weight / I_ch + discharge_weight / I_dis), trapezoid over the table rows
  function automatic real integrand(input real v, input real charge_weight, input real discharge_weight);
    return capacitance * (charge_weight / source_current(v, 1) + discharge_weight / source_current(v, 0));
  endfunction

  function automatic real ramp_time(input real low, input real high, input real charge_weight,
                                    input real discharge_weight);
    real x, f, previous_x, previous_f, sum;
    if (high < low)
      return -ramp_time(high, low, charge_weight, discharge_weight);
    previous_x = low;
    previous_f = integrand(low, charge_weight, discharge_weight);
    sum = 0;
    foreach (source_voltage[row])
      if (source_voltage[row] > low && source_voltage[row] < high) begin
        x = source_voltage[row];
        f = integrand(x, charge_weight, discharge_weight);
        sum += (x - previous_x) * (f + previous_f) / 2;
        previous_x = x;
        previous_f = f;
      end
    f = integrand(high, charge_weight, discharge_weight);
    return sum + (high - previous_x) * (f + previous_f) / 2;
  endfunction

  function automatic real trim_ratio(input int code);
    return (fixed_units + code) / (fixed_units + untrimmed_code);
  endfunction

  // delay at a code, on the line through the two delays that the file gives against the trim current
  function automatic real delay_at(input int code, input real untrimmed, input real at_ratio);
    real delay = untrimmed + (at_ratio - untrimmed) * (trim_ratio(code) - 1) / (delay_ratio - 1);
    return delay < 0 ? 0 : delay;
  endfunction

  function automatic real expected_period(input int code);
    real high = delay_at(code, delay_high, delay_high_at_ratio), low = delay_at(code, delay_low, delay_low_at_ratio);
    return ramp_time(threshold_low, threshold_high, 1, 1) / trim_ratio(code)
           + high * (1 + source_current(threshold_high, 1) / source_current(threshold_high, 0))
           + low * (1 + source_current(threshold_low, 0) / source_current(threshold_low, 1));
  endfunction

  function automatic real expected_charge_time(input int code);
    real high = delay_at(code, delay_high, delay_high_at_ratio), low = delay_at(code, delay_low, delay_low_at_ratio);
    return ramp_time(threshold_low, threshold_high, 1, 0) / trim_ratio(code)
           + high + low * source_current(threshold_low, 0) / source_current(threshold_low, 1);
  endfunction

  // time below the trip, down and back up, with its edges moved by the comparator delays
  function automatic real expected_duty(input real control, input real minimum, input real period);
    real trip = control + comparator_value(control, 0);
    return 100 * (ramp_time(minimum, trip, 1, 1) + comparator_value(control, 2) - comparator_value(control, 1))
           / period;
  endfunction

  // output monitors
  real pwm_high_total = 0, pwm_edge_time = 0;
  always @(pwm) begin
    if (pwm === 1'b0)
      pwm_high_total += $realtime - pwm_edge_time;
    pwm_edge_time = $realtime;
  end

  function automatic real pwm_high_until(input real now);
    return pwm_high_total + (pwm === 1'b1 ? now - pwm_edge_time : 0);
  endfunction

  bit tracking = 0;
  real vtri_min, vtri_max;
  always @(vtri)
    if (tracking) begin
      if (vtri < vtri_min)
        vtri_min = vtri;
      if (vtri > vtri_max)
        vtri_max = vtri;
    end

  bit watching = 0;
  integer unknown_count = 0;
  // $isunknown on the concatenation gives false hits in Icarus 13, the reduction xor does not
  always @(clk or pwm)
    if (watching && ^{clk, pwm} === 1'bx)
      unknown_count++;

  real last_clock_edge = 0;
  always @(clk)
    last_clock_edge = $realtime;

  // measurements
  task automatic measure_clock(input int periods, output real period, output real high);
    real start, rise;
    @(posedge clk);
    start = $realtime;
    rise = start;
    high = 0;
    repeat (periods) begin
      @(negedge clk);
      high += $realtime - rise;
      @(posedge clk);
      rise = $realtime;
    end
    period = ($realtime - start) / periods;
    high /= periods;
  endtask

  task automatic measure_duty(input int periods, output real duty);
    real start, high_start;
    @(posedge clk);
    start = $realtime;
    high_start = pwm_high_until(start);
    repeat (periods) @(posedge clk);
    duty = 100 * (pwm_high_until($realtime) - high_start) / ($realtime - start);
  endtask

  // pwm edges between consecutive clk rises
  integer edges_now = 0;
  always @(pwm)
    edges_now++;

  task automatic count_edges(input int periods, output int fewest, output int most);
    @(posedge clk);
    fewest = 1000;
    most = 0;
    repeat (periods) begin
      edges_now = 0;
      @(posedge clk);
      if (edges_now < fewest)
        fewest = edges_now;
      if (edges_now > most)
        most = edges_now;
    end
  endtask

  // comparator chatter as a shared ground gives it: once a period, just after pwm falls, vctrl is lifted above the
  // ramp for 50 ns
  bit chatter = 0, chatter_armed = 0;
  always @(posedge clk)
    chatter_armed = chatter;
  always @(negedge pwm)
    if (chatter_armed) begin
      real saved;
      chatter_armed = 0;
      saved = vctrl;
      #5e-9 vctrl = vtri + 0.02;
      #50e-9 vctrl = saved;
    end

  // clk falls counted from en rising until pwm first rises
  integer falls_since_wake = 0;
  always @(negedge clk)
    falls_since_wake++;

  string duty_names[3] = '{"duty_quarter", "duty_mid", "duty_three_quarter"};

  integer failures = 0;
  task automatic check(input string name, input real measured, input real expected, input real tolerance);
    bit pass = (measured > expected ? measured - expected : expected - measured) <= tolerance;
    if (!pass)
      failures++;
    $display("check %s %.7g %.7g %s", name, measured, expected, pass ? "pass" : "FAIL");
  endtask

  localparam int measured_periods = 4;
  localparam int sweep_periods = 3;
  localparam real frequency_tolerance = 1e-3;
  localparam real duty_tolerance = 0.2;

  initial begin
    string path;
    real period, high, untrimmed_period, duty, span;
    real duty_points[3];
    real latched_duty, pulse_start, off_start, wake_start;
    int fewest, most;
    integer sweep_from, sweep_to, sweep_step;

    if (!$value$plusargs("ricflat_parameters=%s", path))
      $fatal(1, "tb_ricflat: no parameter file, give +ricflat_parameters=PATH");
    read_parameters(path);
    untrimmed_period = expected_period(untrimmed_code);

    // a model without clk edges would otherwise keep the run going forever
    fork
      forever begin
        #(20 * untrimmed_period);
        if ($realtime - last_clock_edge > 20 * untrimmed_period)
          $fatal(1, "tb_ricflat: no clk edge for 20 expected periods");
      end
    join_none

    // untrimmed frequency, from power-up with en rising
    trim = untrimmed_code;
    #1e-12;
    en = 1'b1;
    watching = 1;
    if (^{clk, pwm} === 1'bx)
      unknown_count++;
    repeat (2) @(posedge clk);
    measure_clock(measured_periods, period, high);
    $display("frequency_untrimmed_hz = %.7e", 1 / period);
    check("frequency_untrimmed", 1 / period, 1 / untrimmed_period, frequency_tolerance / untrimmed_period);
    check("charge_time_untrimmed", high, expected_charge_time(untrimmed_code), frequency_tolerance * untrimmed_period);

    // trimmed frequency
    trim = trim_code;
    repeat (2) @(posedge clk);
    measure_clock(measured_periods, period, high);
    $display("frequency_trimmed_hz = %.7e", 1 / period);
    check("frequency_trimmed", 1 / period, 1 / expected_period(trim_code),
          frequency_tolerance / expected_period(trim_code));

    // ramp peaks
    trim = untrimmed_code;
    repeat (2) @(posedge clk);
    vtri_min = vtri;
    vtri_max = vtri;
    tracking = 1;
    repeat (2) @(posedge clk);
    tracking = 0;
    span = vtri_max - vtri_min;
    $display("vtri_min_v = %.7e", vtri_min);
    $display("vtri_max_v = %.7e", vtri_max);

    // duty at a quarter, half and three quarters of the span
    for (int point = 0; point < 3; point++) begin
      vctrl = vtri_min + (point + 1) * 0.25 * span;
      @(posedge clk);
      measure_duty(measured_periods, duty_points[point]);
      $display("%s_pct = %.7e", duty_names[point], duty_points[point]);
    end
    for (int point = 0; point < 3; point++)
      check(duty_names[point], duty_points[point],
            expected_duty(vtri_min + (point + 1) * 0.25 * span, vtri_min, untrimmed_period), duty_tolerance);

    // duty sweep, 10 to 90% of the span in 5% steps unless plusargs say otherwise
    if (!$value$plusargs("sweep_from=%d", sweep_from))
      sweep_from = 10;
    if (!$value$plusargs("sweep_to=%d", sweep_to))
      sweep_to = 90;
    if (!$value$plusargs("sweep_step=%d", sweep_step))
      sweep_step = 5;
    if (sweep_step < 1 || sweep_from < 0 || sweep_to > 100 || sweep_from > sweep_to)
      $fatal(1, "tb_ricflat: sweep %0d to %0d in steps of %0d is not within 0 to 100%%", sweep_from, sweep_to,
             sweep_step);
    for (int percent = sweep_from; percent <= sweep_to; percent += sweep_step) begin
      vctrl = vtri_min + percent / 100.0 * span;
      @(posedge clk);
      measure_duty(sweep_periods, duty);
      $display("sweep %0d %.7g %.7g", percent, vctrl, duty);
    end

    // latch: exactly two edges a period through comparator chatter, the same duty without it
    vctrl = vtri_min + 0.5 * span;
    repeat (2) @(posedge clk);
    measure_duty(measured_periods, duty);
    latch = 1'b1;
    repeat (2) @(negedge clk);
    measure_duty(measured_periods, latched_duty);
    check("latch_duty_pp", latched_duty - duty, 0, 0.01);
    chatter = 1;
    count_edges(5, fewest, most);
    check("latch_edges_fewest", fewest, 2, 0);
    check("latch_edges_most", most, 2, 0);
    latch = 1'b0;
    repeat (2) @(negedge clk);
    count_edges(5, fewest, most);
    $display("continuous_edges_most = %0d", most);
    check("continuous_chatter_seen", most > 2, 1, 0);
    chatter = 0;
    repeat (2) @(posedge clk);

    // en falling while pwm is high: the pulse ends at its own crossing, then outputs stay low
    @(posedge pwm);
    pulse_start = $realtime;
    #20e-9 en = 1'b0;
    off_start = $realtime;
    @(negedge pwm);
    check("en_off_within_period", $realtime - off_start <= untrimmed_period, 1, 0);
    check("en_off_pulse_whole", $realtime - pulse_start, expected_duty(vctrl, vtri_min, untrimmed_period)
          * untrimmed_period / 100, 2e-9);
    edges_now = 0;
    #(3 * untrimmed_period);
    check("off_pwm_edges", edges_now, 0, 0);
    check("off_outputs_low", pwm === 1'b0 && clk === 1'b0, 1, 0);

    // wake: pwm waits for two clk falls, and the first period is whole
    falls_since_wake = 0;
    en = 1'b1;
    wake_start = $realtime;
    @(negedge clk);
    // the restart at vl skips the undershoot below vl that a running ramp has
    check("wake_first_charge", $realtime - wake_start, expected_charge_time(untrimmed_code)
          - delay_at(untrimmed_code, delay_low, delay_low_at_ratio) * source_current(threshold_low, 0)
          / source_current(threshold_low, 1), frequency_tolerance * untrimmed_period);
    @(posedge pwm);
    check("wake_pwm_after_two_falls", falls_since_wake, 2, 0);

    // en low for one period's part, shorter than the time to the next clk fall, is not seen
    @(posedge clk);
    en = 1'b0;
    #(0.2 * untrimmed_period) en = 1'b1;
    edges_now = 0;
    repeat (3) @(posedge clk);
    check("short_en_low_ignored", edges_now, 6, 0);

    check("outputs_known", unknown_count, 0, 0);

    if (failures == 0) begin
      $display("tb_ricflat PASS");
      $finish(0);
    end
    $display("tb_ricflat FAIL");
    $fatal(1, "tb_ricflat: %0d checks failed", failures);
  end

endmodule
