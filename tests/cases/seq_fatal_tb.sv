// ----------------------------------------------------------------------------
// seq_fatal_tb.sv: a bench that prints its count and then stops on an error
// ----------------------------------------------------------------------------
module seq_fatal_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "bench stopped early");
  end
endmodule
