`timescale 1s/1fs

module ricflat #(
  parameter real time_step = 1e-9
) (
  input logic en,
  input logic latch,
  input logic [4:0] trim,
  input real vctrl,
  input logic [3:0] legs,
  output logic pwm = 1'b0,
  output logic clk = 1'b0,
  output logic ready,
  output real vtri
);

  real current_factor = 1.0;

  // capacitance, thresholds, delays, codes, and the source and comparator tables, with load(path)
  `include "ricflat_parameters.svh"

  // ramp and comparator state
  bit charging, reversal_pending, output_pending, comparator_high, comparator_stale;
  real reversal_time, output_time;
  bit output_value;
  real trip, rise_delay, fall_delay, last_vctrl;

  // modes: the comparator's own output, the wake counter clocked on clk falling, the latch mode sampled there, and
  // the set-reset latch
  bit comparator, awake_first, awake_second, latch_mode, latched;

  // events closer than this are taken as simultaneous
  localparam real resolution = 1e-15;

  // spread legs on at rest, moved out of the fixed leg
  localparam int resting_legs = 2;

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

  // DAC units steered into itrim
  function real units();
    return fixed_units - resting_legs + $countones(legs) + trim;
  endfunction

  // comparator delay at the turn, on the line through the delays at the untrimmed current and at delay_ratio times it
  function real turn_delay(input bit high);
    real ratio, untrimmed, other;
    ratio = current_factor * units() / (fixed_units + untrimmed_code);
    untrimmed = high ? delay_high : delay_low;
    other = high ? delay_high_at_ratio : delay_low_at_ratio;
    turn_delay = untrimmed + (other - untrimmed) * (ratio - 1) / (delay_ratio - 1);
    if (turn_delay < 0)
      turn_delay = 0;
  endfunction

  function void clock_fall();
    awake_second = awake_first;
    awake_first = en === 1'b1;
    ready = awake_first && awake_second;
    latch_mode = latch === 1'b1;
  endfunction

  function void outputs_update();
    if (!clk && comparator)
      latched = 1;
    if (clk && !comparator)
      latched = 0;
    pwm = ready && (latch_mode ? latched : comparator);
  endfunction

  // outputs low and the counter reset until en rises; the ramp then restarts at vl, charging
  task sleep();
    pwm = 0;
    clk = 0;
    vtri = 0;
    comparator = 0;
    latched = 0;
    awake_first = 0;
    awake_second = 0;
    ready = 0;
    reversal_pending = 0;
    output_pending = 0;
    wait (en === 1'b1);

    vtri = threshold_low;
    charging = 1;
    clk = 1;
    find_source_row(vtri);
    comparator_update();
    comparator_high = vtri < trip;
    comparator = comparator_high;
    outputs_update();
  endtask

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

    // dv/dt = +-I(v) units / (fixed_units + untrimmed_code) / C, by Heun
    scale = current_factor * units() / ((fixed_units + untrimmed_code) * capacitance);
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
        reversal = crossing + turn_delay(charging);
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
      if (!clk)
        clock_fall();
    end
    if (output_pending && $realtime >= output_time - resolution) begin
      output_pending = 0;
      comparator = output_value;
    end
    outputs_update();
  endtask

  initial begin
    string path;
    real grid;
    if (!$value$plusargs("ricflat_parameters=%s", path))
      $fatal(1, "ricflat: no parameter file, give +ricflat_parameters=PATH");
    load(path);
    wait (!$isunknown(trim));
    sleep();

    forever begin
      // on is en or ready, so a running carrier stops at the clk fall after en falls
      if (!(en === 1'b1 || ready))
        sleep();
      grid = $realtime + time_step;
      do
        advance(grid);
      while (grid - $realtime > resolution / 2);
    end
  end

endmodule
