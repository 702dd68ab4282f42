// ============================================================================
// trim_cosim.sv  trim_ctrl with packed ports for d_cosim
// ============================================================================

// The d_cosim shim lists bits from the most significant down, so the
// instance's input list reads clk rst_n test decision and its output list
// reads en7..en0 flp7..flp0 trim eq fire arm reset done sdo.
//
// Every trim_ctrl output must reset to 0. The shim keeps the last values it
// sent in a static table, which can outlive an ngspice reset, so an output
// that came back as 1 in a later pass would never be sent. Verilator starts
// from zeroed registers without a reset edge when RST_N is low at time 0.
module trim_cosim (
  input  logic [3:0]  pins_in,
  output logic [22:0] pins_out
);

  trim_ctrl control (
    .clk      (pins_in[3]),
    .rst_n    (pins_in[2]),
    .test     (pins_in[1]),
    .decision (pins_in[0]),
    .en       (pins_out[22:15]),
    .flp      (pins_out[14:7]),
    .trim     (pins_out[6]),
    .eq       (pins_out[5]),
    .fire     (pins_out[4]),
    .arm      (pins_out[3]),
    .reset    (pins_out[2]),
    .done     (pins_out[1]),
    .sdo      (pins_out[0])
  );

endmodule
