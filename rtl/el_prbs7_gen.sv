// Parallel PRBS7 generator (x^7 + x^6 + 1), bit 0 of each word first on the wire.
module el_prbs7_gen #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] bits
);

  logic [6:0]       history;  // last seven bits, bit 6 newest
  logic [WIDTH+6:0] stream;

  always_comb begin
    stream        = '0;
    stream[6:0]   = history;
    for (int i = 0; i < WIDTH; i++)
      stream[i + 7] = stream[i + 1] ^ stream[i];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= 7'h7f;
      bits    <= '0;
    end else begin
      history <= stream[WIDTH+6:WIDTH];
      bits    <= stream[WIDTH+6:7];
    end

endmodule
