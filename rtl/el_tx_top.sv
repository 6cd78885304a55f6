// TX logic of the sixteen data lanes and the spare.
module el_tx_top
  import el_pkg::*;
(
  input  logic                        clk_word,
  input  logic                        clk_byte,
  input  logic                        rst_n,
  input  logic                        reg_write,
  input  logic [7:0]                  reg_address,
  input  logic [15:0]                 reg_write_data,
  output logic [15:0]                 reg_read_data,
  input  logic [LANES-1:0][15:0]      data,
  output logic [PHYS_LANES-1:0][7:0]  tx_byte
);

  logic                             rst_word_n;
  logic                             rst_byte_n;
  logic [1:0]                       pattern;
  logic [4:0]                       repair;
  logic                             training;
  logic [15:0]                      prbs;
  logic [LANES-1:0][15:0]           logical;
  logic [PHYS_LANES-1:0][15:0]      physical;

  el_reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
  el_reset_sync byte_reset (.clk(clk_byte), .rst_n(rst_n), .rst_sync_n(rst_byte_n));

  el_tx_regs registers (
    .clk            (clk_word),
    .rst_n          (rst_word_n),
    .reg_write      (reg_write),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_read_data  (reg_read_data),
    .pattern        (pattern),
    .repair         (repair)
  );

  el_prbs7_gen #(.WIDTH(16)) generator (
    .clk   (clk_word),
    .rst_n (rst_word_n),
    .bits  (prbs)
  );

  // PATTERN SELECT
  assign training = pattern == PATTERN_PRBS || pattern == PATTERN_FRAMING;

  always_comb
    for (int i = 0; i < LANES; i++)
      case (pattern)
        PATTERN_PRBS:     logical[i] = prbs;
        PATTERN_FRAMING:  logical[i] = FRAMING_WORD;
        PATTERN_IDENTITY: logical[i] = identity_word(4'(i));
        default:          logical[i] = data[i];
      endcase

  // WORD SHIFT
  // Logical lane i leaves on physical lane i below the repair index and on lane i+1 from it
  // up. The repaired lane and an idle spare hold 0, which draws no current into the grounded
  // termination. Training patterns go out on every lane, so that all of them can be trained.
  always_comb
    for (int p = 0; p < PHYS_LANES; p++)
      if (training)
        physical[p] = logical[p < LANES ? p : LANES - 1];
      else if (5'(p) == repair)
        physical[p] = '0;
      else if (5'(p) > repair)
        physical[p] = logical[p - 1];
      else
        physical[p] = logical[p < LANES ? p : LANES - 1];

  for (genvar p = 0; p < PHYS_LANES; p++) begin : lanes
    el_tx_lane tx_lane (
      .clk_word   (clk_word),
      .rst_word_n (rst_word_n),
      .clk_byte   (clk_byte),
      .rst_byte_n (rst_byte_n),
      .word_next  (physical[p]),
      .tx_byte    (tx_byte[p])
    );
  end

endmodule
