// Bench top: TX and RX logic around the lane model, called through DPI.
module logic_bench_top
  import el_pkg::*;
(
  input  logic                   clk_tx_word,
  input  logic                   clk_tx_byte,
  input  logic [PHYS_LANES-1:0]  clk_lane,
  input  logic                   clk_rx_byte,
  input  logic                   clk_rx_word,
  input  logic                   clk_ref,
  input  logic                   rst_n,

  input  logic                   tx_reg_write,
  input  logic [7:0]             tx_reg_address,
  input  logic [15:0]            tx_reg_write_data,
  output logic [15:0]            tx_reg_read_data,
  input  logic [LANES-1:0][15:0] tx_data,
  output logic [PHYS_LANES-1:0][7:0] tx_byte,

  input  logic [PHYS_LANES-1:0][7:0] model_tx_byte,   // TX byte that each lane's next model call takes
  input  logic [PHYS_LANES-1:0]  lane_active,     // lanes that the model is called for

  input  logic                   rx_reg_write,
  input  logic [7:0]             rx_reg_address,
  input  logic [15:0]            rx_reg_write_data,
  output logic [15:0]            rx_reg_read_data,
  output logic [LANES-1:0][15:0] rx_word,
  output logic [PHYS_LANES-1:0]  deskew_coarse,
  output logic [PHYS_LANES-1:0][6:0] deskew_fine,
  output logic [PHYS_LANES-1:0][6:0] vref0,
  output logic [PHYS_LANES-1:0][6:0] vref1,
  output logic [6:0]             clock_vref,
  output logic [1:0]             tx_pattern_request,
  output logic                   busy,
  output logic                   done,
  output logic                   retrain_request,
  output logic                   repair_request,
  output logic [4:0]             repair,
  output logic                   clock_dead,
  output logic [PHYS_LANES-1:0]  trained,
  output logic [2:0]             train_step,
  output logic [4:0]             train_lane,
  output logic [4:0]             ref_lane,
  output logic                   trace_valid,
  output logic [7:0]             trace_code,
  output logic [10:0]            trace_errors0,
  output logic [10:0]            trace_errors1
);

  import "DPI-C" function int el_model_word(input int lane, input int tx_word);
  import "DPI-C" function void el_model_set_codes(input int lane, input int coarse, input int fine,
                                                  input int vref0, input int vref1);

  logic [PHYS_LANES-1:0][7:0]  rx_byte;
  logic [PHYS_LANES-1:0][21:0] codes_sent;

  el_tx_top tx (
    .clk_word       (clk_tx_word),
    .clk_byte       (clk_tx_byte),
    .rst_n          (rst_n),
    .reg_write      (tx_reg_write),
    .reg_address    (tx_reg_address),
    .reg_write_data (tx_reg_write_data),
    .reg_read_data  (tx_reg_read_data),
    .data           (tx_data),
    .tx_byte        (tx_byte)
  );

  // MODEL CALLS
  // Each lane edge takes one model word, which reaches the elastic buffer on the next edge
  // as the demultiplexer's output register would.
  for (genvar i = 0; i < PHYS_LANES; i++) begin : lanes
    always_ff @(posedge clk_lane[i]) begin
      if (lane_active[i])
        rx_byte[i] <= 8'(el_model_word(i, int'(model_tx_byte[i])));
      else
        rx_byte[i] <= '0;
    end
  end

  // CODES TO THE MODEL
  always_ff @(posedge clk_rx_word or negedge rst_n)
    if (!rst_n)
      codes_sent <= '1;
    else
      for (int i = 0; i < PHYS_LANES; i++)
        if (codes_sent[i] != {deskew_coarse[i], deskew_fine[i], vref0[i], vref1[i]}) begin
          el_model_set_codes(i, int'(deskew_coarse[i]), int'(deskew_fine[i]), int'(vref0[i]), int'(vref1[i]));
          codes_sent[i] <= {deskew_coarse[i], deskew_fine[i], vref0[i], vref1[i]};
        end

  el_rx_top rx (
    .clk_lane           (clk_lane),
    .clk_byte           (clk_rx_byte),
    .clk_word           (clk_rx_word),
    .clk_ref            (clk_ref),
    .rst_n              (rst_n),
    .rx_byte            (rx_byte),
    .reg_write          (rx_reg_write),
    .reg_address        (rx_reg_address),
    .reg_write_data     (rx_reg_write_data),
    .reg_read_data      (rx_reg_read_data),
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

endmodule
