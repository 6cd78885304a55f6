// One RX lane: elastic buffer, 8:16 step with bit slip and the two samplers' checkers.
module el_rx_lane (
  input  logic        clk_lane,      // lane's own 250 MHz, after deskew
  input  logic        release_n,     // reset, and low while the forwarded clock is lost
  input  logic [7:0]  rx_byte,       // bit 0 first in time, even bits from sampler 0
  input  logic        clk_byte,      // shared RX 250 MHz
  input  logic        rst_byte_n,
  input  logic        clk_word,      // shared RX 125 MHz
  input  logic        rst_word_n,
  input  logic [5:0]  slip,          // lane slip plus common slip, in bits
  output logic [15:0] word,
  output logic [3:0]  errors0,       // sampler 0 errors two words back
  output logic [3:0]  errors1
);

  logic        rst_lane_n;
  logic        rst_read_n;
  logic [7:0]  buffered;
  logic [63:0] history;              // bit 0 oldest
  logic [15:0] newest;
  logic [7:0]  bits0;
  logic [7:0]  bits1;

  // BUFFER RELEASE
  // Runt pulses as the forwarded clock stops and starts can reach the lane clock and the
  // shared clock in different numbers, so the buffer is held and released again after every
  // interruption, as at reset, and its lane is then aligned again.
  el_reset_sync lane_reset (.clk(clk_lane), .rst_n(release_n), .rst_sync_n(rst_lane_n));
  el_reset_sync read_reset (.clk(clk_byte), .rst_n(release_n), .rst_sync_n(rst_read_n));

  el_elastic_buffer buffer (
    .clk_write   (clk_lane),
    .rst_write_n (rst_lane_n),
    .write_data  (rx_byte),
    .clk_read    (clk_byte),
    .rst_read_n  (rst_read_n),
    .read_data   (buffered)
  );

  // HISTORY
  always_ff @(posedge clk_byte or negedge rst_byte_n)
    if (!rst_byte_n)
      history <= '0;
    else
      history <= {buffered, history[63:8]};

  // 8:16 STEP WITH SLIP
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n)
      word <= '0;
    else
      word <= 16'(history >> (6'd48 - slip));

  // PER-SAMPLER CHECKERS
  // The newest bits cross into clk_word through a plain register, so that the checkers'
  // counting logic sits inside one domain. The error counts lag one more word.
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n)
      newest <= '0;
    else
      newest <= history[63:48];

  always_comb
    for (int i = 0; i < 8; i++) begin
      bits0[i] = newest[2 * i];
      bits1[i] = newest[2 * i + 1];
    end

  el_prbs7_check #(.WIDTH(8)) checker0 (
    .clk    (clk_word),
    .rst_n  (rst_word_n),
    .bits   (bits0),
    .errors (errors0)
  );

  el_prbs7_check #(.WIDTH(8)) checker1 (
    .clk    (clk_word),
    .rst_n  (rst_word_n),
    .bits   (bits1),
    .errors (errors1)
  );

endmodule
