// ============================================================================
// trim_bench.sv  trim logic and boundary cells against a reference search
// ============================================================================
`timescale 1ns / 1ps

module trim_bench;

  import analog_path::*;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------
  localparam realtime HALF_PERIOD     = 25000.0;
  localparam realtime PERIOD          = 2 * HALF_PERIOD;
  localparam realtime SETTLE          = 1000.0;
  localparam realtime STALL           = 7 * PERIOD;
  localparam int      SLICES          = 8;
  localparam int      COMPARISONS     = 14;
  localparam int      DONE_EDGE       = 30;
  localparam int      LAST_EDGE       = DONE_EDGE + 7;
  localparam int      RANDOM_SETS     = 128;
  localparam int      SLICE_SIGMA     = 1000;
  localparam int      THRESHOLD_SIGMA = 300;
  localparam int      PRINTED         = 60;

  // Interruptions of a search
  localparam int      RUN_THROUGH     = 0;
  localparam int      DROP_TEST       = 1;
  localparam int      ASSERT_RESET    = 2;
  localparam int      STOP_CLOCK      = 3;

  // Mode changes in turn, and those that land in the read-out
  localparam bit [5:0] READOUT_CHANGES = 6'b110100;

  function automatic int mode_change(input int index);
    case (index)
      0, 5:    mode_change = DROP_TEST;
      1, 2:    mode_change = ASSERT_RESET;
      default: mode_change = STOP_CLOCK;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Pins and the device
  // --------------------------------------------------------------------------
  logic       trim_clk = 1'b0;
  logic       rst_n    = 1'b0;
  logic       test     = 1'b0;
  logic [7:0] flp_pins = 8'h00;

  wire        vdd = 1'b1;
  wire        vss = 1'b0;
  wire        test_high = 1'b1;
  wire        held_low  = 1'b0;
  wire        clk_pin   = trim_clk;
  wire        rst_pin   = rst_n;
  wire        test_pin  = test;
  wire [7:0]  flp_net   = flp_pins;
  wire        outp, outn, done, sdo;
  wire        powerup_outp, powerup_outn, powerup_done, powerup_sdo;

  hammer_slice dut (
    .VDD(vdd), .VSS(vss), .INP(vss), .INN(vss), .OUTP(outp), .OUTN(outn),
    .IBIAS(vss), .CHOP_CLK(vss), .TRIM_CLK(clk_pin), .RST_N(rst_pin), .TEST(test_pin),
    .DONE(done), .SDO(sdo),
    .FLP0(flp_net[0]), .FLP1(flp_net[1]), .FLP2(flp_net[2]), .FLP3(flp_net[3]),
    .FLP4(flp_net[4]), .FLP5(flp_net[5]), .FLP6(flp_net[6]), .FLP7(flp_net[7])
  );

  // A second part powers up in trim mode and stays in reset, for the reset
  // checks alone.
  hammer_slice powerup (
    .VDD(vdd), .VSS(vss), .INP(vss), .INN(vss), .OUTP(powerup_outp), .OUTN(powerup_outn),
    .IBIAS(vss), .CHOP_CLK(vss), .TRIM_CLK(clk_pin), .RST_N(held_low), .TEST(test_high),
    .DONE(powerup_done), .SDO(powerup_sdo),
    .FLP0(vss), .FLP1(vss), .FLP2(vss), .FLP3(vss),
    .FLP4(vss), .FLP5(vss), .FLP6(vss), .FLP7(vss)
  );

  // --------------------------------------------------------------------------
  // Observed nets
  // --------------------------------------------------------------------------
  wire [7:0]  enable = {dut.ens7, dut.ens6, dut.ens5, dut.ens4, dut.ens3, dut.ens2, dut.ens1, dut.ens0};
  wire [7:0]  flip   = {dut.flps7, dut.flps6, dut.flps5, dut.flps4, dut.flps3, dut.flps2, dut.flps1, dut.flps0};

  // trim_ctrl: en[7:0] flp[7:0] trim eq fire arm reset done sdo
  wire [22:0] logic_outputs = dut.alogic.pins_out;
  wire [22:0] powerup_logic_outputs = powerup.alogic.pins_out;

  // Boundary: slice enables, slice flips, trim eq reset latch_clk latch_rst DONE SDO
  wire [22:0] boundary_outputs = {enable, flip, dut.trim, dut.eq, dut.reset,
                                  dut.latch_clk, dut.latch_rst, done, sdo};
  wire [22:0] powerup_boundary_outputs = {
    powerup.ens7, powerup.ens6, powerup.ens5, powerup.ens4,
    powerup.ens3, powerup.ens2, powerup.ens1, powerup.ens0,
    powerup.flps7, powerup.flps6, powerup.flps5, powerup.flps4,
    powerup.flps3, powerup.flps2, powerup.flps1, powerup.flps0,
    powerup.trim, powerup.eq, powerup.reset, powerup.latch_clk, powerup.latch_rst,
    powerup_done, powerup_sdo};

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------
  int    failures        = 0;
  int    unknown_outputs = 0;
  int    cases           = 0;
  int    directed        = 0;
  int    mode_changes    = 0;
  int    seed            = 1913;
  string where           = "power-up";

  function automatic string bits(input logic [31:0] value, input int width);
    string text = "";
    for (int bit_index = width - 1; bit_index >= 0; bit_index--)
      case (value[bit_index])
        1'b0:    text = {text, "0"};
        1'b1:    text = {text, "1"};
        1'bz:    text = {text, "z"};
        default: text = {text, "x"};
      endcase
    return text;
  endfunction

  // A reduction stands in for $isunknown, which returned X for known inputs
  // after its first call in an automatic function under Icarus 13.
  function automatic bit is_unknown(input logic [31:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINTED)
      $display("logic: fail %s: %s at %0.1f us", where, message, $realtime / 1000.0);
  endtask

  task automatic expect_bits(input string what, input logic [31:0] got, input logic [31:0] expected,
                             input int width);
    logic [31:0] mask;
    mask = (width >= 32) ? '1 : (32'd1 << width) - 1;
    if (is_unknown(expected & mask))
      fail($sformatf("%s has an unknown expected value %s", what, bits(expected, width)));
    else if ((got & mask) !== (expected & mask))
      fail($sformatf("%s is %s, %s expected", what, bits(got, width), bits(expected, width)));
  endtask

  task automatic expect_known(input string what, input logic [31:0] got, input int width);
    logic [31:0] mask;
    mask = (width >= 32) ? '1 : (32'd1 << width) - 1;
    if (is_unknown(got & mask))
      fail($sformatf("%s is %s, a logic level expected", what, bits(got, width)));
  endtask

  // Every unknown output bit counts once at each reset check.
  task automatic check_known(input string moment, input logic [22:0] logic_side,
                             input logic [22:0] boundary_side);
    int count;
    count = 0;
    for (int bit_index = 0; bit_index < 23; bit_index++) begin
      if (is_unknown(logic_side[bit_index]))
        count++;
      if (is_unknown(boundary_side[bit_index]))
        count++;
    end
    if (count > 0)
      $display("logic: unknown %s: trim_ctrl %s boundary %s", moment, bits(logic_side, 23),
               bits(boundary_side, 23));
    unknown_outputs += count;
  endtask

  // --------------------------------------------------------------------------
  // Reference search
  // --------------------------------------------------------------------------
  // Single slices, then pairs, then quads. Groups are numbered from 1 within a
  // stage, and an odd group is flipped when the comparator reads its offset as
  // positive, an even one when it reads it as negative. The comparator reads
  // the sign of v(O1P,O1N), and the first stage inverts, so a decision of 1
  // comes from a negative offset at the gm1 input.
  logic [7:0] reference_enable   [COMPARISONS];
  logic [7:0] reference_flip     [COMPARISONS];
  logic       reference_decision [COMPARISONS];
  logic [7:0] reference_code;

  task automatic reference_search();
    logic [7:0] code;
    logic [7:0] members;
    logic       taken;
    int         comparison;
    code       = 8'h00;
    comparison = 0;
    for (int size = 1; size < SLICES; size *= 2)
      for (int group = 1; group <= SLICES / size; group++) begin
        members = ((8'd1 << size) - 8'd1) << ((group - 1) * size);
        taken   = decision(members, code);
        reference_enable[comparison]   = members;
        reference_flip[comparison]     = code;
        reference_decision[comparison] = taken;
        if ((group % 2 == 1) ? (taken == 1'b1) : (taken == 1'b0))
          code ^= members;
        comparison++;
      end
    reference_code = code;
  endtask

  // --------------------------------------------------------------------------
  // Offsets
  // --------------------------------------------------------------------------
  task automatic draw_offsets(input int threshold_sigma);
    for (int slice = 0; slice < SLICES; slice++)
      slice_offset[slice] = $dist_normal(seed, 0, SLICE_SIGMA);
    threshold = $dist_normal(seed, 0, threshold_sigma);
  endtask

  task automatic set_offsets(input int common, input int step, input int comparator);
    for (int slice = 0; slice < SLICES; slice++)
      slice_offset[slice] = common + step * slice;
    threshold = comparator;
  endtask

  // --------------------------------------------------------------------------
  // Comparisons seen at the latch
  // --------------------------------------------------------------------------
  int         edge_number = 0;
  int         firings     = 0;
  int         fired_edge;
  logic [7:0] fired_enable;
  logic [7:0] fired_flip;
  realtime    fired_at, fired_released, fired_equalised, fired_pattern;
  realtime    latch_rose_at = -1.0;

  always @(posedge dut.latch_clk) begin
    latch_rose_at = $realtime;
    firings++;
    fired_edge      = edge_number;
    fired_enable    = enable;
    fired_flip      = flip;
    fired_at        = $realtime;
    fired_released  = dut.xcore.released_at;
    fired_equalised = dut.xcore.equalised_at;
    fired_pattern   = dut.xcore.pattern_at;
  end

  // The comparator decides while its clock is high, so EQ and the slice
  // pattern keep still from the rising edge of the latch clock to its fall.
  // Zero-delay cells order same-time events freely, so an edge at the very
  // time of the latch clock's rise counts too.
  function automatic bit latch_deciding();
    return test === 1'b1 && rst_n === 1'b1 &&
           (dut.latch_clk === 1'b1 || $realtime == latch_rose_at);
  endfunction

  always @(posedge dut.eq)
    if (latch_deciding())
      fail("EQ rose while the latch decided");

  always @(enable or flip)
    if (latch_deciding())
      fail("slice pattern moved while the latch decided");

  // Nothing may move while the clock is stopped.
  logic stalled = 1'b0;
  int   stall_changes;

  always @(logic_outputs or boundary_outputs or dut.decision)
    if (stalled)
      stall_changes++;

  // --------------------------------------------------------------------------
  // States outside the search
  // --------------------------------------------------------------------------
  task automatic expect_normal(input string moment);
    expect_bits({moment, ", slice flips against FLP"}, flip, flp_pins, 8);
    expect_bits({moment, ", slice enables"}, enable, 8'hff, 8);
    expect_bits({moment, ", trim eq reset"}, {dut.trim, dut.eq, dut.reset}, {2'b00, !rst_n}, 3);
    expect_bits({moment, ", latch clock and reset"}, {dut.latch_clk, dut.latch_rst}, 2'b01, 2);
    expect_bits({moment, ", decision"}, dut.decision, 1'b0, 1);
    expect_bits({moment, ", DONE and SDO"}, {done, sdo}, 2'b00, 2);
  endtask

  // Normal mode passes FLP[7:0] with every slice enabled, whatever the logic
  // holds.
  task automatic check_normal(input logic [7:0] fused);
    logic [7:0] pattern;
    for (int step = 0; step < 6; step++) begin
      case (step)
        0:       pattern = fused;
        1:       pattern = ~fused;
        2:       pattern = 8'h00;
        3:       pattern = 8'hff;
        4:       pattern = 8'd1 << (cases % SLICES);
        default: pattern = $dist_uniform(seed, 0, 255);
      endcase
      flp_pins = pattern;
      #(SETTLE);
      expect_normal($sformatf("normal mode, FLP %s", bits(pattern, 8)));
    end
    flp_pins = fused;
    #(SETTLE);
  endtask

  // TEST low clears the logic on the clock, so two cycles leave every
  // trim_ctrl output low.
  task automatic clock_normal(input int cycles);
    int fired_before;
    fired_before = firings;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      trim_clk = 1'b1;
      #(SETTLE);
      expect_normal("normal mode, clock high");
      #(HALF_PERIOD - SETTLE);
      trim_clk = 1'b0;
      #(SETTLE);
      expect_normal("normal mode, clock low");
      #(HALF_PERIOD - SETTLE);
    end
    expect_bits("trim_ctrl outputs after cycles in normal mode", logic_outputs, 23'h0, 23);
    expect_bits("latch firings in normal mode", firings - fired_before, 0, 8);
  endtask

  task automatic expect_reset(input string moment);
    expect_bits({moment, ", trim_ctrl outputs"}, logic_outputs, 23'h0, 23);
    expect_bits({moment, ", slice enables"}, enable, test ? 8'h00 : 8'hff, 8);
    expect_bits({moment, ", slice flips"}, flip, test ? 8'h00 : flp_pins, 8);
    expect_bits({moment, ", trim eq reset"}, {dut.trim, dut.eq, dut.reset}, 3'b001, 3);
    expect_bits({moment, ", latch clock and reset"}, {dut.latch_clk, dut.latch_rst}, 2'b01, 2);
    expect_bits({moment, ", decision"}, dut.decision, 1'b0, 1);
    expect_bits({moment, ", DONE and SDO"}, {done, sdo}, 2'b00, 2);
    check_known({where, ", ", moment}, logic_outputs, boundary_outputs);
  endtask

  // RST_N low with the clock running keeps the cleared state.
  task automatic clock_reset(input int cycles);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      trim_clk = 1'b1;
      #(SETTLE);
      expect_reset("reset, clock high");
      #(HALF_PERIOD - SETTLE);
      trim_clk = 1'b0;
      #(SETTLE);
      expect_reset("reset, clock low");
      #(HALF_PERIOD - SETTLE);
    end
  endtask

  // --------------------------------------------------------------------------
  // One search
  // --------------------------------------------------------------------------
  // Starts with the logic cleared, TEST high and the clock low, and ends with
  // the clock low after the last bit on SDO. Rising edge 2c+3 closes the
  // integration of comparison c, and edge 30 raises DONE. An interruption is
  // made half-way through the high or the low phase that follows at_edge.
  task automatic run_search(input int interruption, input int at_edge, input bit in_high_phase);
    int          expected_firings;
    int          comparison;
    logic [7:0]  read_code;
    logic [7:0]  members;
    bit          interrupt;
    bit          ended;

    reference_search();
    ended     = 1'b0;
    firings   = 0;
    read_code = 8'hxx;

    for (int edge_index = 1; edge_index <= LAST_EDGE && !ended; edge_index++) begin
      edge_number = edge_index;
      interrupt   = interruption != RUN_THROUGH && edge_index == at_edge;

      // Decision held until the logic takes it
      if (edge_index >= 4 && edge_index % 2 == 0 && edge_index <= DONE_EDGE) begin
        comparison = (edge_index - 4) / 2;
        expect_bits($sformatf("decision %0d before the edge that takes it", comparison),
                    dut.decision, reference_decision[comparison], 1);
      end

      trim_clk = 1'b1;
      #(SETTLE);

      // Latch firings
      expected_firings = (edge_index < 3) ? 0 : (edge_index - 1) / 2;
      if (expected_firings > COMPARISONS)
        expected_firings = COMPARISONS;
      expect_bits($sformatf("latch firings after edge %0d", edge_index), firings, expected_firings, 8);

      if (edge_index >= 3 && edge_index % 2 == 1 && edge_index < DONE_EDGE) begin
        comparison = (edge_index - 3) / 2;
        members    = reference_enable[comparison];
        expect_bits($sformatf("edge of comparison %0d", comparison), fired_edge, edge_index, 8);
        expect_bits($sformatf("slice enables in comparison %0d", comparison), fired_enable, members, 8);
        expect_known($sformatf("slice flips in comparison %0d", comparison), fired_flip, 8);
        expect_bits($sformatf("flips of the enabled slices in comparison %0d", comparison),
                    fired_flip & members, reference_flip[comparison] & members, 8);
        expect_bits($sformatf("decision %0d", comparison), dut.decision, reference_decision[comparison], 1);
        if (fired_at - fired_released < PERIOD)
          fail($sformatf("comparison %0d integrated for %0.2f us, one period expected", comparison,
                         (fired_at - fired_released) / 1000.0));
        if (fired_equalised > fired_released)
          fail($sformatf("EQ rose again before comparison %0d was decided", comparison));
        else if (fired_released - fired_equalised < HALF_PERIOD || fired_released - fired_pattern < HALF_PERIOD)
          fail($sformatf("comparison %0d released EQ %0.2f us after it rose and %0.2f us after the pattern",
                         comparison, (fired_released - fired_equalised) / 1000.0,
                         (fired_released - fired_pattern) / 1000.0));
      end

      // Status after the rising edge
      if (edge_index < DONE_EDGE) begin
        expect_bits($sformatf("DONE after edge %0d", edge_index), done, 1'b0, 1);
        expect_bits($sformatf("trim and reset after edge %0d", edge_index), {dut.trim, dut.reset}, 2'b10, 2);
        expect_known($sformatf("SDO after edge %0d", edge_index), sdo, 1);
      end else begin
        expect_bits($sformatf("DONE after edge %0d", edge_index), done, 1'b1, 1);
        expect_bits($sformatf("trim eq after edge %0d", edge_index), {dut.trim, dut.eq}, 2'b00, 2);
        expect_bits($sformatf("reset after edge %0d", edge_index), dut.reset, edge_index == DONE_EDGE, 1);
        read_code[LAST_EDGE - edge_index] = sdo;
      end

      if (interrupt && in_high_phase) begin
        #(HALF_PERIOD / 2 - SETTLE);
        interrupt_search(interruption);
        ended = interruption != STOP_CLOCK;
        if (!ended)
          #(HALF_PERIOD / 2);
      end else begin
        #(HALF_PERIOD - SETTLE);
      end

      if (!ended) begin
        trim_clk = 1'b0;
        #(SETTLE);

        // After DONE the code stays on the slices, every one enabled.
        if (edge_index >= DONE_EDGE) begin
          expect_bits($sformatf("slice enables after edge %0d", edge_index), enable, 8'hff, 8);
          expect_bits($sformatf("slice flips after edge %0d", edge_index), flip, reference_code, 8);
          expect_bits($sformatf("reset after the fall of edge %0d", edge_index), dut.reset,
                      edge_index == DONE_EDGE, 1);
          expect_bits($sformatf("latch reset and decision after edge %0d", edge_index),
                      {dut.latch_rst, dut.decision}, 2'b10, 2);
        end

        if (interrupt && !in_high_phase) begin
          #(HALF_PERIOD / 2 - SETTLE);
          interrupt_search(interruption);
          ended = interruption != STOP_CLOCK;
          if (!ended)
            #(HALF_PERIOD / 2);
        end else begin
          #(HALF_PERIOD - SETTLE);
        end
      end
    end

    if (!ended) begin
      expect_bits("code read on SDO", read_code, reference_code, 8);
      expect_bits("latch firings in the search", firings, COMPARISONS, 8);
    end
  endtask

  task automatic interrupt_search(input int interruption);
    logic [22:0] logic_before, boundary_before;
    case (interruption)
      DROP_TEST: begin
        test = 1'b0;
        #(SETTLE);
        expect_normal("TEST dropped");
      end
      ASSERT_RESET: begin
        rst_n = 1'b0;
        #(SETTLE);
        expect_reset("RST_N asserted");
      end
      STOP_CLOCK: begin
        logic_before    = logic_outputs;
        boundary_before = boundary_outputs;
        stall_changes   = 0;
        stalled         = 1'b1;
        #(STALL);
        stalled         = 1'b0;
        expect_bits("changes while the clock was stopped", stall_changes, 0, 8);
        expect_bits("trim_ctrl outputs across the stop", logic_outputs, logic_before, 23);
        expect_bits("boundary outputs across the stop", boundary_outputs, boundary_before, 23);
      end
      default: fail("unknown interruption");
    endcase
  endtask

  // --------------------------------------------------------------------------
  // One part through the tester's steps
  // --------------------------------------------------------------------------
  // TEST rises half a period ahead of the first edge, and the found code is
  // fused back onto FLP[7:0] once TEST is low.
  task automatic finish_part();
    #(HALF_PERIOD / 2);
    test = 1'b0;
    #(HALF_PERIOD / 2);
    check_normal(reference_code);
    clock_normal(2);
  endtask

  task automatic trim_part();
    #(HALF_PERIOD / 2);
    test = 1'b1;
    #(HALF_PERIOD / 2);
    run_search(RUN_THROUGH, 0, 1'b0);
    finish_part();
  endtask

  // An interrupted search, then a fresh one on the same part
  task automatic interrupted_part(input int interruption, input int at_edge, input bit in_high_phase);
    mode_changes++;
    #(HALF_PERIOD / 2);
    test = 1'b1;
    #(HALF_PERIOD / 2);
    run_search(interruption, at_edge, in_high_phase);

    if (interruption == STOP_CLOCK) begin
      finish_part();
    end else begin
      // Rest of the interrupted cycle
      #(HALF_PERIOD / 2);
      if (in_high_phase) begin
        trim_clk = 1'b0;
        #(HALF_PERIOD);
      end

      if (interruption == DROP_TEST) begin
        clock_normal(2);
        where = {where, ", fresh search"};
        trim_part();
      end else begin
        clock_reset(2);
        rst_n = 1'b1;
        #(HALF_PERIOD);
        where = {where, ", fresh search"};
        run_search(RUN_THROUGH, 0, 1'b0);
        finish_part();
      end
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    int interruption;
    bit in_readout;

    // Power-up with RST_N low and the clock stopped
    #(SETTLE);
    expect_reset("TEST low");
    check_known("power-up, TEST high", powerup_logic_outputs, powerup_boundary_outputs);
    clock_reset(2);
    check_known("power-up, TEST high, clock running", powerup_logic_outputs, powerup_boundary_outputs);
    expect_bits("power-up in trim mode, trim_ctrl outputs", powerup_logic_outputs, 23'h0, 23);
    rst_n = 1'b1;
    #(HALF_PERIOD);
    where = "normal mode after reset";
    check_normal(8'h00);
    clock_normal(2);

    // Directed parts: all offsets zero, equal, a ramp, a dominant threshold
    for (int part = 0; part < 5; part++) begin
      case (part)
        0:       set_offsets(0, 0, 0);
        1:       set_offsets(800, 0, 0);
        2:       set_offsets(-1400, 400, 0);
        3:       set_offsets(300, -80, 20000);
        default: set_offsets(300, -80, -20000);
      endcase
      where = $sformatf("directed part %0d", part);
      directed++;
      trim_part();
    end

    // Random parts
    for (int part = 0; part < RANDOM_SETS; part++) begin
      draw_offsets(part % 8 == 7 ? 4 * THRESHOLD_SIGMA : THRESHOLD_SIGMA);
      where = $sformatf("random part %0d", part);
      cases++;
      trim_part();
    end

    // Mode changes, each on a part of its own
    for (int part = 0; part < 24; part++) begin
      draw_offsets(THRESHOLD_SIGMA);
      interruption = mode_change(part % 6);
      in_readout   = READOUT_CHANGES[part % 6];
      where = $sformatf("%s in %s %0d", interruption == DROP_TEST ? "TEST dropped" :
                        interruption == ASSERT_RESET ? "RST_N" : "clock stopped",
                        in_readout ? "read-out" : "search", part);
      interrupted_part(interruption, in_readout ? $dist_uniform(seed, DONE_EDGE, LAST_EDGE)
                                                : $dist_uniform(seed, 1, DONE_EDGE - 1), part % 4 < 2);
    end

    // RST_N in normal mode
    where = "RST_N in normal mode";
    rst_n = 1'b0;
    #(SETTLE);
    expect_reset("RST_N asserted");
    clock_reset(2);

    $display("logic: directed = %0d", directed);
    $display("logic: mode_changes = %0d", mode_changes);
    $display("logic: cases = %0d", cases);
    $display("logic: failures = %0d", failures);
    $display("logic: reset_unknown_outputs = %0d", unknown_outputs);
    $display("logic: end");
    $finish;
  end

endmodule
