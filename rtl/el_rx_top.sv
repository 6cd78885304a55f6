// RX logic of the sixteen data lanes and the spare.
module el_rx_top
  import el_pkg::*;
#(
  parameter int DWELL = 128
) (
  input  logic [PHYS_LANES-1:0]       clk_lane,     // each lane's deskewed 250 MHz
  input  logic                        clk_byte,     // forwarded clock divided before deskew
  input  logic                        clk_word,
  input  logic                        clk_ref,      // local reference for the clock monitor
  input  logic                        rst_n,
  input  logic [PHYS_LANES-1:0][7:0]  rx_byte,

  input  logic                        reg_write,
  input  logic [7:0]                  reg_address,
  input  logic [15:0]                 reg_write_data,
  output logic [15:0]                 reg_read_data,

  output logic [LANES-1:0][15:0]      rx_word,      // logical lanes, after the word shift
  output logic [PHYS_LANES-1:0]       deskew_coarse,
  output logic [PHYS_LANES-1:0][6:0]  deskew_fine,
  output logic [PHYS_LANES-1:0][6:0]  vref0,
  output logic [PHYS_LANES-1:0][6:0]  vref1,
  output logic [6:0]                  clock_vref,
  output logic [1:0]                  tx_pattern_request,

  output logic                        busy,
  output logic                        done,
  output logic                        retrain_request,
  output logic                        repair_request,
  output logic [4:0]                  repair,
  output logic                        clock_dead,
  output logic [PHYS_LANES-1:0]       trained,

  output logic [2:0]                  train_step,
  output logic [4:0]                  train_lane,
  output logic [4:0]                  ref_lane,
  output logic                        trace_valid,
  output logic [7:0]                  trace_code,
  output logic [10:0]                 trace_errors0,
  output logic [10:0]                 trace_errors1
);

  logic                             rst_byte_n;
  logic                             rst_word_n;
  logic                             release_n;
  logic [PHYS_LANES-1:0][15:0]      lane_word;
  logic [PHYS_LANES-1:0][3:0]       errors0;
  logic [PHYS_LANES-1:0][3:0]       errors1;
  logic [PHYS_LANES-1:0][4:0]       slip;
  logic [3:0]                       common_slip;
  logic [1:0]                       clock_dead_sync;
  logic                             clock_restore;
  logic [1:0]                       clock_restore_sync;
  logic                             clock_guard;
  logic                             clock_restored;
  logic [6:0]                       clock_vref_good;
  logic [6:0]                       clock_vref_register;

  logic                             seq_write;
  logic [7:0]                       seq_address;
  logic [15:0]                      seq_write_data;
  logic                             train_start;
  logic                             align_start;
  logic                             monitor;
  logic                             start_refused;
  logic                             short_timeout;
  logic [4:0]                       short_timeout_lane;
  logic                             clock_vref_failed;
  logic                             framing_failed;
  logic                             ref_valid;
  logic                             unrepairable;
  logic                             identity_failed;
  logic [LANES-1:0]                 identity_mismatch;
  logic [PHYS_LANES-1:0]            in_use;
  logic [PHYS_LANES-1:0]            no_window;
  logic [PHYS_LANES-1:0]            vref0_failed;
  logic [PHYS_LANES-1:0]            vref1_failed;
  logic [PHYS_LANES-1:0]            align_failed;
  logic [PHYS_LANES-1:0]            timed_out;
  logic [PHYS_LANES-1:0]            errors_seen;
  logic                             counters_clear;
  logic [PHYS_LANES-1:0]            count_enable;
  logic [PHYS_LANES-1:0][4:0]       count_errors;

  el_reset_sync byte_reset (.clk(clk_byte), .rst_n(rst_n), .rst_sync_n(rst_byte_n));
  el_reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));

  // Both inputs are glitch-free: a pin and a flop of the reference domain
  assign release_n = rst_n && !clock_dead;

  // LANES
  for (genvar i = 0; i < PHYS_LANES; i++) begin : lanes
    el_rx_lane rx_lane (
      .clk_lane   (clk_lane[i]),
      .release_n  (release_n),
      .rx_byte    (rx_byte[i]),
      .clk_byte   (clk_byte),
      .rst_byte_n (rst_byte_n),
      .clk_word   (clk_word),
      .rst_word_n (rst_word_n),
      .slip       (6'(slip[i]) + 6'(common_slip)),
      .word       (lane_word[i]),
      .errors0    (errors0[i]),
      .errors1    (errors1[i])
    );
  end

  // WORD SHIFT
  // Logical lane i comes from physical lane i below the repair index and from lane i+1 from it up
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n)
      rx_word <= '0;
    else
      for (int i = 0; i < LANES; i++)
        rx_word[i] <= (5'(i) >= repair) ? lane_word[i + 1] : lane_word[i];

  // DEAD CLOCK
  el_clock_monitor clock_monitor (
    .clk_word   (clk_word),
    .rst_word_n (rst_word_n),
    .guard      (clock_guard),
    .restored   (clock_restored),
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .clock_dead (clock_dead),
    .restore    (clock_restore)
  );

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      clock_dead_sync    <= '0;
      clock_restore_sync <= '0;
    end else begin
      clock_dead_sync    <= {clock_dead_sync[0], clock_dead};
      clock_restore_sync <= {clock_restore_sync[0], clock_restore};
    end

  // The clock Vref code is a static level into the clock amplifier's ladder tap, so the
  // watchdog may switch it from the reference domain. Both inputs hold still while it does.
  assign clock_vref = clock_restore ? clock_vref_good : clock_vref_register;

  // TRAINING
  el_train_seq #(.DWELL(DWELL)) sequencer (
    .clk                (clk_word),
    .rst_n              (rst_word_n),
    .train_start        (train_start),
    .align_start        (align_start),
    .monitor            (monitor),
    .words              (lane_word),
    .logical_words      (rx_word),
    .errors0            (errors0),
    .errors1            (errors1),
    .clock_vref_code    (clock_vref_register),
    .clock_restore      (clock_restore_sync[1]),
    .clock_dead         (clock_dead_sync[1]),
    .short_timeout      (short_timeout),
    .short_timeout_lane (short_timeout_lane),
    .seq_write          (seq_write),
    .seq_address        (seq_address),
    .seq_write_data     (seq_write_data),
    .pattern_request    (tx_pattern_request),
    .clock_guard        (clock_guard),
    .clock_restored     (clock_restored),
    .clock_vref_good    (clock_vref_good),
    .busy               (busy),
    .done               (done),
    .start_refused      (start_refused),
    .retrain_request    (retrain_request),
    .clock_vref_failed  (clock_vref_failed),
    .framing_failed     (framing_failed),
    .ref_valid          (ref_valid),
    .ref_lane           (ref_lane),
    .repair             (repair),
    .repair_request     (repair_request),
    .unrepairable       (unrepairable),
    .identity_failed    (identity_failed),
    .identity_mismatch  (identity_mismatch),
    .in_use             (in_use),
    .trained            (trained),
    .no_window          (no_window),
    .vref0_failed       (vref0_failed),
    .vref1_failed       (vref1_failed),
    .align_failed       (align_failed),
    .timed_out          (timed_out),
    .errors_seen        (errors_seen),
    .counters_clear     (counters_clear),
    .count_enable       (count_enable),
    .count_errors       (count_errors),
    .step               (train_step),
    .lane               (train_lane),
    .trace_valid        (trace_valid),
    .trace_code         (trace_code),
    .trace_errors0      (trace_errors0),
    .trace_errors1      (trace_errors1)
  );

  // REGISTERS
  el_rx_regs registers (
    .clk                (clk_word),
    .rst_n              (rst_word_n),
    .reg_write          (reg_write),
    .reg_address        (reg_address),
    .reg_write_data     (reg_write_data),
    .reg_read_data      (reg_read_data),
    .seq_write          (seq_write),
    .seq_address        (seq_address),
    .seq_write_data     (seq_write_data),
    .busy               (busy),
    .done               (done),
    .start_refused      (start_refused),
    .retrain_request    (retrain_request),
    .clock_vref_failed  (clock_vref_failed),
    .framing_failed     (framing_failed),
    .clock_dead         (clock_dead_sync[1]),
    .ref_valid          (ref_valid),
    .ref_lane           (ref_lane),
    .repair             (repair),
    .repair_request     (repair_request),
    .unrepairable       (unrepairable),
    .identity_failed    (identity_failed),
    .identity_mismatch  (identity_mismatch),
    .in_use             (in_use),
    .trained            (trained),
    .no_window          (no_window),
    .vref0_failed       (vref0_failed),
    .vref1_failed       (vref1_failed),
    .align_failed       (align_failed),
    .timed_out          (timed_out),
    .errors_seen        (errors_seen),
    .counters_clear     (counters_clear),
    .count_enable       (count_enable),
    .count_errors       (count_errors),
    .train_start        (train_start),
    .align_start        (align_start),
    .monitor            (monitor),
    .short_timeout      (short_timeout),
    .short_timeout_lane (short_timeout_lane),
    .deskew_coarse      (deskew_coarse),
    .deskew_fine        (deskew_fine),
    .vref0              (vref0),
    .vref1              (vref1),
    .slip               (slip),
    .common_slip        (common_slip),
    .clock_vref         (clock_vref_register)
  );

endmodule
