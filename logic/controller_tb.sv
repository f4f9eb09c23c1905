// Self-checking bench of the conversion controller inside the channel's real-number model.
`timescale 1ns/1ps
module controller_tb;

  // The model's parameters come from +model_params=FILE: tests/cases/logic/model_parameters.txt holds
  // nominal typical values, iref_CODE = 50 nA (88 + CODE)/103.5 (50 nA at code 15.5), cint 3.2 pF,
  // vcm 1.5 V, cmp_offset -0.13 mV, cmp_delay 10.4 ns and pedestal 4.8 fC (0.38 LSB).

  localparam real HALF_PERIOD    = 125.0;   // ns, 4 MHz
  localparam real PERIOD         = 250e-9;  // s
  localparam int  RUNUP_CLOCKS   = 64;
  localparam int  HOLD_CLOCKS    = 80;
  localparam int  MAX_RUNDOWN    = 320;
  localparam int  HOLD_LATENCY   = 3;       // two synchroniser clocks and the output register
  localparam int  HOLD_LATEST    = HOLD_CLOCKS + 5; // rst_n's synchroniser, run's, the register
  localparam int  AFTER_DECISION = 2;       // comparator pulses allowed after the last needed one
  localparam int  BEFORE_RUNUP_DECISION = 2; // pulses required before the run-up's own decision
  localparam int  BETWEEN_CLOCKS = 3;       // the trip's clock, precharge and gap
  localparam int  ZERO_CODE      = 2;       // the specification's zero code, LSB
  localparam real SLOW_OVERDRIVE = 1e-3;    // below it a decision may reach cmp at the edge (R1)
  localparam real OFFSET_3SIGMA  = 7.5e-3;  // V, the comparator's offset at 3 sigma
  localparam int  WALK_LEAST     = 4;       // conversions without a run-down after a hold, zero input,
  localparam int  WALK_MOST      = 7;       // the offset at -3 sigma, pedestal 1 to 1.8 mV
  localparam real TIME_LIMIT     = 9e6;     // ns

  // CHANNEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       run = 1'b1;
  logic       ready = 1'b1;
  logic [4:0] trim = 5'd16;
  real        iin = 0.0;
  logic [7:0] code;
  logic       valid, ovr, up, dn, rst, pre, cmp, cmp_en;
  real        vint, iref;

  felsic_ion_model channel (
    .clk(clk), .rst_n(rst_n), .run(run), .ready(ready), .trim(trim), .iin(iin),
    .code(code), .valid(valid), .ovr(ovr), .up(up), .dn(dn), .rst(rst), .pre(pre),
    .cmp(cmp), .cmp_en(cmp_en), .vint(vint), .iref(iref)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // FAILURES
  int    failures = 0;
  string case_name = "reset";

  task automatic fail(input string text);
    failures++;
    if (failures <= 40) $display("FAIL at %0.3f us in %s: %s", $realtime / 1000.0, case_name, text);
  endtask

  // FIGURES
  int clocks = 0, conversions_ended = 0, conversions_checked = 0, conversions_valid = 0;
  int zero_conversions = 0, overrange_conversions = 0, timeouts = 0, holds = 0;
  int gated_pulses = 0, edge_decisions = 0, late_decisions = 0, late_conversions_checked = 0;
  int before_valid_offset_plus = -1, before_valid_offset_minus = -1;
  int walked_offset_plus = -1, walked_offset_minus = -1;
  int overrange_valids = -1, overrange_valids_ovr = -1, overrange_return_valid = -1;

  // CLOCK GATE: sg13g2_lgcp_1 passes clock m's pulse only if cmp_en was high at the end of clock m-1
  logic gate_open = 1'b0;
  logic edge_cmp, edge_decision, edge_late;   // at the end of each clock

  // FORCED COMPARATOR (R1): the model's comparator, except that a decision which moves cmp with less
  // than 1 mV of overdrive in run-down reaches cmp 2 ps before or 2 ps after the rising edge, in turn
  logic forcing = 1'b0;
  logic forced_cmp = 1'b0;
  logic forced_decision = 1'b0, forced_late = 1'b0, late_turn = 1'b1;

  always @(negedge clk)
    if (forcing && gate_open) begin : forced_comparator
      real  trip, overdrive, delay;
      logic above;
      #0.001;   // vint as the model left it at this edge
      trip = channel.vcm + channel.cmp_offset;
      above = vint > trip;
      overdrive = above ? vint - trip : trip - vint;
      delay = channel.cmp_delay * 1e9;
      forced_late = 1'b0;
      if (dn && above && overdrive < SLOW_OVERDRIVE) begin
        forced_late = late_turn;
        late_turn = !late_turn;
        delay = HALF_PERIOD - 0.001 + (forced_late ? 0.002 : -0.002);
        edge_decisions++;
        if (forced_late) late_decisions++;
      end
      forced_decision = above;
      forced_cmp <= #(delay) above;
    end

  always @(posedge clk) begin : rising_edge
    clocks++;
    edge_cmp      = cmp;                                // as the dn flop samples it
    edge_decision = forcing ? forced_decision : cmp;    // the decision of the clock that ends
    edge_late     = forcing ? forced_late : 1'b0;
    gate_open     = cmp_en;
  end

  // CLOCK-BY-CLOCK SCOREBOARD, at each falling edge, from the outputs and the specification
  typedef enum {HOLDING, PRECHARGING, IDLE, RUNNING_UP, RUNNING_DOWN, ILLEGAL} phase_t;

  function automatic phase_t phase_of(input logic rst_now, pre_now, up_now, dn_now);
    case ({rst_now, pre_now, up_now, dn_now})
      4'b1000: return HOLDING;
      4'b0100: return PRECHARGING;
      4'b0000: return IDLE;
      4'b0010: return RUNNING_UP;
      4'b0001: return RUNNING_DOWN;
      default: return ILLEGAL;
    endcase
  endfunction

  // a hold may follow any phase
  function automatic logic may_follow(input phase_t earlier, input phase_t phase);
    if (phase == HOLDING) return 1'b1;
    case (earlier)
      HOLDING:      return phase == PRECHARGING;
      PRECHARGING:  return phase == IDLE || phase == RUNNING_UP;
      IDLE:         return phase == IDLE || phase == PRECHARGING || phase == RUNNING_UP;
      RUNNING_UP:   return phase == RUNNING_UP || phase == RUNNING_DOWN || phase == IDLE;
      RUNNING_DOWN: return phase == RUNNING_DOWN || phase == IDLE;
      default:      return 1'b1;
    endcase
  endfunction

  logic   checking = 1'b0;
  phase_t last_phase = IDLE;
  logic   last_pulse = 1'b0;
  int     idle_clocks = 0, since_precharge = 1000, since_conversion = 0, since_needed = 1000;
  int     up_clocks = 0, dn_clocks = 0, first_above = 0;
  logic   first_late = 1'b0;
  logic   converting = 1'b0;           // a run-up started and its conversion has not ended
  logic   after_conversion = 1'b0;     // a conversion ended and no hold followed
  logic   conversion_forced = 1'b0;
  real    conversion_iin = 0.0;
  // conversion history: valid only after a run-down that ended by a trip, none after a time-out
  logic   primed = 1'b0, last_trip = 1'b0, last_zero = 1'b0;
  // the valid window, from a conversion's end to the next run-up or hold
  logic   window_open = 1'b0, window_expects = 1'b0, window_ovr = 1'b0;
  logic [7:0] window_code = 8'd0;
  int     window_valids = 0;
  // hold timing
  int     low_clocks = 0, high_clocks = 0;
  // late decisions: the running sum of code - 64 Iin/Iref carries the residue
  real    forced_sum = 0.0;

  initial begin
    @(posedge clk);
    #1 checking = 1'b1;
  end

  task automatic close_window;
    if (window_open && window_valids != (window_expects ? 1 : 0))
      fail($sformatf("%0d clocks of valid after a conversion that expects %0d", window_valids, window_expects));
    if (window_open) conversions_valid += window_valids;
    window_open = 1'b0;
  endtask

  task automatic end_conversion(input int counted);
    real lsb, ideal, error, slack;
    logic trip;
    converting = 1'b0;
    after_conversion = 1'b1;
    conversions_ended++;
    since_conversion = 0;
    lsb   = iref * PERIOD;                                    // C
    ideal = RUNUP_CLOCKS * conversion_iin / iref + channel.pedestal / lsb;
    error = counted - ideal;
    trip  = counted >= 1 && counted < MAX_RUNDOWN;
    window_open    = 1'b1;
    window_expects = primed;
    window_code    = counted > 255 ? 8'd255 : counted[7:0];
    window_ovr     = counted > 255;
    window_valids  = 0;
    if ($test$plusargs("trace"))   // a line a conversion
      $display("%0.3f us %s: %.2f nA, %0d dn clocks, %.3f from 64 Iin/Iref, valid expected %b",
               $realtime / 1000.0, case_name, conversion_iin * 1e9, counted, ideal, primed);
    if (counted > 255 && counted < MAX_RUNDOWN) overrange_conversions++;
    if (counted == MAX_RUNDOWN) timeouts++;
    // code against 64 Iin/Iref + pedestal: the two residues lie in one window of 1 LSB past the trip
    if (trip && last_trip && !conversion_forced) begin
      conversions_checked++;
      if (error > 1.0 || error < -1.0)
        fail($sformatf("%0d clocks at %.2f nA, %.3f expected", counted, conversion_iin * 1e9, ideal));
    end
    // a late decision costs one clock, which the next conversion's residue carries
    if (trip && last_trip && conversion_forced) begin
      slack = 1.0 + SLOW_OVERDRIVE / (lsb / channel.cint);
      late_conversions_checked++;
      forced_sum += error;
      if (error > slack || error < -slack)
        fail($sformatf("%0d clocks at %.2f nA, %.3f expected", counted, conversion_iin * 1e9, ideal));
      if (forced_sum > slack || forced_sum < -slack)
        fail($sformatf("codes have drifted %.3f LSB from 64 Iin/Iref", forced_sum));
    end
    if (conversion_iin == 0.0 && last_zero) begin
      zero_conversions++;
      if (counted > ZERO_CODE) fail($sformatf("zero input after zero input counted %0d clocks", counted));
    end
    if (counted >= MAX_RUNDOWN) primed = 1'b0;
    else if (trip)              primed = 1'b1;
    last_trip = trip;
    last_zero = conversion_iin == 0.0;
  endtask

  task automatic abort_conversion;
    converting = 1'b0;
    primed     = 1'b0;
    last_trip  = 1'b0;
    last_zero  = 1'b0;
    close_window;
  endtask

  always @(negedge clk) begin : scoreboard
    phase_t phase;
    logic   all_high, needed, history, pulse;
    int     expected;
    phase = phase_of(rst, pre, up, dn);
    pulse = gate_open;
    all_high = rst_n && run && ready;
    if (all_high) begin
      high_clocks++;
      low_clocks = 0;
    end else begin
      low_clocks++;
      high_clocks = 0;
    end
    if (checking && (^{up, dn, rst, pre, cmp_en, valid, ovr, code}) === 1'bx) begin   // any x or z bit
      fail($sformatf("an output is unknown: up %b dn %b rst %b pre %b cmp_en %b valid %b ovr %b code %b",
                     up, dn, rst, pre, cmp_en, valid, ovr, code));
    end else if (checking) begin
      if (phase == ILLEGAL) fail($sformatf("rst %b pre %b up %b dn %b together", rst, pre, up, dn));

      // HOLD: at once for rst_n, within the synchronisers for run and ready; 80 clocks after all three
      if (!all_high && phase != HOLDING && (!rst_n || low_clocks >= HOLD_LATENCY))
        fail("no hold while an input is low");
      if (all_high && high_clocks <= HOLD_CLOCKS && phase != HOLDING)
        fail($sformatf("hold left %0d clocks after every input went high", high_clocks - 1));
      if (all_high && high_clocks > HOLD_LATEST && phase == HOLDING)
        fail("hold with every input high");
      if (phase == HOLDING && last_phase != HOLDING) holds++;

      // SEQUENCE
      if (!may_follow(last_phase, phase)) fail($sformatf("%s after %s", phase.name(), last_phase.name()));
      idle_clocks = phase == IDLE ? idle_clocks + 1 : 0;
      if (idle_clocks > 2) fail("more than two idle clocks");

      if (phase == HOLDING && last_phase != HOLDING && (converting || window_open)) abort_conversion;
      if (phase == HOLDING) begin
        primed = 1'b0;
        after_conversion = 1'b0;
      end

      // RUN-UP: the pedestal precharged just before it, the sensor's current constant through it
      if (phase == RUNNING_UP && last_phase != RUNNING_UP) begin
        close_window;
        if (since_precharge > 2) fail("run-up without a precharge before it");
        if (after_conversion && since_conversion > BETWEEN_CLOCKS)
          fail($sformatf("%0d clocks between conversions", since_conversion));
        converting = 1'b1;
        conversion_forced = forcing;
        conversion_iin = iin;
        up_clocks = 0;
      end
      if (phase == RUNNING_UP) begin
        up_clocks++;
        if (up_clocks > RUNUP_CLOCKS) fail("run-up longer than 64 clocks");
        if (iin != conversion_iin) fail("the sensor current moved during run-up");
      end

      // END OF RUN-UP: dn rises only if cmp reads below at the last run-up clock's end
      if (last_phase == RUNNING_UP && phase != RUNNING_UP && phase != HOLDING) begin
        if (up_clocks != RUNUP_CLOCKS) fail($sformatf("run-up of %0d clocks", up_clocks));
        if ((phase == RUNNING_DOWN) == edge_cmp)
          fail($sformatf("cmp %b at the run-up's end, run-down %b", edge_cmp, phase == RUNNING_DOWN));
        dn_clocks = 0;
        first_above = 0;
        first_late = 1'b0;
        if (phase == IDLE) end_conversion(0);
      end

      // RUN-DOWN: it goes on while cmp reads below, 320 clocks at most
      if (last_phase == RUNNING_DOWN) begin
        if (last_pulse && edge_decision && first_above == 0) begin
          first_above = dn_clocks;
          first_late = edge_late;
        end
        if (phase == RUNNING_DOWN && (edge_cmp || dn_clocks >= MAX_RUNDOWN))
          fail($sformatf("run-down goes on after %0d clocks with cmp %b", dn_clocks, edge_cmp));
        if (phase == IDLE && !edge_cmp && dn_clocks < MAX_RUNDOWN)
          fail($sformatf("run-down ends after %0d clocks with cmp low", dn_clocks));
        if (phase == IDLE) begin
          // it stops at the first decision above the trip point, one clock later if that was late
          expected = first_above == 0 ? MAX_RUNDOWN : first_above + first_late;
          if (expected > MAX_RUNDOWN) expected = MAX_RUNDOWN;
          if (dn_clocks != expected)
            fail($sformatf("run-down of %0d clocks where the decisions give %0d", dn_clocks, expected));
          end_conversion(dn_clocks);
        end
      end
      if (phase == RUNNING_DOWN) dn_clocks++;

      // VALID: one clock per conversion, with the code counted and ovr past 255
      if (valid) begin
        if (!window_open) fail("valid outside a conversion's end");
        else begin
          window_valids++;
          if (!window_expects) fail("valid where no run-down since the hold or time-out ended by a trip");
          if (code != window_code || ovr != window_ovr)
            fail($sformatf("code %0d ovr %b where %0d dn clocks give %0d ovr %b",
                           code, ovr, dn_clocks, window_code, window_ovr));
        end
      end

      // COMPARATOR CLOCK (V1, W1): a pulse in the last three run-up clocks and in every run-down
      // clock, else only in the two clocks after such a clock
      needed = (phase == RUNNING_UP && up_clocks == RUNUP_CLOCKS) || phase == RUNNING_DOWN;
      history = phase == RUNNING_UP && up_clocks >= RUNUP_CLOCKS - BEFORE_RUNUP_DECISION &&
                up_clocks < RUNUP_CLOCKS;
      since_needed = needed ? 0 : since_needed + 1;
      if (needed && !pulse) fail("no comparator pulse in a clock that needs its decision");
      if (history && !pulse) fail($sformatf("no comparator pulse in run-up clock %0d", up_clocks));
      if (pulse && !history && since_needed > AFTER_DECISION) fail("a comparator pulse where no decision is used");
      if (pulse) gated_pulses++;
    end
    since_precharge = phase == PRECHARGING ? 0 : since_precharge + 1;
    if (phase != RUNNING_UP) since_conversion++;
    last_phase = phase;
    last_pulse = pulse;
  end

  // VALID PULSES AND RUN-UPS, counted while a case asks; a valid before the first run-up counted
  // belongs to an earlier conversion
  logic counting = 1'b0, counted_up = 1'b0, counted_dn = 1'b0;
  int   counted_runups = 0, counted_valids = 0, counted_ovr = 0, first_valid_runup = 0;
  int   first_rundown_runup = 0;       // the run-up of the first run-down counted
  int   valid_runup [0:15];            // the run-up of each valid pulse counted
  logic valid_ovr [0:15];

  always @(negedge clk)
    if (counting) begin
      if (up && !counted_up) counted_runups++;
      if (dn && !counted_dn && first_rundown_runup == 0) first_rundown_runup = counted_runups;
      if (valid === 1'b1 && counted_runups > 0) begin
        if (counted_valids < 16) begin
          valid_runup[counted_valids] = counted_runups;
          valid_ovr[counted_valids] = ovr;
        end
        counted_valids++;
        if (ovr) counted_ovr++;
        if (counted_valids == 1) first_valid_runup = counted_runups;
      end
      counted_up = up;
      counted_dn = dn;
    end

  task automatic start_counting;
    counted_runups = 0;
    counted_valids = 0;
    counted_ovr = 0;
    first_valid_runup = 0;
    first_rundown_runup = 0;
    counted_up = up;
    counted_dn = dn;
    counting = 1'b1;
  endtask

  // STIMULUS: inputs move 10 ns after a falling edge, the current only while the sensor is on dump
  task automatic convert(input real current);
    wait (up === 1'b0);
    @(negedge clk);
    #10 iin = current;
    @(posedge up);
    @(negedge up);
  endtask

  task automatic hold_case(input int which, input string name, input logic in_rundown);
    case_name = name;
    if (in_rundown) @(posedge dn);
    else            @(posedge up);
    repeat (30) @(negedge clk);
    #10;
    case (which)
      0: run = 1'b0;
      1: ready = 1'b0;
      default: rst_n = 1'b0;
    endcase
    #1;
    if (which == 2 && !(rst && !up && !dn && !pre && !valid)) fail("outputs not in hold 1 ns after rst_n fell");
    repeat (20) @(negedge clk);
    #10;
    run = 1'b1;
    ready = 1'b1;
    rst_n = 1'b1;
    convert(60e-9);   // primes
    convert(60e-9);
    convert(60e-9);
  endtask

  // FIRST VALID AFTER A HOLD (X4): a zero input with the comparator's offset at offset. vint starts at
  // vcm, below the trip point for a positive offset. For a negative one it starts above, and only the
  // pedestal walks it down, one conversion without a run-down at a time, until a run-down ends on a
  // trip and primes; the conversion after it gives the first valid.
  task automatic first_valid_case(input real offset, input string name, output int waited, output int walked);
    real offset_before;
    case_name = name;
    wait (up === 1'b0);
    @(negedge clk);
    #10;
    offset_before = channel.cmp_offset;
    channel.cmp_offset = offset;
    iin = 0.0;
    run = 1'b0;
    repeat (20) @(negedge clk);
    #10 run = 1'b1;
    start_counting;
    while (counted_valids == 0 && counted_runups <= WALK_MOST + 4) @(negedge clk);
    counting = 1'b0;
    waited = counted_valids == 0 ? -1 : first_valid_runup - 1;
    walked = first_rundown_runup - 1;
    if (waited < 0)
      fail($sformatf("no valid in %0d conversions after the hold", counted_runups));
    else if (waited != walked + 1)
      fail($sformatf("the first valid after %0d conversions, the first run-down in conversion %0d", waited, walked + 1));
    if (offset > 0 && walked != 0)
      fail($sformatf("%0d conversions without a run-down where vint starts below the trip point", walked));
    if (offset < 0 && (walked < WALK_LEAST || walked > WALK_MOST))
      fail($sformatf("%0d conversions without a run-down where the pedestal walks %.1f mV", walked, -offset * 1e3));
    repeat (3) convert(0.0);

    // the trip point moves with the offset, so it returns during a hold
    wait (up === 1'b0);
    @(negedge clk);
    #10 run = 1'b0;
    channel.cmp_offset = offset_before;
    repeat (20) @(negedge clk);
    #10 run = 1'b1;
    repeat (3) convert(60e-9);
  endtask

  task automatic report;
    if (conversions_checked < 20) fail($sformatf("only %0d conversions judged against 64 Iin/Iref", conversions_checked));
    if (zero_conversions < 8) fail("the zero case ran too few conversions");
    if (overrange_conversions < 1) fail("no conversion past 255");
    if (timeouts < 1) fail("no time-out");
    if (holds < 4) fail("a hold case did not run");
    if (late_decisions < 2 || edge_decisions - late_decisions < 2)
      fail("the late-decision case met too few decisions at the edge");
    if (late_conversions_checked < 10) fail("the late-decision case judged too few conversions");
    if (before_valid_offset_plus < 0 || before_valid_offset_minus < 0) fail("a first-valid case did not run");
    if (overrange_valids < 0) fail("the above-full-scale case did not run");
    $display("clocks = %0d", clocks);
    $display("conversions = %0d", conversions_ended);
    $display("conversions_checked = %0d", conversions_checked);
    $display("conversions_valid = %0d", conversions_valid);
    $display("zero_conversions = %0d", zero_conversions);
    $display("overrange_conversions = %0d", overrange_conversions);
    $display("timeouts = %0d", timeouts);
    $display("holds = %0d", holds);
    $display("gated_pulses = %0d", gated_pulses);
    $display("edge_decisions = %0d", edge_decisions);
    $display("late_decisions = %0d", late_decisions);
    $display("late_conversions_checked = %0d", late_conversions_checked);
    $display("before_valid_offset_plus = %0d", before_valid_offset_plus);
    $display("before_valid_offset_minus = %0d", before_valid_offset_minus);
    $display("without_rundown_offset_plus = %0d", walked_offset_plus);
    $display("without_rundown_offset_minus = %0d", walked_offset_minus);
    $display("overrange_valid_pulses = %0d", overrange_valids);
    $display("overrange_valid_pulses_ovr = %0d", overrange_valids_ovr);
    $display("overrange_return_valid_conversion = %0d", overrange_return_valid);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin : limit
    #(TIME_LIMIT);
    fail("time limit: a case never finished");
    report;
  end

  // CASES
  initial begin : cases
    // RESET: rst_n low for ten clocks, then the first conversion primes
    repeat (10) @(negedge clk);
    #10 rst_n = 1'b1;

    // NORMAL CONVERSIONS across the range, each judged after the one before it ended by a trip
    case_name = "normal";
    convert(100e-9);
    convert(20e-9);
    convert(20e-9);
    convert(100e-9);
    convert(100e-9);
    convert(180e-9);
    convert(180e-9);
    convert(200e-9);
    convert(200e-9);
    convert(5e-9);
    convert(5e-9);

    // ZERO INPUT after zero input: the pedestal walks vint down, codes at most the zero code
    case_name = "zero";
    repeat (10) convert(0.0);

    // OVER-RANGE: 255 to 258 clocks, then 276, code 255 with ovr past 255, then back in range
    case_name = "over-range";
    for (int step = 0; step < 6; step++) convert(200.3e-9 + step * 0.4e-9);
    convert(215e-9);
    convert(100e-9);
    convert(100e-9);

    // TIME-OUT: 332 clocks stopped at 320; the next conversion primes again and is not valid
    case_name = "time-out";
    convert(260e-9);
    convert(100e-9);
    convert(100e-9);
    convert(100e-9);

    // ABOVE FULL SCALE (X4): from a primed state, four conversions at 260 nA time out and only the
    // first gives valid, with ovr. Back at 100 nA the first run-down ends on a trip and primes, and
    // the second conversion gives valid again.
    case_name = "above full scale";
    convert(100e-9);
    start_counting;
    repeat (4) convert(260e-9);
    repeat (3) convert(100e-9);
    counting = 1'b0;
    overrange_valids = 0;
    overrange_valids_ovr = 0;
    overrange_return_valid = -1;
    for (int index = 0; index < counted_valids && index < 16; index++)
      if (valid_runup[index] <= 4) begin
        overrange_valids++;
        if (valid_ovr[index]) overrange_valids_ovr++;
      end else if (overrange_return_valid < 0) overrange_return_valid = valid_runup[index] - 4;
    if (overrange_valids != 1 || overrange_valids_ovr != 1 || valid_runup[0] != 1)
      fail($sformatf("%0d valid pulses, %0d with ovr, over four time-outs; one after the first expected",
                     overrange_valids, overrange_valids_ovr));
    if (overrange_return_valid != 2)
      fail($sformatf("valid returns at conversion %0d at 100 nA after the time-outs, 2 expected",
                     overrange_return_valid));

    // FIRST VALID AFTER A HOLD with the comparator's offset at +-3 sigma and a zero input
    first_valid_case(OFFSET_3SIGMA, "offset +7.5 mV, zero input", before_valid_offset_plus, walked_offset_plus);
    first_valid_case(-OFFSET_3SIGMA, "offset -7.5 mV, zero input", before_valid_offset_minus, walked_offset_minus);

    // HOLD: run and rst_n falling in a run-up, ready in a run-down
    hold_case(0, "run low", 1'b0);
    hold_case(1, "ready low", 1'b1);
    hold_case(2, "rst_n low", 1'b0);

    // LATE DECISIONS (R1): cmp moving within 2 ps of the rising edge at crossings of little overdrive
    case_name = "late decision";
    wait (up === 1'b0);
    @(negedge clk);
    #10 iin = 40e-9;
    @(posedge up);
    #10 forced_cmp = cmp;
    forcing = 1'b1;
    force channel.cmp = forced_cmp;
    @(negedge up);
    for (int step = 1; step < 30; step++) convert(40e-9 + step * 1.37e-9);
    wait (up === 1'b0);
    @(negedge clk);
    #10 iin = 50e-9;
    @(posedge up);
    #10 release channel.cmp;
    forcing = 1'b0;
    @(negedge up);

    // END: the last conversion's valid window closes as the next run-up starts
    case_name = "end";
    convert(50e-9);
    convert(50e-9);
    report;
  end

endmodule
