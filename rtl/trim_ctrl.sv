// ============================================================================
// trim_ctrl.sv  slice polarity search and serial code readout
// ============================================================================

module trim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       decision,
  output logic [7:0] en,
  output logic [7:0] flp,
  output logic       trim,
  output logic       eq,
  output logic       fire,
  output logic       arm,
  output logic       reset,
  output logic       done,
  output logic       sdo
);

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  // The state machine runs on the rising clk edge. Comparison c takes steps 2c
  // (eq high, new en and flp) and 2c+1 (eq low, integration). The external
  // latch comparator fires on the rising edge that closes step 2c+1, and this
  // block takes its held output one edge later, on the rising edge that closes
  // step 2c+2. The flp bits found from comparison c therefore
  // reach the slices at the start of comparison c+2, which never needs them
  // earlier in this order. Step 28 only waits for the last decision, with eq
  // high so that the comparator does not fire on the edge that takes it.
  localparam logic [4:0] LAST_STEP = 5'd28;

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SEARCH = 2'd1,
    DONE   = 2'd2
  } state_t;

  // Registers of the rising edge, cleared together by RST_N and, on the
  // clock, by TEST low
  typedef struct packed {
    state_t     state;
    logic [4:0] step;
    logic [7:0] code;
    logic [7:0] en;
    logic [7:0] flp;
    logic       trim;
    logic       eq;
    logic       reset;
    logic       done;
    logic       sdo;
  } search_t;

  // IDLE encodes as zero, so the cleared state is all zeros.
  localparam search_t CLEAR = '0;

  search_t    now;
  search_t    next;
  logic       eq_held;

  // --------------------------------------------------------------------------
  // Groups
  // --------------------------------------------------------------------------
  function automatic logic [7:0] group_mask(input logic [3:0] comparison);
    if (comparison < 4'd8)
      group_mask = 8'b0000_0001 << comparison[2:0];
    else if (comparison < 4'd12)
      group_mask = 8'b0000_0011 << {comparison[1:0], 1'b0};
    else
      group_mask = 8'b0000_1111 << {comparison[0], 2'b00};
  endfunction

  // Within each stage the groups alternate from an odd first group, so the
  // group is odd-numbered exactly when the comparison index is even.
  logic [3:0] decided;
  logic [7:0] code_next;

  assign decided   = now.step[4:1] - 4'd1;
  assign code_next = (decision ^ decided[0]) ? now.code ^ group_mask(decided) : now.code;

  // --------------------------------------------------------------------------
  // Next state
  // --------------------------------------------------------------------------
  always_comb begin
    next = now;
    case (now.state)
      IDLE: begin
        next.state = SEARCH;
        next.step  = 5'd0;
        next.en    = group_mask(4'd0);
        next.flp   = now.code;
        next.trim  = 1'b1;
        next.eq    = 1'b1;
      end

      SEARCH: begin
        next.step = now.step + 5'd1;
        if (!now.step[0] && now.step != 5'd0)
          next.code = code_next;
        next.eq = now.step[0];
        if (now.step[0] && now.step != LAST_STEP - 5'd1) begin
          next.en  = group_mask(now.step[4:1] + 4'd1);
          next.flp = now.code;
        end
        if (now.step == LAST_STEP) begin
          next.state = DONE;
          next.code  = code_next;
          next.en    = 8'hff;
          next.flp   = code_next;
          next.trim  = 1'b0;
          next.eq    = 1'b0;
          next.reset = 1'b1;
          next.done  = 1'b1;
          next.sdo   = code_next[7];
        end
      end

      DONE: begin
        next.code  = {now.code[6:0], now.code[7]};
        next.reset = 1'b0;
        next.sdo   = now.code[6];
      end

      default: next.state = IDLE;
    endcase
  end

  // TEST low clears on the clock edge only. An asynchronous clear from TEST
  // would let a glitch on the tester's pin end a search between edges.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      now <= CLEAR;
    else
      now <= test ? next : CLEAR;
  end

  assign trim  = now.trim;
  assign reset = now.reset;
  assign done  = now.done;
  assign sdo   = now.sdo;

  // --------------------------------------------------------------------------
  // Analog outputs, comparator clock enable and latch arm
  // --------------------------------------------------------------------------
  // en, flp and the rise of eq reach the core on the falling edge after the
  // state machine sets them, and eq falls on the rising edge itself. The
  // first-stage outputs therefore hold from the rising edge that closes an
  // integration until the falling edge, and the comparator, whose clock
  // fire lets through for that high half-period only, never holds a decision
  // against inputs that EQ or a new slice pattern has begun to move.
  //
  // arm releases the latch's reset. It changes on the falling edge so that
  // the reset after the search comes half a period after the rising edge on
  // which the last decision is taken, not in a race with it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en      <= 8'h00;
      flp     <= 8'h00;
      eq_held <= 1'b0;
      fire    <= 1'b0;
      arm     <= 1'b0;
    end else begin
      en      <= now.en;
      flp     <= now.flp;
      eq_held <= now.eq;
      fire    <= test && now.trim && !now.eq;
      arm     <= test && now.trim;
    end
  end

  assign eq = now.eq && eq_held;

endmodule
