// Reset test: every output of the TX and RX logic must be known after reset.
`timescale 1ns / 1ps
module reset_test;

  import el_pkg::*;

  localparam int TX_BITS = 16 + PHYS_LANES * 8;
  localparam int RX_BITS = 16 + LANES * 16 + PHYS_LANES + 3 * PHYS_LANES * 7 + 7 + 2 + 3 + 1 + 5 + 1 + PHYS_LANES
                           + 3 + 5 + 5 + 1 + 8 + 11 + 11;

  logic                   clk_byte = 1'b0;
  logic                   clk_word = 1'b0;
  logic                   clk_ref  = 1'b0;
  logic [PHYS_LANES-1:0]  clk_lane = '0;
  logic                   rst_n    = 1'b0;

  logic [15:0]            tx_read_data;
  logic [PHYS_LANES-1:0][7:0] tx_byte;
  logic [15:0]            rx_read_data;
  logic [LANES-1:0][15:0] rx_word;
  logic [PHYS_LANES-1:0]  deskew_coarse;
  logic [PHYS_LANES-1:0][6:0] deskew_fine;
  logic [PHYS_LANES-1:0][6:0] vref0;
  logic [PHYS_LANES-1:0][6:0] vref1;
  logic [6:0]             clock_vref;
  logic [1:0]             tx_pattern_request;
  logic                   busy, done, retrain_request, repair_request, clock_dead;
  logic [4:0]             repair;
  logic [PHYS_LANES-1:0]  trained;
  logic [2:0]             train_step;
  logic [4:0]             train_lane;
  logic [4:0]             ref_lane;
  logic                   trace_valid;
  logic [7:0]             trace_code;
  logic [10:0]            trace_errors0;
  logic [10:0]            trace_errors1;

  // CLOCKS
  // Lane clocks run a quarter period behind the shared byte clock, as a deskewed lane would.
  always #2 clk_byte = ~clk_byte;
  always #4 clk_word = ~clk_word;
  always #10 clk_ref = ~clk_ref;
  always @(clk_byte) clk_lane <= #1 {PHYS_LANES{clk_byte}};

  el_tx_top tx (
    .clk_word       (clk_word),
    .clk_byte       (clk_byte),
    .rst_n          (rst_n),
    .reg_write      (1'b0),
    .reg_address    (8'd0),
    .reg_write_data (16'd0),
    .reg_read_data  (tx_read_data),
    .data           ({LANES{16'ha5c3}}),
    .tx_byte        (tx_byte)
  );

  el_rx_top rx (
    .clk_lane           (clk_lane),
    .clk_byte           (clk_byte),
    .clk_word           (clk_word),
    .clk_ref            (clk_ref),
    .rst_n              (rst_n),
    .rx_byte            (tx_byte),
    .reg_write          (1'b0),
    .reg_address        (8'd0),
    .reg_write_data     (16'd0),
    .reg_read_data      (rx_read_data),
    .rx_word            (rx_word),
    .deskew_coarse      (deskew_coarse),
    .deskew_fine        (deskew_fine),
    .vref0              (vref0),
    .vref1              (vref1),
    .clock_vref         (clock_vref),
    .tx_pattern_request (tx_pattern_request),
    .busy               (busy),
    .done               (done),
    .retrain_request    (retrain_request),
    .repair_request     (repair_request),
    .repair             (repair),
    .clock_dead         (clock_dead),
    .trained            (trained),
    .train_step         (train_step),
    .train_lane         (train_lane),
    .ref_lane           (ref_lane),
    .trace_valid        (trace_valid),
    .trace_code         (trace_code),
    .trace_errors0      (trace_errors0),
    .trace_errors1      (trace_errors1)
  );

  // UNKNOWN BITS
  logic [TX_BITS-1:0] tx_outputs;
  logic [RX_BITS-1:0] rx_outputs;
  int                 unknown;

  assign tx_outputs = {tx_read_data, tx_byte};
  assign rx_outputs = {rx_read_data, rx_word, deskew_coarse, deskew_fine, vref0, vref1, clock_vref,
                       tx_pattern_request, busy, done, retrain_request, repair_request, repair, clock_dead,
                       trained, train_step,
                       train_lane, ref_lane, trace_valid, trace_code, trace_errors0, trace_errors1};

  function automatic int count_unknown(input string label);
    int count = 0;
    for (int i = 0; i < TX_BITS; i++)
      if (tx_outputs[i] !== 1'b0 && tx_outputs[i] !== 1'b1) count++;
    for (int i = 0; i < RX_BITS; i++)
      if (rx_outputs[i] !== 1'b0 && rx_outputs[i] !== 1'b1) count++;
    $display("unknown output bits %s: %0d", label, count);
    return count;
  endfunction

  initial begin
    unknown = 0;
    #50;
    unknown += count_unknown("in reset");
    rst_n = 1'b1;
    #2000;
    unknown += count_unknown("2 us after reset");
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
