  // parameter values and their reader, included in module ricflat
  real capacitance, threshold_high, threshold_low, delay_high, delay_low, fixed_units;
  real delay_ratio, delay_high_at_ratio, delay_low_at_ratio;
  integer untrimmed_code, trim_code;
  real source_voltage[], charge_current[], discharge_current[];
  real control_voltage[], comparator_offset[], comparator_rise_delay[], comparator_fall_delay[];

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
    bit [12:0] found;
    bit more;
    string missing;
    string names[13] = '{"capacitance_f", "threshold_high_v", "threshold_low_v", "delay_high_s", "delay_low_s",
                         "fixed_units", "untrimmed_code", "trim_code", "sources", "comparator", "delay_ratio",
                         "delay_high_at_ratio_s", "delay_low_at_ratio_s"};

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
      else if (key == "delay_ratio") begin delay_ratio = value; found[10] = 1; end
      else if (key == "delay_high_at_ratio_s") begin delay_high_at_ratio = value; found[11] = 1; end
      else if (key == "delay_low_at_ratio_s") begin delay_low_at_ratio = value; found[12] = 1; end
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
        || fixed_units + untrimmed_code <= 0 || delay_ratio <= 0 || delay_ratio == 1.0
        || delay_high_at_ratio < 0 || delay_low_at_ratio < 0)
      $fatal(1, "ricflat: %s: capacitance, thresholds, delays, delay_ratio or fixed_units out of range", path);
  endtask
