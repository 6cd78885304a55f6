// Constants shared by the TX and RX logic.
package el_pkg;

  localparam int LANES = 16;

  // TX pattern select
  localparam logic [1:0] PATTERN_DATA    = 2'd0;
  localparam logic [1:0] PATTERN_PRBS    = 2'd1;
  localparam logic [1:0] PATTERN_FRAMING = 2'd2;

  // Its sixteen rotations all differ, so one common slip matches it
  localparam logic [15:0] FRAMING_WORD = 16'hf4c2;

endpackage
