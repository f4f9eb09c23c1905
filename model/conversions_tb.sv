// Conversion run of the channel model: one sensor current per conversion, the waveform table written at every clock edge.
`timescale 1ns/1ps
module conversions_tb;

  localparam real HALF_PERIOD = 125.0;    // 4 MHz
  localparam real RESET_RELEASE = 3000.0; // as the channel benches

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       run = 1'b1;
  logic       ready = 1'b1;
  logic [4:0] trim;
  real        iin;
  logic [7:0] code;
  logic       valid, ovr, up, dn, rst, pre, cmp, cmp_en;
  real        vint, iref;

  felsic_ion_model channel (
    .clk(clk), .rst_n(rst_n), .run(run), .ready(ready), .trim(trim), .iin(iin),
    .code(code), .valid(valid), .ovr(ovr), .up(up), .dn(dn), .rst(rst), .pre(pre),
    .cmp(cmp), .cmp_en(cmp_en), .vint(vint), .iref(iref)
  );

  // STIMULUS: trim code, then one sensor current (A) a line, the first for the priming conversion
  localparam int MAX_CONVERSIONS = 4096;
  real    currents [0:MAX_CONVERSIONS-1];
  integer count = 0, next_current = 0;
  integer table_file;
  initial begin : read_stimulus
    string path;
    integer file, found, code_read;
    real value;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "conversions_tb: no +stimulus=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "conversions_tb: cannot open %s", path);
    if ($fscanf(file, "trim %d\n", code_read) != 1) $fatal(1, "conversions_tb: %s has no trim line", path);
    trim = code_read[4:0];
    while (!$feof(file)) begin
      found = $fscanf(file, "%f\n", value);
      if (found != 1) $fatal(1, "conversions_tb: a garbled current in %s", path);
      if (count == MAX_CONVERSIONS) $fatal(1, "conversions_tb: more than %0d currents in %s", MAX_CONVERSIONS, path);
      currents[count] = value;
      count = count + 1;
    end
    $fclose(file);
    if (count < 2) $fatal(1, "conversions_tb: %s needs a priming current and one more", path);
    iin = currents[0];
    next_current = 1;
    if (!$value$plusargs("table=%s", path)) $fatal(1, "conversions_tb: no +table=FILE");
    table_file = $fopen(path, "w");
    $fwrite(table_file, "time clk xcore.up xcore.dn xcore.vint valid code0 code1 code2 code3 code4 code5 code6 code7");
    $fwrite(table_file, " ovr i(viin) iref_core xcore.sum xcore.vcm xcore.dump\n");
  end

  // SENSOR: the next current while the sensor sits on dump after each run-up
  logic run_up_seen = 1'b0;
  always @(posedge up) run_up_seen = 1'b1;
  always @(negedge up)
    if (run_up_seen && next_current < count) begin
      iin = currents[next_current];
      next_current = next_current + 1;
    end

  // TABLE: a row just before and just after each clock edge, so that edges interpolate to their time
  // vint is continuous at an edge, so both rows take the value the model computed there
  task automatic write_row(input realtime at, input logic clock, input logic [15:0] pins, input real current);
    $fwrite(table_file, "%.12e %0d %0d %0d %.9f %0d", at * 1e-9, clock, pins[15], pins[14], vint, pins[13]);
    for (int bit_index = 0; bit_index < 8; bit_index++) $fwrite(table_file, " %0d", pins[bit_index]);
    $fwrite(table_file, " %0d %.6e %.6e %.6f %.6f %.6f\n", pins[12], current, iref, channel.vcm, channel.vcm, channel.vcm);
  endtask

  // CLOCK, RESET AND END: stop a few clocks after the last conversion's valid pulse
  integer remaining;
  initial begin : clock_and_end
    logic [15:0] pins_before;
    real         current_before;
    #0.05 rst_n = 1'b0;
    #0.05;
    remaining = count - 1;
    while (remaining > 0 || valid) begin
      #(HALF_PERIOD - 0.1 - 0.001);
      pins_before = {up, dn, valid, ovr, 4'b0, code};
      current_before = iin;
      #0.001 clk = ~clk;
      if (!rst_n && $realtime >= RESET_RELEASE) rst_n = 1'b1;
      #0.001;
      write_row($realtime - 0.002, !clk, pins_before, current_before);
      write_row($realtime, clk, {up, dn, valid, ovr, 4'b0, code}, iin);
      #0.099;
      if (clk && valid) remaining = remaining - 1;
    end
    repeat (8) begin
      #(HALF_PERIOD) clk = ~clk;
    end
    $fclose(table_file);
    $finish;
  end

endmodule
