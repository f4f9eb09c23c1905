// Dual-slope conversion controller: run-up, counted run-down, pedestal precharge and reset hold.
module controller #(
  parameter int RUNUP_CLOCKS = 64,
  parameter int HOLD_CLOCKS  = 80,
  parameter int MAX_RUNDOWN  = 320
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       cmp,    // high while vint is above the trip point
  input  logic       ready,
  output logic       up,     // sensor on sum
  output logic       dn,     // reference on sum
  output logic       rst,    // switch across Cint closed
  output logic       pre,    // pedestal capacitor on avdd
  output logic       cmp_en, // comparator clock enable, for the clock gate (sg13g2_lgcp_1)
  output logic [7:0] code,
  output logic       valid,  // one clock per completed conversion
  output logic       ovr
);

  typedef enum logic [2:0] {HOLD, PRECHARGE, GAP, RUNUP, RUNDOWN} state_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // RUN AND READY SYNCHRONISERS
  logic [1:0] run_sync, ready_sync;
  logic       enable;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      run_sync   <= 2'b00;
      ready_sync <= 2'b00;
    end else begin
      run_sync   <= {run_sync[0], run};
      ready_sync <= {ready_sync[0], ready};
    end

  assign enable = run_sync[1] & ready_sync[1];

  // SEQUENCE
  state_t state, state_next;
  logic [6:0] hold_count;
  logic [5:0] runup_count;
  logic [8:0] count;         // clocks with dn high
  logic       primed;        // a run-down ended on a trip since reset or time-out
  logic       runup_last;
  logic       rundown_over;
  logic       timed_out;

  assign runup_last   = (state == RUNUP) && (runup_count == 6'(RUNUP_CLOCKS - 1));
  assign rundown_over = (state == RUNDOWN) && !dn;
  assign timed_out    = (count == 9'(MAX_RUNDOWN));

  always_comb begin
    state_next = state;
    case (state)
      HOLD:      if (hold_count == 7'(HOLD_CLOCKS - 1)) state_next = PRECHARGE;
      PRECHARGE: state_next = GAP;
      GAP:       state_next = RUNUP;
      RUNUP:     if (runup_last) state_next = RUNDOWN;
      RUNDOWN:   if (!dn) state_next = PRECHARGE;
      default:   state_next = HOLD;
    endcase
    if (!enable) state_next = HOLD;
  end

  // Exactly this flop samples cmp. A late decision costs one counted clock, which the residue carries.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)     dn <= 1'b0;
    else if (!enable) dn <= 1'b0;
    else              dn <= !cmp && (runup_last || (state == RUNDOWN && dn && count < 9'(MAX_RUNDOWN - 1)));

  // COMPARATOR CLOCK ENABLE
  // The clock gate latches cmp_en while clk is low and passes the clock pulse of clock m only if
  // cmp_en is high at the end of clock m-1; this flop sets it at the start of clock m-1 from the
  // state of clock m-2, so it is decoded two clocks ahead and never from cmp. Pulses fall in the
  // last three run-up clocks (runup_count 61 to 63, decoded from 59) and in every run-down clock,
  // plus two after the trip, which the dn flop ignores. The two decisions before the run-up's own
  // give it the same recent history as a run-down decision, as the comparator's trip point moves
  // by a fraction of a millivolt with that history.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cmp_en <= 1'b0;
    else          cmp_en <= enable && ((state == RUNUP && runup_count >= 6'(RUNUP_CLOCKS - 5)) ||
                                       (state == RUNDOWN && dn));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= HOLD;
      hold_count  <= '0;
      runup_count <= '0;
      count       <= '0;
      primed      <= 1'b0;
      up          <= 1'b0;
      rst         <= 1'b1;
      pre         <= 1'b0;
      code        <= '0;
      valid       <= 1'b0;
      ovr         <= 1'b0;
    end else begin
      state <= state_next;
      up    <= (state_next == RUNUP);
      rst   <= (state_next == HOLD);
      pre   <= (state_next == PRECHARGE);
      valid <= 1'b0;

      hold_count  <= (state == HOLD && enable) ? hold_count + 7'd1 : '0;
      runup_count <= (state == RUNUP) ? runup_count + 6'd1 : '0;

      if (runup_last)
        count <= '0;
      else if (state == RUNDOWN && dn)
        count <= count + 9'd1;

      if (!enable) begin
        primed <= 1'b0;
      end else if (rundown_over) begin
        if (primed) begin
          valid <= 1'b1;
          code  <= (count > 9'd255) ? 8'd255 : count[7:0];
          ovr   <= (count > 9'd255);
        end
        primed <= !timed_out && (primed || count != '0);
      end
    end

endmodule
