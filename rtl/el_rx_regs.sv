// RX register block: training codes, slips, repair, status and error counters.
module el_rx_regs
  import el_pkg::*;
(
  input  logic                        clk,
  input  logic                        rst_n,

  // host port
  input  logic                        reg_write,
  input  logic [7:0]                  reg_address,
  input  logic [15:0]                 reg_write_data,
  output logic [15:0]                 reg_read_data,

  // sequencer port, never refused
  input  logic                        seq_write,
  input  logic [7:0]                  seq_address,
  input  logic [15:0]                 seq_write_data,

  // status from the sequencer and the clock monitor
  input  logic                        busy,
  input  logic                        done,
  input  logic                        start_refused,
  input  logic                        retrain_request,
  input  logic                        clock_vref_failed,
  input  logic                        framing_failed,
  input  logic                        clock_dead,
  input  logic                        ref_valid,
  input  logic [4:0]                  ref_lane,
  input  logic [4:0]                  repair,
  input  logic                        repair_request,
  input  logic                        unrepairable,
  input  logic                        identity_failed,
  input  logic [LANES-1:0]            identity_mismatch,
  input  logic [PHYS_LANES-1:0]       in_use,
  input  logic [PHYS_LANES-1:0]       trained,
  input  logic [PHYS_LANES-1:0]       no_window,
  input  logic [PHYS_LANES-1:0]       vref0_failed,
  input  logic [PHYS_LANES-1:0]       vref1_failed,
  input  logic [PHYS_LANES-1:0]       align_failed,
  input  logic [PHYS_LANES-1:0]       timed_out,
  input  logic [PHYS_LANES-1:0]       errors_seen,

  // error counters
  input  logic                        counters_clear,
  input  logic [PHYS_LANES-1:0]       count_enable,
  input  logic [PHYS_LANES-1:0][4:0]  count_errors,

  // control
  output logic                        train_start,
  output logic                        align_start,
  output logic                        monitor,
  output logic                        short_timeout,
  output logic [4:0]                  short_timeout_lane,

  // codes
  output logic [PHYS_LANES-1:0]       deskew_coarse,
  output logic [PHYS_LANES-1:0][6:0]  deskew_fine,
  output logic [PHYS_LANES-1:0][6:0]  vref0,
  output logic [PHYS_LANES-1:0][6:0]  vref1,
  output logic [PHYS_LANES-1:0][4:0]  slip,
  output logic [3:0]                  common_slip,
  output logic [6:0]                  clock_vref
);

  // ADDRESS MAP
  // Pages of per-lane registers take the top three address bits and the lane the low five
  localparam logic [7:0] ADDRESS_CONTROL         = 8'h00;
  localparam logic [7:0] ADDRESS_STATUS          = 8'h01;
  localparam logic [7:0] ADDRESS_TRAINED         = 8'h02;
  localparam logic [7:0] ADDRESS_NO_WINDOW       = 8'h03;
  localparam logic [7:0] ADDRESS_VREF0_FAILED    = 8'h04;
  localparam logic [7:0] ADDRESS_VREF1_FAILED    = 8'h05;
  localparam logic [7:0] ADDRESS_ALIGN_FAILED    = 8'h06;
  localparam logic [7:0] ADDRESS_TIMED_OUT       = 8'h07;
  localparam logic [7:0] ADDRESS_ERRORS_SEEN     = 8'h08;
  localparam logic [7:0] ADDRESS_CLOCK_VREF      = 8'h09;
  localparam logic [7:0] ADDRESS_COMMON_SLIP     = 8'h0a;
  localparam logic [7:0] ADDRESS_REF_LANE        = 8'h0b;
  localparam logic [7:0] ADDRESS_SHORT_TIMEOUT   = 8'h0c;
  localparam logic [7:0] ADDRESS_SPARE           = 8'h0d;
  localparam logic [7:0] ADDRESS_IDENTITY_FAILED = 8'h0e;
  localparam logic [2:0] PAGE_DESKEW             = 3'h1;
  localparam logic [2:0] PAGE_VREF               = 3'h2;
  localparam logic [2:0] PAGE_SLIP               = 3'h3;
  localparam logic [2:0] PAGE_ERRORS             = 3'h4;

  localparam logic [6:0] VREF_START = 7'd64;

  logic                        bad_write;
  logic                        refused_start;
  logic [PHYS_LANES-1:0][15:0] error_count;
  logic                        host_accept;
  logic                        host_control;
  logic                        write;
  logic [7:0]                  address;
  logic [15:0]                 write_data;
  logic [2:0]                  page;
  logic [4:0]                  lane;
  logic                        lane_valid;
  logic [4:0]                  write_lane;

  // HOST WRITE CHECK
  // A write to an unknown or read-only address or lane, a value wider than its field, or a
  // code written while training runs is refused and flagged.
  always_comb begin
    page         = reg_address[7:5];
    lane         = reg_address[4:0];
    lane_valid   = lane < 5'(PHYS_LANES);
    host_control = reg_address == ADDRESS_CONTROL && reg_write_data[15:4] == '0;
    host_accept  = 1'b0;
    if (host_control)
      host_accept = 1'b1;
    else if (!busy)
      case (page)
        3'h0: host_accept = (reg_address == ADDRESS_CLOCK_VREF    && reg_write_data[15:7] == '0)
                         || (reg_address == ADDRESS_COMMON_SLIP   && reg_write_data[15:4] == '0)
                         || (reg_address == ADDRESS_SHORT_TIMEOUT && reg_write_data[15:9] == '0
                             && reg_write_data[7:0] < 8'(PHYS_LANES));
        PAGE_DESKEW: host_accept = lane_valid && reg_write_data[15:8] == '0;
        PAGE_VREF:   host_accept = lane_valid && reg_write_data[15] == 1'b0 && reg_write_data[7] == 1'b0;
        PAGE_SLIP:   host_accept = lane_valid && reg_write_data[15:5] == '0;
        default:     host_accept = 1'b0;
      endcase
  end

  // The sequencer's writes win over the host's in the same cycle
  always_comb begin
    write      = seq_write || (reg_write && host_accept && !host_control);
    address    = seq_write ? seq_address : reg_address;
    write_data = seq_write ? seq_write_data : reg_write_data;
    write_lane = address[4:0];
  end

  // CONTROL
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      train_start   <= 1'b0;
      align_start   <= 1'b0;
      monitor       <= 1'b0;
      bad_write     <= 1'b0;
      refused_start <= 1'b0;
    end else begin
      train_start <= reg_write && host_control && reg_write_data[0];
      align_start <= reg_write && host_control && reg_write_data[3];
      if (reg_write && host_control)
        monitor <= reg_write_data[1];
      if (reg_write && !host_accept)
        bad_write <= 1'b1;
      else if (reg_write && host_control && reg_write_data[2])
        bad_write <= 1'b0;
      if (start_refused)
        refused_start <= 1'b1;
      else if (reg_write && host_control && reg_write_data[2])
        refused_start <= 1'b0;
    end

  // CODES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      deskew_coarse      <= '0;
      deskew_fine        <= '0;
      vref0              <= {PHYS_LANES{VREF_START}};
      vref1              <= {PHYS_LANES{VREF_START}};
      slip               <= '0;
      common_slip        <= '0;
      clock_vref         <= VREF_START;
      short_timeout      <= 1'b0;
      short_timeout_lane <= '0;
    end else if (write) begin
      case (address[7:5])
        3'h0: begin
          if (address == ADDRESS_CLOCK_VREF)
            clock_vref <= write_data[6:0];
          if (address == ADDRESS_COMMON_SLIP)
            common_slip <= write_data[3:0];
          if (address == ADDRESS_SHORT_TIMEOUT)
            {short_timeout, short_timeout_lane} <= {write_data[8], write_data[4:0]};
        end
        PAGE_DESKEW: {deskew_coarse[write_lane], deskew_fine[write_lane]} <= write_data[7:0];
        PAGE_VREF: begin
          vref0[write_lane] <= write_data[6:0];
          vref1[write_lane] <= write_data[14:8];
        end
        PAGE_SLIP: slip[write_lane] <= write_data[4:0];
        default: ;
      endcase
    end

  // ERROR COUNTERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      error_count <= '0;
    else if (counters_clear)
      error_count <= '0;
    else
      for (int i = 0; i < PHYS_LANES; i++)
        if (count_enable[i]) begin
          if (error_count[i] > 16'hffff - 16'(count_errors[i]))
            error_count[i] <= 16'hffff;
          else
            error_count[i] <= error_count[i] + 16'(count_errors[i]);
        end

  // READ
  // Lane masks hold lanes 0 to 15, and the spare's bits sit in their own register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_read_data <= '0;
    else begin
      reg_read_data <= '0;
      case (page)
        3'h0:
          case (reg_address)
            ADDRESS_CONTROL:         reg_read_data <= {14'd0, monitor, 1'b0};
            ADDRESS_STATUS:          reg_read_data <= {repair, identity_failed, unrepairable, repair_request,
                                                       refused_start, clock_dead, framing_failed,
                                                       clock_vref_failed, retrain_request, bad_write, done,
                                                       busy};
            ADDRESS_TRAINED:         reg_read_data <= trained[LANES-1:0];
            ADDRESS_NO_WINDOW:       reg_read_data <= no_window[LANES-1:0];
            ADDRESS_VREF0_FAILED:    reg_read_data <= vref0_failed[LANES-1:0];
            ADDRESS_VREF1_FAILED:    reg_read_data <= vref1_failed[LANES-1:0];
            ADDRESS_ALIGN_FAILED:    reg_read_data <= align_failed[LANES-1:0];
            ADDRESS_TIMED_OUT:       reg_read_data <= timed_out[LANES-1:0];
            ADDRESS_ERRORS_SEEN:     reg_read_data <= errors_seen[LANES-1:0];
            ADDRESS_CLOCK_VREF:      reg_read_data <= {9'd0, clock_vref};
            ADDRESS_COMMON_SLIP:     reg_read_data <= {12'd0, common_slip};
            ADDRESS_REF_LANE:        reg_read_data <= {10'd0, ref_valid, ref_lane};
            ADDRESS_SHORT_TIMEOUT:   reg_read_data <= {7'd0, short_timeout, 3'd0, short_timeout_lane};
            ADDRESS_SPARE:           reg_read_data <= {8'd0, in_use[SPARE], errors_seen[SPARE], timed_out[SPARE],
                                                       align_failed[SPARE], vref1_failed[SPARE], vref0_failed[SPARE],
                                                       no_window[SPARE], trained[SPARE]};
            ADDRESS_IDENTITY_FAILED: reg_read_data <= identity_mismatch;
            default:                 reg_read_data <= '0;
          endcase
        PAGE_DESKEW: if (lane_valid) reg_read_data <= {8'd0, deskew_coarse[lane], deskew_fine[lane]};
        PAGE_VREF:   if (lane_valid) reg_read_data <= {1'b0, vref1[lane], 1'b0, vref0[lane]};
        PAGE_SLIP:   if (lane_valid) reg_read_data <= {11'd0, slip[lane]};
        PAGE_ERRORS: if (lane_valid) reg_read_data <= error_count[lane];
        default:     reg_read_data <= '0;
      endcase
    end

endmodule
