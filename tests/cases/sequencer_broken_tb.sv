// =============================================================================
// sequencer_broken_tb.sv : stand-in bench that does not compile
// =============================================================================

module sequencer_broken_tb;
  initial $display("failures = %0d", missing_signal);
endmodule
