// Eight-entry mesochronous elastic buffer from a lane clock into the shared RX clock.
module el_elastic_buffer (
  input  logic       clk_write,
  input  logic       rst_write_n,
  input  logic [7:0] write_data,
  input  logic       clk_read,
  input  logic       rst_read_n,
  output logic [7:0] read_data
);

  logic [7:0][7:0] entries;
  logic [2:0]      write_pointer;
  logic [2:0]      read_pointer;

  // The clocks share one frequency, so there is no full or empty gating. The read
  // pointer leaves reset four entries behind the write pointer and stays there.
  always_ff @(posedge clk_write or negedge rst_write_n)
    if (!rst_write_n) begin
      entries       <= '0;
      write_pointer <= 3'd4;
    end else begin
      entries[write_pointer] <= write_data;
      write_pointer          <= write_pointer + 3'd1;
    end

  always_ff @(posedge clk_read or negedge rst_read_n)
    if (!rst_read_n) begin
      read_data    <= '0;
      read_pointer <= 3'd0;
    end else begin
      read_data    <= entries[read_pointer];
      read_pointer <= read_pointer + 3'd1;
    end

endmodule
