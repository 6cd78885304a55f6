// Self-synchronising PRBS7 checker for one sampler's bit stream.
module el_prbs7_check #(
  parameter int WIDTH = 8
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic [WIDTH-1:0]           bits,    // bit 0 oldest
  output logic [$clog2(WIDTH+1)-1:0] errors   // errors in the previous word
);

  logic [6:0]               history;
  logic [WIDTH+6:0]         stream;
  logic [$clog2(WIDTH+1)-1:0] count;

  // An all-zero history counts as an error, so a lane stuck low never passes
  always_comb begin
    stream = {bits, history};
    count  = '0;
    for (int i = 0; i < WIDTH; i++)
      if ((stream[i + 7] != (stream[i + 1] ^ stream[i])) || (stream[i +: 7] == 7'd0))
        count = count + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      errors  <= '0;
    end else begin
      history <= stream[WIDTH+6:WIDTH];
      errors  <= count;
    end

endmodule
