// Dead forwarded clock detector and clock Vref watchdog, timed by the local reference clock.
module el_clock_monitor #(
  parameter int LIMIT = 32  // reference cycles without a beat
) (
  input  logic clk_word,    // forwarded 125 MHz
  input  logic rst_word_n,
  input  logic guard,       // clock Vref search running, clk_word domain
  input  logic restored,    // register holds the last good code again, clk_word domain
  input  logic clk_ref,     // local reference, always running
  input  logic rst_n,
  output logic clock_dead,
  output logic restore      // drive the last good clock Vref code
);

  logic [2:0]                 divider;
  logic                       beat;
  logic [2:0]                 beat_sync;
  logic [1:0]                 guard_sync;
  logic [1:0]                 restored_sync;
  logic [$clog2(LIMIT+1)-1:0] quiet;
  logic                       rst_ref_n;

  // BEAT
  // A toggle every eight forwarded words (64 ns) suits any reference from 20 to 500 MHz.
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      divider <= '0;
      beat    <= 1'b0;
    end else begin
      divider <= divider + 3'd1;
      if (divider == 3'd7)
        beat <= ~beat;
    end

  // REFERENCE SIDE
  el_reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      beat_sync  <= '0;
      quiet      <= '0;
      clock_dead <= 1'b0;
    end else begin
      beat_sync <= {beat_sync[1:0], beat};
      if (beat_sync[2] != beat_sync[1]) begin
        quiet      <= '0;
        clock_dead <= 1'b0;
      end else if (quiet == LIMIT[$clog2(LIMIT+1)-1:0]) begin
        clock_dead <= 1'b1;
      end else begin
        quiet <= quiet + 1'b1;
      end
    end

  // WATCHDOG
  // guard and restored come from the stopped domain while they matter, so two flops
  // suffice. restore holds until the sequencer acknowledges, because the clock that
  // comes back would otherwise clear clock_dead before the register is rewritten.
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      guard_sync    <= '0;
      restored_sync <= '0;
      restore       <= 1'b0;
    end else begin
      guard_sync    <= {guard_sync[0], guard};
      restored_sync <= {restored_sync[0], restored};
      if (restored_sync[1])
        restore <= 1'b0;
      else if (clock_dead && guard_sync[1])
        restore <= 1'b1;
    end

endmodule
