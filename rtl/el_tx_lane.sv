// One TX lane: word register and the 16:8 step into the latch-mux tree.
module el_tx_lane (
  input  logic        clk_word,   // 125 MHz
  input  logic        rst_word_n,
  input  logic        clk_byte,   // 250 MHz, rising edges shared with clk_word
  input  logic        rst_byte_n,
  input  logic [15:0] word_next,
  output logic [7:0]  tx_byte     // bit 0 first on the wire
);

  logic [15:0] word;
  logic        word_toggle;
  logic        toggle_seen;

  // WORD REGISTER
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      word        <= '0;
      word_toggle <= 1'b0;
    end else begin
      word_toggle <= ~word_toggle;
      word        <= word_next;
    end

  // 16:8 STEP
  // The low byte follows the first 250 MHz edge that sees a new word.
  always_ff @(posedge clk_byte or negedge rst_byte_n)
    if (!rst_byte_n) begin
      toggle_seen <= 1'b0;
      tx_byte     <= '0;
    end else begin
      toggle_seen <= word_toggle;
      tx_byte     <= (word_toggle != toggle_seen) ? word[7:0] : word[15:8];
    end

endmodule
