// ------------------------------------------------------------------------------
// reset_finish_only.sv  --  reset test stand-in that ends with a bare $finish
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset;

  initial begin
    $display("unknown_outputs = 2");
    $finish;
  end

endmodule
