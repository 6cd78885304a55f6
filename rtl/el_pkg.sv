// Constants shared by the TX and RX logic.
package el_pkg;

  localparam int LANES      = 16;         // logical lanes
  localparam int PHYS_LANES = LANES + 1;  // with the spare
  localparam int SPARE      = LANES;      // the spare's physical lane

  // A repair index of NO_REPAIR leaves the spare idle
  localparam logic [4:0] NO_REPAIR = 5'(LANES);

  // TX pattern select
  localparam logic [1:0] PATTERN_DATA     = 2'd0;
  localparam logic [1:0] PATTERN_PRBS     = 2'd1;
  localparam logic [1:0] PATTERN_FRAMING  = 2'd2;
  localparam logic [1:0] PATTERN_IDENTITY = 2'd3;

  // Its sixteen rotations all differ, so one common slip matches it
  localparam logic [15:0] FRAMING_WORD = 16'hf4c2;

  // Each logical lane's number, with its complement so that a stuck lane never matches
  function automatic logic [15:0] identity_word(logic [3:0] lane);
    return {4'h9, lane, 4'h6, ~lane};
  endfunction

endpackage
