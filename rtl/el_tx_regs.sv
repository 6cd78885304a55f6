// TX register block: pattern select, repair index and a sticky flag for refused writes.
module el_tx_regs
  import el_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [7:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic [1:0]  pattern,
  output logic [4:0]  repair
);

  localparam logic [7:0] ADDRESS_PATTERN = 8'h00;
  localparam logic [7:0] ADDRESS_STATUS  = 8'h01;
  localparam logic [7:0] ADDRESS_REPAIR  = 8'h02;

  logic bad_write;

  // The repair index moves words between lanes, so it is refused while mission data flows
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pattern   <= PATTERN_DATA;
      repair    <= NO_REPAIR;
      bad_write <= 1'b0;
    end else if (reg_write) begin
      if (reg_address == ADDRESS_PATTERN && reg_write_data <= 16'(PATTERN_IDENTITY))
        pattern <= reg_write_data[1:0];
      else if (reg_address == ADDRESS_REPAIR && reg_write_data <= 16'(NO_REPAIR) && pattern != PATTERN_DATA)
        repair <= reg_write_data[4:0];
      else if (reg_address == ADDRESS_STATUS && reg_write_data == 16'd1)
        bad_write <= 1'b0;
      else
        bad_write <= 1'b1;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_read_data <= '0;
    else
      case (reg_address)
        ADDRESS_PATTERN: reg_read_data <= {14'd0, pattern};
        ADDRESS_STATUS:  reg_read_data <= {15'd0, bad_write};
        ADDRESS_REPAIR:  reg_read_data <= {11'd0, repair};
        default:         reg_read_data <= '0;
      endcase

endmodule
