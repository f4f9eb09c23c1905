// Reset test of the bare controller: no output unknown while rst_n is low or after its release.
`timescale 1ns/1ps
module reset_tb;

  localparam real HALF_PERIOD = 125.0;   // ns, 4 MHz
  localparam int  RESET_CLOCKS = 8;
  localparam int  RUN_CLOCKS = 400;      // hold, and three conversions of 5 clocks
  localparam int  OUTPUTS = 8;

  // INPUTS: known from the start; rst_n falls before the first rising edge, so the asynchronous
  // reset alone must clear every output
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic run = 1'b1;
  logic ready = 1'b1;
  logic cmp = 1'b0;

  always #(HALF_PERIOD) clk = ~clk;

  // CONTROLLER
  logic [7:0] code;
  logic       up, dn, rst, pre, cmp_en, valid, ovr;

  controller control (
    .clk(clk), .rst_n(rst_n), .run(run), .cmp(cmp), .ready(ready),
    .up(up), .dn(dn), .rst(rst), .pre(pre), .cmp_en(cmp_en), .code(code), .valid(valid), .ovr(ovr)
  );

  // COMPARATOR: reads above the trip point after five run-down clocks
  int rundown_clocks = 0;
  always @(posedge clk) begin
    rundown_clocks <= dn ? rundown_clocks + 1 : 0;
    cmp <= dn && rundown_clocks >= 4;
  end

  // PLANTED UNKNOWN: a second controller whose cmp is left open
  wire        open_cmp;
  logic [7:0] planted_code;
  logic       planted_up, planted_dn, planted_rst, planted_pre, planted_cmp_en, planted_valid, planted_ovr;

  controller planted (
    .clk(clk), .rst_n(rst_n), .run(run), .cmp(open_cmp), .ready(ready),
    .up(planted_up), .dn(planted_dn), .rst(planted_rst), .pre(planted_pre), .cmp_en(planted_cmp_en),
    .code(planted_code), .valid(planted_valid), .ovr(planted_ovr)
  );

  // CHECKER: a bit for each output that held an x or z bit
  function automatic logic [OUTPUTS-1:0] unknown(input logic up_now, dn_now, rst_now, pre_now,
                                                 cmp_en_now, valid_now, ovr_now, input logic [7:0] code_now);
    unknown = {up_now === 1'bx || up_now === 1'bz, dn_now === 1'bx || dn_now === 1'bz,
               rst_now === 1'bx || rst_now === 1'bz, pre_now === 1'bx || pre_now === 1'bz,
               cmp_en_now === 1'bx || cmp_en_now === 1'bz, valid_now === 1'bx || valid_now === 1'bz,
               ovr_now === 1'bx || ovr_now === 1'bz, (^code_now) === 1'bx};
  endfunction

  function automatic int ones(input logic [OUTPUTS-1:0] bits);
    ones = 0;
    for (int index = 0; index < OUTPUTS; index++) ones += bits[index];
  endfunction

  logic [OUTPUTS-1:0] seen = '0, planted_seen = '0;
  logic checking = 1'b0;
  int   samples = 0;

  task automatic sample;
    seen |= unknown(up, dn, rst, pre, cmp_en, valid, ovr, code);
    planted_seen |= unknown(planted_up, planted_dn, planted_rst, planted_pre, planted_cmp_en,
                            planted_valid, planted_ovr, planted_code);
    samples++;
  endtask

  always @(negedge clk) if (checking) sample;

  // STEPS
  initial begin : steps
    int checker_faults, valids;
    // the checker itself: a clean set, a planted x in code and a planted z on valid
    checker_faults = 0;
    if (ones(unknown(1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 8'h00)) != 0) checker_faults++;
    if (ones(unknown(1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'bz, 1'b0, 8'b0001x000)) != 2) checker_faults++;
    if (ones(unknown(1'bx, 1'bx, 1'bx, 1'bx, 1'bx, 1'bx, 1'bx, 8'hxx)) != OUTPUTS) checker_faults++;

    #20 rst_n = 1'b0;
    #1 checking = 1'b1;
    sample;
    repeat (RESET_CLOCKS) @(negedge clk);
    #10 rst_n = 1'b1;
    valids = 0;
    repeat (RUN_CLOCKS) begin
      @(negedge clk);
      valids += valid;
    end

    // the planted controller must show its unknowns
    if (planted_seen == '0) checker_faults++;
    $display("reset_samples = %0d", samples);
    $display("reset_valids = %0d", valids);
    $display("planted_unknown_outputs = %0d", ones(planted_seen));
    $display("reset_unknown_outputs = %0d", ones(seen));
    if (checker_faults > 0) $fatal(1, "reset_tb: the checker missed a planted unknown");
    $finish;
  end

endmodule
