// ----------------------------------------------------------------------------
// sequencer_cosim.sv: the sequencer on one input and one output vector
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps the first net of each bracket to the top bit.
module sequencer_cosim (
    input  logic [11:0] pins_in,
    output logic [8:0]  pins_out
);

  onarx_sequencer sequencer (
      .clk      (pins_in[0]),
      .rst_n    (pins_in[1]),
      .start    (pins_in[2]),
      .ramp     (pins_in[3]),
      .hold     (pins_in[11:4]),
      .test_en  (pins_out[0]),
      .dac_code (pins_out[5:1]),
      .dac_sel  (pins_out[6]),
      .sample   (pins_out[7]),
      .done     (pins_out[8])
  );

endmodule
