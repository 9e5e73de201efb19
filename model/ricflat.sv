`timescale 1s/1fs

module ricflat #(
  parameter real time_step = 1e-9
) (
  input logic [4:0] trim,
  input real vctrl,
  output logic pwm = 1'b0,
  output logic clk = 1'b1,
  output real vtri
);

  real current_factor = 1.0;

  // parameter file
  real capacitance, threshold_high, threshold_low, delay_high, delay_low, fixed_units;
  integer untrimmed_code, trim_code;
  real source_voltage[], charge_current[], discharge_current[];
  real control_voltage[], comparator_offset[], comparator_rise_delay[], comparator_fall_delay[];

  // ramp and comparator state
  bit charging, reversal_pending, output_pending, comparator_high, comparator_stale;
  real reversal_time, output_time;
  bit output_value;
  real trip, rise_delay, fall_delay, last_vctrl;

  // events closer than this are taken as simultaneous
  localparam real resolution = 1e-15;

  // next line that is neither blank nor a comment
  task automatic read_line(input integer file, inout integer line_number, output string line, output bit found);
    string word;
    found = 0;
    while (!found && $fgets(line, file)) begin
      line_number++;
      word = "";
      found = $sscanf(line, "%s", word) == 1 && word.substr(0, 0) != "#";
    end
  endtask

  task automatic load(input string path);
    integer file, line_number, count, rows;
    string line, key, extra, where;
    real value, column_1, column_2, column_3, column_4, previous;
    bit [9:0] found;
    bit more;
    string missing;
    string names[10] = '{"capacitance_f", "threshold_high_v", "threshold_low_v", "delay_high_s", "delay_low_s",
                         "fixed_units", "untrimmed_code", "trim_code", "sources", "comparator"};

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ricflat: cannot open parameter file %s", path);
    line_number = 0;
    found = 0;

    forever begin
      read_line(file, line_number, line, more);
      if (!more)
        break;
      $sformat(where, "%s:%0d", path, line_number);
      void'($sscanf(line, "%s", key));

      if (key == "sources" || key == "comparator") begin
        count = $sscanf(line, "%s %d %s", key, rows, extra);
        if (count != 2 || rows < 1)
          $fatal(1, "ricflat: %s: expected '%s <rows>'", where, key);
        if (key == "sources") begin
          source_voltage = new[rows];
          charge_current = new[rows];
          discharge_current = new[rows];
          found[8] = 1;
        end else begin
          control_voltage = new[rows];
          comparator_offset = new[rows];
          comparator_rise_delay = new[rows];
          comparator_fall_delay = new[rows];
          found[9] = 1;
        end

        for (int row = 0; row < rows; row++) begin
          read_line(file, line_number, line, more);
          if (!more)
            $fatal(1, "ricflat: %s: table %s ends after %0d of %0d rows", path, key, row, rows);
          $sformat(where, "%s:%0d", path, line_number);
          if (key == "sources") begin
            if ($sscanf(line, "%f %f %f %s", column_1, column_2, column_3, extra) != 3)
              $fatal(1, "ricflat: %s: row %0d of %0d of table sources is not 3 numbers (short table?)", where, row + 1, rows);
            if (column_2 <= 0 || column_3 <= 0)
              $fatal(1, "ricflat: %s: source currents must be positive", where);
            source_voltage[row] = column_1;
            charge_current[row] = column_2;
            discharge_current[row] = column_3;
          end else begin
            if ($sscanf(line, "%f %f %f %f %s", column_1, column_2, column_3, column_4, extra) != 4)
              $fatal(1, "ricflat: %s: row %0d of %0d of table comparator is not 4 numbers (short table?)", where, row + 1, rows);
            control_voltage[row] = column_1;
            comparator_offset[row] = column_2;
            comparator_rise_delay[row] = column_3;
            comparator_fall_delay[row] = column_4;
          end
          if (row > 0 && column_1 <= previous)
            $fatal(1, "ricflat: %s: table %s is not in ascending voltage", where, key);
          previous = column_1;
        end
        continue;
      end

      // codes may come written as reals (1.6e+01), so any whole number is taken
      if (key == "untrimmed_code" || key == "trim_code") begin
        if ($sscanf(line, "%s %f %s", key, value, extra) != 2 || value != $rtoi(value) || value < 0 || value > 31)
          $fatal(1, "ricflat: %s: expected '%s <code 0..31>'", where, key);
        if (key == "untrimmed_code") begin untrimmed_code = value; found[6] = 1; end
        else begin trim_code = value; found[7] = 1; end
        continue;
      end

      if ($sscanf(line, "%s %f %s", key, value, extra) != 2)
        $fatal(1, "ricflat: %s: expected '%s <number>'", where, key);
      // case on a string does not work in Icarus 13, so an if chain is used
      if (key == "capacitance_f") begin capacitance = value; found[0] = 1; end
      else if (key == "threshold_high_v") begin threshold_high = value; found[1] = 1; end
      else if (key == "threshold_low_v") begin threshold_low = value; found[2] = 1; end
      else if (key == "delay_high_s") begin delay_high = value; found[3] = 1; end
      else if (key == "delay_low_s") begin delay_low = value; found[4] = 1; end
      else if (key == "fixed_units") begin fixed_units = value; found[5] = 1; end
      else $fatal(1, "ricflat: %s: unknown key %s", where, key);
    end
    $fclose(file);

    missing = "";
    foreach (names[index])
      if (!found[index])
        missing = {missing, " ", names[index]};
    if (missing != "")
      $fatal(1, "ricflat: %s: missing%s", path, missing);
    if (capacitance <= 0 || threshold_high <= threshold_low || delay_high < 0 || delay_low < 0
        || fixed_units + untrimmed_code <= 0)
      $fatal(1, "ricflat: %s: capacitance, thresholds, delays or fixed_units out of range", path);

    find_source_row(threshold_low);
    comparator_stale = 1;
  endtask

  // source row in use, as offset + slope v
  real row_low, row_high, charge_offset, charge_slope, discharge_offset, discharge_slope;

  // tables at untrimmed_code, held at the ends
  function void find_source_row(input real v);
    int last, row;
    last = source_voltage.size() - 1;
    if (v < source_voltage[0] || last == 0) begin
      row_low = -1e30;
      row_high = source_voltage[0];
      charge_offset = charge_current[0];
      discharge_offset = discharge_current[0];
      charge_slope = 0;
      discharge_slope = 0;
      return;
    end
    if (v >= source_voltage[last]) begin
      row_low = source_voltage[last];
      row_high = 1e30;
      charge_offset = charge_current[last];
      discharge_offset = discharge_current[last];
      charge_slope = 0;
      discharge_slope = 0;
      return;
    end
    row = 0;
    while (v >= source_voltage[row + 1])
      row++;
    row_low = source_voltage[row];
    row_high = source_voltage[row + 1];
    charge_slope = (charge_current[row + 1] - charge_current[row]) / (row_high - row_low);
    discharge_slope = (discharge_current[row + 1] - discharge_current[row]) / (row_high - row_low);
    charge_offset = charge_current[row] - charge_slope * row_low;
    discharge_offset = discharge_current[row] - discharge_slope * row_low;
  endfunction

  function real source_current(input real v, input bit charge);
    if (v < row_low || v > row_high)
      find_source_row(v);
    return charge ? charge_offset + charge_slope * v : discharge_offset + discharge_slope * v;
  endfunction

  function void comparator_update();
    int row, last;
    real fraction;
    last = control_voltage.size() - 1;
    row = 0;
    while (row < last - 1 && vctrl > control_voltage[row + 1])
      row++;
    if (last == 0 || vctrl <= control_voltage[0])
      fraction = 0;
    else if (vctrl >= control_voltage[last]) begin
      row = last - 1;
      fraction = 1;
    end else
      fraction = (vctrl - control_voltage[row]) / (control_voltage[row + 1] - control_voltage[row]);
    if (last == 0) begin
      trip = vctrl + comparator_offset[0];
      rise_delay = comparator_rise_delay[0];
      fall_delay = comparator_fall_delay[0];
    end else begin
      trip = vctrl + comparator_offset[row] + fraction * (comparator_offset[row + 1] - comparator_offset[row]);
      rise_delay = comparator_rise_delay[row] + fraction * (comparator_rise_delay[row + 1] - comparator_rise_delay[row]);
      fall_delay = comparator_fall_delay[row] + fraction * (comparator_fall_delay[row + 1] - comparator_fall_delay[row]);
    end
    last_vctrl = vctrl;
    comparator_stale = 0;
  endfunction

  // one segment, up to the grid point or the next output event
  task advance(input real grid);
    real now, stop, span, scale, slope, next, threshold, crossing, reversal, change, earliest;
    bit found_reversal, found_change, side;
    now = $realtime;
    if (comparator_stale || vctrl != last_vctrl)
      comparator_update();

    stop = grid;
    if (reversal_pending && reversal_time < stop)
      stop = reversal_time;
    if (output_pending && output_time < stop)
      stop = output_time;

    // dv/dt = +-I(v) (fixed_units + trim) / (fixed_units + untrimmed_code) / C, by Heun
    scale = current_factor * (fixed_units + trim) / ((fixed_units + untrimmed_code) * capacitance);
    if (!charging)
      scale = -scale;
    threshold = charging ? threshold_high : threshold_low;

    // a crossing whose delayed event falls inside the segment ends the segment there
    forever begin
      span = stop - now;
      slope = scale * source_current(vtri, charging);
      next = vtri + span * (slope + scale * source_current(vtri + span * slope, charging)) / 2;
      earliest = stop;

      found_reversal = !reversal_pending && (charging ? next >= threshold : next <= threshold);
      if (found_reversal) begin
        crossing = (charging ? vtri >= threshold : vtri <= threshold) ? now
                   : now + span * (threshold - vtri) / (next - vtri);
        reversal = crossing + (charging ? delay_high : delay_low);
        if (reversal < earliest)
          earliest = reversal;
      end

      side = next < trip;
      found_change = side != comparator_high;
      if (found_change) begin
        crossing = (vtri < trip) == side ? now : now + span * (trip - vtri) / (next - vtri);
        change = crossing + (side ? rise_delay : fall_delay);
        if (change < earliest)
          earliest = change;
      end

      if (earliest >= stop - resolution)
        break;
      stop = earliest;
    end

    if (found_reversal) begin
      reversal_pending = 1;
      reversal_time = reversal;
    end
    // a crossing back before the output has followed replaces the pending edge, so pulses shorter
    // than the comparator delay are swallowed
    if (found_change) begin
      output_pending = 1;
      output_time = change;
      output_value = side;
      comparator_high = side;
    end

    #(stop - now);
    vtri = next;
    if (reversal_pending && $realtime >= reversal_time - resolution) begin
      reversal_pending = 0;
      charging = !charging;
      clk = charging;
    end
    if (output_pending && $realtime >= output_time - resolution) begin
      output_pending = 0;
      pwm = output_value;
    end
  endtask

  initial begin
    string path;
    real grid;
    if (!$value$plusargs("ricflat_parameters=%s", path))
      $fatal(1, "ricflat: no parameter file, give +ricflat_parameters=PATH");
    load(path);

    vtri = threshold_low;
    charging = 1;
    clk = 1;
    comparator_update();
    comparator_high = vtri < trip;
    pwm = comparator_high;
    wait (!$isunknown(trim));

    forever begin
      grid = $realtime + time_step;
      do
        advance(grid);
      while (grid - $realtime > resolution / 2);
    end
  end

endmodule
