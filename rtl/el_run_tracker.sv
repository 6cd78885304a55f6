// Widest run of passing codes over a sweep of 128-code ranges.
module el_run_tracker (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       update,
  input  logic       pass,
  input  logic       range,          // coarse setting of the code
  input  logic [6:0] code,
  input  logic       skip_end_runs,  // drop runs that touch code 0 or 127
  input  logic [7:0] min_length,     // shortest run kept
  output logic       found,
  output logic       best_range,
  output logic [7:0] best_length,
  output logic       best_at_end,
  output logic [6:0] best_centre
);

  logic       in_run;
  logic [6:0] best_start;
  logic [6:0] run_start;
  logic [6:0] start;
  logic [6:0] stop;
  logic       closing;
  logic       at_end;
  logic [7:0] length;

  // A run closes on a failing code, or passing through code 127
  always_comb begin
    start   = (in_run && code != 7'd0) ? run_start : code;
    closing = 1'b0;
    stop    = code;
    if (pass && code == 7'd127) begin
      closing = 1'b1;
    end else if (!pass && in_run && code != 7'd0) begin
      closing = 1'b1;
      stop    = code - 7'd1;
    end
    at_end = (start == 7'd0) || (pass && code == 7'd127);
    length = {1'b0, stop} - {1'b0, start} + 8'd1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      in_run      <= 1'b0;
      run_start   <= '0;
      found       <= 1'b0;
      best_range  <= 1'b0;
      best_start  <= '0;
      best_length <= '0;
      best_at_end <= 1'b0;
    end else if (clear) begin
      in_run      <= 1'b0;
      found       <= 1'b0;
      best_length <= '0;
      best_at_end <= 1'b0;
    end else if (update) begin
      in_run    <= pass && code != 7'd127;
      run_start <= start;
      if (closing && !(skip_end_runs && at_end) && length >= min_length && length > best_length) begin
        found       <= 1'b1;
        best_range  <= range;
        best_start  <= start;
        best_length <= length;
        best_at_end <= at_end;
      end
    end

  assign best_centre = best_start + 7'((best_length - 8'd1) >> 1);

endmodule
