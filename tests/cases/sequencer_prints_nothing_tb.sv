// =============================================================================
// sequencer_prints_nothing_tb.sv : stand-in bench that ends without a figure
// =============================================================================

module sequencer_prints_nothing_tb;
  initial $finish;
endmodule
