// ----------------------------------------------------------------------------
// onarx_sequencer_reset_tb.sv: unknown outputs after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module onarx_sequencer_reset_tb;

  parameter real CLOCK_NS = 1000.0;
  parameter int  EDGES    = 8;

  // ---------------------------------------------------------------- device
  // rst_n, ramp and hold start unknown, as at power-up. The clock stays low
  // until the reset has been checked.
  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       ramp;
  logic [7:0] hold;
  wire        test_en;
  wire  [4:0] dac_code;
  wire        dac_sel;
  wire        sample;
  wire        done;

  onarx_sequencer dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .start   (start),
      .ramp    (ramp),
      .hold    (hold),
      .test_en (test_en),
      .dac_code(dac_code),
      .dac_sel (dac_sel),
      .sample  (sample),
      .done    (done)
  );

  // ---------------------------------------------------------------- checks
  int unknown_outputs = 0;

  task automatic count_unknown(input string when);
    logic [8:0] seen;
    int bits;
    seen = {test_en, dac_sel, dac_code, sample, done};
    bits = 0;
    foreach (seen[i]) if (seen[i] === 1'bx || seen[i] === 1'bz) bits++;
    if (bits > 0) $display("%s: %0d unknown output bits (%b)", when, bits, seen);
    unknown_outputs += bits;
  endtask

  // ---------------------------------------------------------------- sequence
  initial begin
    #(CLOCK_NS / 4);
    rst_n = 1'b0;
    #(CLOCK_NS / 4);
    count_unknown("in reset, no clock");

    repeat (2) begin
      #(CLOCK_NS / 2) clk = 1'b1;
      #(CLOCK_NS / 2) clk = 1'b0;
    end
    count_unknown("in reset, clocked");

    rst_n = 1'b1;
    #(CLOCK_NS / 4);
    count_unknown("after release");

    repeat (EDGES) begin
      #(CLOCK_NS / 2) clk = 1'b1;
      #(CLOCK_NS / 4);
      count_unknown("after an edge, start low");
      #(CLOCK_NS / 4) clk = 1'b0;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
