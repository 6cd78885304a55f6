// TX logic of the sixteen data lanes.
module el_tx_top
  import el_pkg::*;
(
  input  logic                   clk_word,
  input  logic                   clk_byte,
  input  logic                   rst_n,
  input  logic                   reg_write,
  input  logic [7:0]             reg_address,
  input  logic [15:0]            reg_write_data,
  output logic [15:0]            reg_read_data,
  input  logic [LANES-1:0][15:0] data,
  output logic [LANES-1:0][7:0]  tx_byte
);

  logic       rst_word_n;
  logic       rst_byte_n;
  logic [1:0] pattern;

  el_reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
  el_reset_sync byte_reset (.clk(clk_byte), .rst_n(rst_n), .rst_sync_n(rst_byte_n));

  el_tx_regs registers (
    .clk            (clk_word),
    .rst_n          (rst_word_n),
    .reg_write      (reg_write),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_read_data  (reg_read_data),
    .pattern        (pattern)
  );

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    el_tx_lane tx_lane (
      .clk_word   (clk_word),
      .rst_word_n (rst_word_n),
      .clk_byte   (clk_byte),
      .rst_byte_n (rst_byte_n),
      .pattern    (pattern),
      .data       (data[lane]),
      .tx_byte    (tx_byte[lane])
    );
  end

endmodule
