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
  output logic       reset,
  output logic       done,
  output logic       sdo
);

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  // Every output is a flop on the rising clk edge. Comparison c takes steps 2c
  // (eq high, new en and flp) and 2c+1 (eq low, integration). The external
  // latch comparator fires on the rising edge that closes step 2c+1, and this
  // block takes its held output one edge later, on the rising edge that closes
  // step 2c+2. The flp bits found from comparison c therefore reach the slices
  // at the start of comparison c+2, which never needs them earlier in this
  // order. Step 28 only waits for the last decision. It keeps eq high, because
  // the comparator's clock runs only in cycles with eq low, so that it does not
  // fire again on the edge that takes the last decision.
  localparam logic [4:0] LAST_STEP = 5'd28;

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SEARCH = 2'd1,
    DONE   = 2'd2
  } state_t;

  state_t     state;
  logic [4:0] step;
  logic [7:0] code;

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
      state <= IDLE;
      step  <= 5'd0;
      code  <= 8'h00;
      en    <= 8'h00;
      flp   <= 8'h00;
      trim  <= 1'b0;
      eq    <= 1'b0;
      reset <= 1'b0;
      done  <= 1'b0;
      sdo   <= 1'b0;
    end else if (!test) begin
      state <= IDLE;
      step  <= 5'd0;
      code  <= 8'h00;
      en    <= 8'h00;
      flp   <= 8'h00;
      trim  <= 1'b0;
      eq    <= 1'b0;
      reset <= 1'b0;
      done  <= 1'b0;
      sdo   <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state <= SEARCH;
          step  <= 5'd0;
          en    <= group_mask(4'd0);
          flp   <= code;
          trim  <= 1'b1;
          eq    <= 1'b1;
        end

        SEARCH: begin
          step <= step + 5'd1;
          if (!step[0] && step != 5'd0)
            code <= code_next;
          if (step[0]) begin
            eq <= 1'b1;
            if (step != LAST_STEP - 5'd1) begin
              en  <= group_mask(step[4:1] + 4'd1);
              flp <= code;
            end
          end else begin
            eq <= 1'b0;
          end
          if (step == LAST_STEP) begin
            state <= DONE;
            code  <= code_next;
            en    <= 8'hff;
            flp   <= code_next;
            trim  <= 1'b0;
            eq    <= 1'b0;
            reset <= 1'b1;
            done  <= 1'b1;
            sdo   <= code_next[7];
          end
        end

        DONE: begin
          code  <= {code[6:0], code[7]};
          reset <= 1'b0;
          sdo   <= code[6];
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
