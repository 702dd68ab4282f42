// ============================================================================
// analog_path.sv  behavioural core and latch for the logic testbench
// ============================================================================
`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Offsets of one trimmed part
// ----------------------------------------------------------------------------
// Offsets are in microvolts at the gm1 input. The comparator's threshold is
// referred to the same input, as the model refers it.
package analog_path;

  int slice_offset [8];
  int threshold;

  // The first stage inverts from vg to O1, so v(O1P,O1N) is minus the input
  // offset of the enabled slices, each signed by its flip line. The X test
  // uses a reduction because $isunknown in an automatic function returned X
  // for known inputs after its first call in Icarus 13.
  function automatic logic decision(input logic [7:0] enable, input logic [7:0] flip);
    int sum;
    if ((^{enable, flip}) === 1'bx)
      return 1'bx;
    sum = 0;
    for (int slice = 0; slice < 8; slice++)
      if (enable[slice])
        sum += flip[slice] ? -slice_offset[slice] : slice_offset[slice];
    return -sum > threshold;
  endfunction

endpackage

// ----------------------------------------------------------------------------
// Analog core
// ----------------------------------------------------------------------------
// OUTP and OUTN carry the sign of v(O1P,O1N) less the threshold, as the
// second stage presents it to the latch. They are unknown while EQ is high,
// outside trim mode, and once the slice pattern moves during an integration.
module ccia (
  inout  wire  VDD,
  inout  wire  VSS,
  inout  wire  INP,
  inout  wire  INN,
  output logic OUTP,
  output logic OUTN,
  inout  wire  IBIAS,
  inout  wire  CHOP_CLK,
  input  wire  TRIM,
  input  wire  EQ,
  input  wire  RESET,
  input  wire  EN0, EN1, EN2, EN3, EN4, EN5, EN6, EN7,
  input  wire  FLP0, FLP1, FLP2, FLP3, FLP4, FLP5, FLP6, FLP7
);

  wire [7:0] enable = {EN7, EN6, EN5, EN4, EN3, EN2, EN1, EN0};
  wire [7:0] flip   = {FLP7, FLP6, FLP5, FLP4, FLP3, FLP2, FLP1, FLP0};

  logic    level       = 1'bx;
  logic    integrating = 1'b0;
  realtime pattern_at  = 0;
  realtime equalised_at = 0;
  realtime released_at = 0;

  // Times read by the testbench at each comparison
  always @(enable or flip) pattern_at = $realtime;
  always @(posedge EQ) equalised_at = $realtime;
  always @(negedge EQ) released_at = $realtime;

  // Integration
  always @(TRIM or EQ or enable or flip) begin
    if (TRIM !== 1'b1 || EQ !== 1'b0) begin
      integrating = 1'b0;
      level       = 1'bx;
    end else if (!integrating) begin
      integrating = 1'b1;
      level       = analog_path::decision(enable, flip);
    end else begin
      level       = 1'bx;
    end
  end

  assign OUTP = level;
  assign OUTN = ~level;

endmodule

// ----------------------------------------------------------------------------
// Latch comparator
// ----------------------------------------------------------------------------
// Fires on the rising edge of CLK and holds Q until the next one. RST holds Q
// low, and an unknown RST or input gives an unknown Q.
module latch (
  inout  wire  VDD,
  inout  wire  VSS,
  input  wire  INP,
  input  wire  INN,
  input  wire  CLK,
  input  wire  RST,
  output logic Q
);

  always @(RST)
    if (RST === 1'b1)
      Q = 1'b0;
    else if (RST !== 1'b0)
      Q = 1'bx;

  always @(posedge CLK)
    if (RST === 1'b0)
      Q = (INP === 1'b1 && INN === 1'b0) ? 1'b1 :
          (INP === 1'b0 && INN === 1'b1) ? 1'b0 : 1'bx;

endmodule
