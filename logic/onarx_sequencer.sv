// ----------------------------------------------------------------------------
// onarx_sequencer.sv: test-mode sequencer for trim and DAC ramp
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module onarx_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ramp,
    input  logic [7:0] hold,
    output logic       test_en,
    output logic [4:0] dac_code,
    output logic       dac_sel,
    output logic       sample,
    output logic       done
);

  // ---------------------------------------------------------------- code table
  localparam logic [5:0] TRIM_LAST = 6'd3;
  localparam logic [5:0] RAMP_LAST = 6'd35;

  function automatic logic [5:0] code_of(input logic [5:0] step);
    case (step)
      6'd0:    code_of = {1'b0, 5'd4};
      6'd1:    code_of = {1'b0, 5'd28};
      6'd2:    code_of = {1'b1, 5'd4};
      6'd3:    code_of = {1'b1, 5'd28};
      default: code_of = {1'b0, 5'(step - 6'd4)};
    endcase
  endfunction

  // ---------------------------------------------------------------- state
  logic       busy;
  logic       start_last;
  logic       with_ramp;
  logic [5:0] step;
  logic [7:0] count;
  logic [7:0] hold_cycles;

  wire start_edge = start && !start_last;
  wire [7:0] hold_request = (hold == 8'd0) ? 8'd1 : hold;
  wire hold_over = (count == hold_cycles);
  wire last_step = (step == (with_ramp ? RAMP_LAST : TRIM_LAST));

  // Every output is a register, so the level shifters see no glitch when
  // the code changes.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      start_last  <= 1'b0;
      with_ramp   <= 1'b0;
      step        <= 6'd0;
      count       <= 8'd0;
      hold_cycles <= 8'd1;
      test_en     <= 1'b0;
      dac_code    <= 5'd0;
      dac_sel     <= 1'b0;
      sample      <= 1'b0;
      done        <= 1'b0;
    end else begin
      start_last <= start;

      if (!busy) begin
        // idle: a start strobe latches the hold and the ramp request
        if (start_edge) begin
          busy        <= 1'b1;
          with_ramp   <= ramp;
          hold_cycles <= hold_request;
          step        <= 6'd0;
          count       <= 8'd1;
          test_en     <= 1'b1;
          {dac_sel, dac_code} <= code_of(6'd0);
          sample      <= (hold_request == 8'd1);
          done        <= 1'b0;
        end
      end else if (!hold_over) begin
        // hold the code; sample in its last cycle
        count  <= count + 8'd1;
        sample <= (count + 8'd1 == hold_cycles);
      end else if (!last_step) begin
        // next code
        step   <= step + 6'd1;
        count  <= 8'd1;
        {dac_sel, dac_code} <= code_of(step + 6'd1);
        sample <= (hold_cycles == 8'd1);
      end else begin
        // sequence over: back to normal mode
        busy     <= 1'b0;
        test_en  <= 1'b0;
        dac_code <= 5'd0;
        dac_sel  <= 1'b0;
        sample   <= 1'b0;
        done     <= 1'b1;
      end
    end
  end

endmodule
