`timescale 1s/1fs

module tb_yield;

  logic [4:0] trim;
  real vctrl = 0;
  logic pwm, clk;
  real vtri;

  ricflat dut (.en(1'b1), .latch(1'b0), .trim(trim), .vctrl(vctrl), .legs(4'b1100), .pwm(pwm), .clk(clk), .ready(),
               .vtri(vtri));

  // far longer than the period of any part
  localparam real clock_timeout = 100e-6;

  real last_clock_edge = 0;
  always @(clk)
    last_clock_edge = $realtime;

  initial begin
    string path, line, word, extra;
    integer file, periods, line_number, index, code, parts;
    real factor, start;

    if (!$value$plusargs("parts=%s", path))
      $fatal(1, "tb_yield: no part list, give +parts=PATH");
    if (!$value$plusargs("periods=%d", periods))
      periods = 2;
    if (periods < 1)
      $fatal(1, "tb_yield: +periods must be at least 1");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tb_yield: cannot open %s", path);

    fork
      forever begin
        #(clock_timeout);
        if ($realtime - last_clock_edge > clock_timeout)
          $fatal(1, "tb_yield: no clk edge for %g s", clock_timeout);
      end
    join_none

    line_number = 0;
    parts = 0;
    while ($fgets(line, file)) begin
      line_number++;
      if (line[line.len() - 1] == "\n")
        line = line.substr(0, line.len() - 2);
      word = "";
      if ($sscanf(line, "%s", word) < 1 || word.substr(0, 0) == "#")
        continue;
      if ($sscanf(line, "%d %f %d %s", index, factor, code, extra) != 3 || factor <= 0 || code < 0 || code > 31)
        $fatal(1, "tb_yield: %s:%0d: expected 'index current_factor code' with code 0..31, got: %s",
               path, line_number, line);

      dut.current_factor = factor;
      trim = code;

      // each part starts on a rising clk edge, so one period settles it; the first waits out the start from vl
      repeat (parts == 0 ? 2 : 1) @(posedge clk);
      start = $realtime;
      repeat (periods) @(posedge clk);
      $display("part %0d %.7e", index, periods / ($realtime - start));
      parts++;
    end
    $fclose(file);

    if (parts == 0)
      $fatal(1, "tb_yield: %s holds no parts", path);
    $finish(0);
  end

endmodule
