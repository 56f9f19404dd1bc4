// ----------------------------------------------------------------------------
// seq_syntax_tb.sv: a bench that does not compile
// ----------------------------------------------------------------------------
module seq_syntax_tb;
  initial $display("failures = 0")
endmodule
