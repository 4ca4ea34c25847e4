// ------------------------------------------------------------------------------
// reset_silent.sv  --  reset test stand-in that prints no figure
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset;

  initial $finish;

endmodule
