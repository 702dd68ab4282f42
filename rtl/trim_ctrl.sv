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

  state_t     state;
  logic [4:0] step;
  logic [7:0] code;
  logic [7:0] en_next;
  logic [7:0] flp_next;
  logic       eq_next;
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

  assign decided   = step[4:1] - 4'd1;
  assign code_next = (decision ^ decided[0]) ? code ^ group_mask(decided) : code;

  // --------------------------------------------------------------------------
  // State and outputs
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      step     <= 5'd0;
      code     <= 8'h00;
      en_next  <= 8'h00;
      flp_next <= 8'h00;
      trim     <= 1'b0;
      eq_next  <= 1'b0;
      reset    <= 1'b0;
      done     <= 1'b0;
      sdo      <= 1'b0;
    end else if (!test) begin
      state    <= IDLE;
      step     <= 5'd0;
      code     <= 8'h00;
      en_next  <= 8'h00;
      flp_next <= 8'h00;
      trim     <= 1'b0;
      eq_next  <= 1'b0;
      reset    <= 1'b0;
      done     <= 1'b0;
      sdo      <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state    <= SEARCH;
          step     <= 5'd0;
          en_next  <= group_mask(4'd0);
          flp_next <= code;
          trim     <= 1'b1;
          eq_next  <= 1'b1;
        end

        SEARCH: begin
          step     <= step + 5'd1;
          if (!step[0] && step != 5'd0)
            code     <= code_next;
          eq_next  <= step[0];
          if (step[0] && step != LAST_STEP - 5'd1) begin
            en_next  <= group_mask(step[4:1] + 4'd1);
            flp_next <= code;
          end
          if (step == LAST_STEP) begin
            state    <= DONE;
            code     <= code_next;
            en_next  <= 8'hff;
            flp_next <= code_next;
            trim     <= 1'b0;
            eq_next  <= 1'b0;
            reset    <= 1'b1;
            done     <= 1'b1;
            sdo      <= code_next[7];
          end
        end

        DONE: begin
          code     <= {code[6:0], code[7]};
          reset    <= 1'b0;
          sdo      <= code[6];
        end

        default: state <= IDLE;
      endcase
    end
  end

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
      en      <= en_next;
      flp     <= flp_next;
      eq_held <= eq_next;
      fire    <= test && trim && !eq_next;
      arm     <= test && trim;
    end
  end

  assign eq = eq_next && eq_held;

endmodule
