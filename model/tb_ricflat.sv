`timescale 1s/1fs

module tb_ricflat;

  logic [4:0] trim;
  real vctrl = 0;
  logic pwm, clk;
  real vtri;

  ricflat dut (.trim(trim), .vctrl(vctrl), .pwm(pwm), .clk(clk), .vtri(vtri));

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

    // untrimmed frequency
    trim = untrimmed_code;
    #1e-12;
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

    check("outputs_known", unknown_count, 0, 0);

    if (failures == 0) begin
      $display("tb_ricflat PASS");
      $finish(0);
    end
    $display("tb_ricflat FAIL");
    $fatal(1, "tb_ricflat: %0d checks failed", failures);
  end

endmodule
