// Training sequencer: trains the lanes one at a time, frames the words and repairs one lost lane.
module el_train_seq
  import el_pkg::*;
#(
  parameter int SETTLE         = 16,   // word cycles after a code change
  parameter int DWELL          = 128,  // word cycles a code, 1024 bits of each sampler
  parameter int PATTERN_SETTLE = 64,   // word cycles for the TX to change its pattern
  parameter int SLIP_SETTLE    = 16,
  parameter int SLIP_COMPARE   = 64,
  parameter int FRAME_COMPARE  = 16,
  parameter int MIN_WINDOW     = 8,    // fine codes in the narrowest deskew run kept
  parameter int RESTORE_WAIT   = 64,   // word cycles allowed for each clock restore
  parameter int QUALIFY_TRIES  = 3     // reference checks a lane may ask for in its slip search
) (
  input  logic                   clk,
  input  logic                   rst_n,

  input  logic                   train_start,
  input  logic                   align_start,
  input  logic                   monitor,
  input  logic [PHYS_LANES-1:0][15:0] words,
  input  logic [LANES-1:0][15:0] logical_words,     // after the word shift
  input  logic [PHYS_LANES-1:0][3:0] errors0,
  input  logic [PHYS_LANES-1:0][3:0] errors1,
  input  logic [6:0]             clock_vref_code,   // clock Vref register
  input  logic                   clock_restore,     // watchdog holds the last good clock code
  input  logic                   clock_dead,
  input  logic                   short_timeout,
  input  logic [4:0]             short_timeout_lane,

  output logic                   seq_write,
  output logic [7:0]             seq_address,
  output logic [15:0]            seq_write_data,
  output logic [1:0]             pattern_request,
  output logic                   clock_guard,       // clock Vref search running
  output logic                   clock_restored,    // register holds the last good code again
  output logic [6:0]             clock_vref_good,

  output logic                   busy,
  output logic                   done,
  output logic                   start_refused,
  output logic                   retrain_request,
  output logic                   clock_vref_failed,
  output logic                   framing_failed,
  output logic                   ref_valid,
  output logic [4:0]             ref_lane,
  output logic [4:0]             repair,            // first physical lane shifted up
  output logic                   repair_request,    // the TX repair index must follow, then an alignment
  output logic                   unrepairable,
  output logic                   identity_failed,
  output logic [LANES-1:0]       identity_mismatch,
  output logic [PHYS_LANES-1:0]  in_use,
  output logic [PHYS_LANES-1:0]  trained,
  output logic [PHYS_LANES-1:0]  no_window,
  output logic [PHYS_LANES-1:0]  vref0_failed,
  output logic [PHYS_LANES-1:0]  vref1_failed,
  output logic [PHYS_LANES-1:0]  align_failed,
  output logic [PHYS_LANES-1:0]  timed_out,
  output logic [PHYS_LANES-1:0]  errors_seen,

  output logic                   counters_clear,
  output logic [PHYS_LANES-1:0]  count_enable,
  output logic [PHYS_LANES-1:0][4:0] count_errors,

  output logic [2:0]             step,
  output logic [4:0]             lane,
  output logic                   trace_valid,
  output logic [7:0]             trace_code,
  output logic [10:0]            trace_errors0,
  output logic [10:0]            trace_errors1
);

  // STEPS
  localparam logic [2:0] STEP_IDLE       = 3'd0;
  localparam logic [2:0] STEP_DESKEW1    = 3'd1;
  localparam logic [2:0] STEP_VREF       = 3'd2;
  localparam logic [2:0] STEP_DESKEW2    = 3'd3;
  localparam logic [2:0] STEP_CLOCK_VREF = 3'd4;
  localparam logic [2:0] STEP_SLIP       = 3'd5;
  localparam logic [2:0] STEP_FRAMING    = 3'd6;
  localparam logic [2:0] STEP_IDENTITY   = 3'd7;

  localparam logic [7:0] ADDRESS_CLOCK_VREF  = 8'h09;
  localparam logic [7:0] ADDRESS_COMMON_SLIP = 8'h0a;
  localparam logic [2:0] PAGE_DESKEW         = 3'h1;
  localparam logic [2:0] PAGE_VREF           = 3'h2;
  localparam logic [2:0] PAGE_SLIP           = 3'h3;
  localparam logic [6:0] VREF_START          = 7'd64;
  localparam logic [4:0] REF_SLIP            = 5'd16;

  // TIME-OUTS
  localparam int CODE_CYCLES   = SETTLE + DWELL + 3;
  localparam int DESKEW_LIMIT  = 256 * CODE_CYCLES + 64;
  localparam int VREF_LIMIT    = 128 * CODE_CYCLES + 64;
  localparam int CLOCK_LIMIT   = 128 * CODE_CYCLES + 2 * RESTORE_WAIT + 64;
  localparam int SLIP_LIMIT    = 32 * (SLIP_SETTLE + SLIP_COMPARE + 3)
                               + QUALIFY_TRIES * (DWELL + SLIP_SETTLE + SLIP_COMPARE + 6) + 64;
  localparam int FRAMING_LIMIT = PATTERN_SETTLE + 16 * (SLIP_SETTLE + FRAME_COMPARE + 3) + 64;
  localparam int IDENTITY_LIMIT = PATTERN_SETTLE + FRAME_COMPARE + 64;
  localparam int TIMER_BITS    = $clog2(DESKEW_LIMIT + 1);

  typedef enum logic [4:0] {
    S_IDLE, S_START, S_PATTERN_WAIT, S_LANE_START, S_CODE_SET, S_SETTLE, S_DWELL, S_EVALUATE,
    S_SWEEP_END, S_REF_SLIP, S_SLIP_SET, S_SLIP_SETTLE, S_SLIP_COMPARE, S_SLIP_CHECK,
    S_LANE_DONE, S_LANE_NEXT, S_FRAME_START, S_FRAME_SET, S_FRAME_SETTLE, S_FRAME_COMPARE,
    S_FRAME_CHECK, S_FINISH, S_DONE, S_CLOCK_LOST, S_QUALIFY, S_REF_DROP, S_REPAIR,
    S_IDENTITY_START, S_IDENTITY_COMPARE, S_IDENTITY_CHECK
  } state_t;

  state_t                state;
  logic [7:0]            code;
  logic [7:0]            counter;
  logic [10:0]           sum0;
  logic [10:0]           sum1;
  logic [3:0]            selected0;
  logic [3:0]            selected1;
  logic                  ref_selected;
  logic [4:0]            slip_try;
  logic [3:0]            frame_try;
  logic                  mismatch;
  logic [PHYS_LANES-1:0] lane_mismatch;
  logic                  align_mode;
  logic [PHYS_LANES-1:0] realign;
  logic [TIMER_BITS-1:0] step_timer;
  logic [TIMER_BITS-1:0] step_limit;
  logic [2:0]            timed_step;
  logic                  timer_restart;
  logic                  step_expired;
  logic                  overrun;
  logic                  ref_lost;
  logic [7:0]            monitor_timer;
  logic                  monitor_counting;
  logic                  clock_interrupted;

  // REFERENCE CHECK AND REPAIR
  logic                  ref_erred;         // the reference's own checkers counted errors
  logic [1:0]            qualify_count;
  logic [PHYS_LANES-1:0] ref_candidates;
  logic [4:0]            new_ref;
  logic [LANES-1:0]      failed;
  logic [4:0]            failed_count;
  logic [4:0]            failed_lane;
  logic [4:0]            repair_next;
  logic [4:0]            trained_count;
  logic [4:0]            framed_count;
  logic [LANES-1:0]      logical_trained;
  logic [PHYS_LANES-1:0] repaired;

  // RUN TRACKERS
  logic       tracker_clear;
  logic       tracker_update;
  logic       deskew_step;
  logic       last_code;
  logic       pass_both;
  logic       pass0;
  logic       pass1;
  logic       found_both, found0, found1;
  logic       range_both, range0, range1;
  logic [7:0] length0, length1;
  logic       end0, end1;
  logic [6:0] centre_both, centre0, centre1;
  logic [7:0] min_length;

  // CLOCK VREF SEARCH
  logic       clock_up;       // stepping above the start code
  logic       clock_lost;     // the forwarded clock stopped at the code under test
  logic       clock_pass;
  logic       clock_found;
  logic       clock_at_end;
  logic [6:0] clock_entry;    // code in use when the search started
  logic [6:0] clock_low;
  logic [6:0] clock_high;
  logic [6:0] clock_centre;
  logic [6:0] clock_end;

  assign deskew_step    = step == STEP_DESKEW1 || step == STEP_DESKEW2;
  assign last_code      = deskew_step ? code == 8'd255 : code == 8'd127;
  assign pass_both      = sum0 == '0 && sum1 == '0;
  assign pass0          = sum0 == '0;
  assign pass1          = sum1 == '0;
  assign tracker_update = state == S_EVALUATE;
  assign tracker_clear  = state == S_LANE_START || state == S_SWEEP_END;

  // Deskew runs under MIN_WINDOW codes are dropped, because a few passing codes
  // between failing ones lie in the scatter of a bit edge, not in an eye.
  assign min_length     = deskew_step ? 8'(MIN_WINDOW) : 8'd1;

  el_run_tracker both_tracker (
    .clk(clk), .rst_n(rst_n), .clear(tracker_clear), .update(tracker_update), .pass(pass_both),
    .range(code[7] && deskew_step), .code(code[6:0]), .skip_end_runs(deskew_step),
    .min_length(min_length), .found(found_both), .best_range(range_both), .best_length(),
    .best_at_end(), .best_centre(centre_both)
  );

  el_run_tracker sampler0_tracker (
    .clk(clk), .rst_n(rst_n), .clear(tracker_clear), .update(tracker_update), .pass(pass0),
    .range(code[7] && deskew_step), .code(code[6:0]), .skip_end_runs(deskew_step),
    .min_length(min_length), .found(found0), .best_range(range0), .best_length(length0),
    .best_at_end(end0), .best_centre(centre0)
  );

  el_run_tracker sampler1_tracker (
    .clk(clk), .rst_n(rst_n), .clear(tracker_clear), .update(tracker_update), .pass(pass1),
    .range(code[7] && deskew_step), .code(code[6:0]), .skip_end_runs(deskew_step),
    .min_length(min_length), .found(found1), .best_range(range1), .best_length(length1),
    .best_at_end(end1), .best_centre(centre1)
  );

  // LANE COUNTS
  always_comb begin
    failed         = ~trained[LANES-1:0];
    failed_count   = '0;
    failed_lane    = NO_REPAIR;
    trained_count  = '0;
    framed_count   = '0;
    new_ref        = '0;
    // In an alignment the lanes after this one still hold the slips of the last pass
    ref_candidates = trained & ~(PHYS_LANES'(1) << ref_lane) & ~(PHYS_LANES'(1) << lane)
                   & ~(align_mode ? realign & ~((PHYS_LANES'(2) << lane) - PHYS_LANES'(1)) : '0);
    for (int i = LANES - 1; i >= 0; i--)
      if (failed[i]) begin
        failed_count = failed_count + 5'd1;
        failed_lane  = 5'(i);
      end
    for (int i = PHYS_LANES - 1; i >= 0; i--) begin
      trained_count = trained_count + 5'(trained[i]);
      framed_count  = framed_count + 5'(trained[i] && !lane_mismatch[i]);
      if (ref_candidates[i])
        new_ref = 5'(i);
    end
    if (failed_count == 5'd0)
      repair_next = NO_REPAIR;
    else if (failed_count == 5'd1 && trained[SPARE])
      repair_next = failed_lane;
    else
      repair_next = NO_REPAIR;
    for (int i = 0; i < LANES; i++)
      logical_trained[i] = (5'(i) >= repair) ? trained[i + 1] : trained[i];
    for (int p = 0; p < PHYS_LANES; p++) begin
      in_use[p]   = (p < LANES) ? 5'(p) != repair : repair != NO_REPAIR;
      repaired[p] = 5'(p) == repair && repair != NO_REPAIR;
    end
  end

  // STEP TIMER
  // The short time-out divides one lane's limits by eight, so that a bench can
  // force an overrun on that lane alone.
  always_comb begin
    case (step)
      STEP_DESKEW1, STEP_DESKEW2: step_limit = TIMER_BITS'(DESKEW_LIMIT);
      STEP_VREF:                  step_limit = TIMER_BITS'(VREF_LIMIT);
      STEP_CLOCK_VREF:            step_limit = TIMER_BITS'(CLOCK_LIMIT);
      STEP_SLIP:                  step_limit = TIMER_BITS'(SLIP_LIMIT);
      STEP_IDENTITY:              step_limit = TIMER_BITS'(IDENTITY_LIMIT);
      default:                    step_limit = TIMER_BITS'(FRAMING_LIMIT);
    endcase
    if (short_timeout && lane == short_timeout_lane && step != STEP_FRAMING && step != STEP_IDENTITY)
      step_limit = step_limit >> 3;
  end

  assign step_expired  = step_timer >= step_limit;
  assign overrun       = busy && step_expired;
  assign timer_restart = overrun || step != timed_step || state == S_START || state == S_LANE_START
                      || state == S_SWEEP_END || state == S_LANE_NEXT || state == S_FRAME_START
                      || state == S_REF_DROP || state == S_REPAIR || state == S_IDLE || state == S_DONE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step_timer <= '0;
      timed_step <= STEP_IDLE;
    end else begin
      timed_step <= step;
      if (timer_restart)
        step_timer <= '0;
      else if (!step_expired)
        step_timer <= step_timer + 1'b1;
    end

  // ERROR SELECT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      selected0    <= '0;
      selected1    <= '0;
      ref_selected <= 1'b0;
    end else begin
      selected0    <= errors0[lane];
      selected1    <= errors1[lane];
      ref_selected <= errors0[ref_lane] != '0 || errors1[ref_lane] != '0;
    end

  // CLOCK VREF SEARCH
  // The search steps down from the reset code, then up from the code above it, and each
  // direction stops at its first failing code. A code outside the clock pad's swing stops
  // the forwarded clock, and the watchdog in el_clock_monitor puts the last good code back.
  assign clock_guard  = step == STEP_CLOCK_VREF;
  assign clock_pass   = pass_both && !clock_lost;
  assign clock_end    = clock_up ? 7'd127 : 7'd0;
  assign clock_centre = clock_low + ((clock_high - clock_low) >> 1);
  assign ref_lost     = ref_valid && lane == ref_lane;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state             <= S_IDLE;
      step              <= STEP_IDLE;
      lane              <= '0;
      code              <= '0;
      counter           <= '0;
      sum0              <= '0;
      sum1              <= '0;
      slip_try          <= '0;
      frame_try         <= '0;
      mismatch          <= 1'b0;
      lane_mismatch     <= '0;
      align_mode        <= 1'b0;
      realign           <= '0;
      seq_write         <= 1'b0;
      seq_address       <= '0;
      seq_write_data    <= '0;
      pattern_request   <= PATTERN_DATA;
      start_refused     <= 1'b0;
      clock_vref_failed <= 1'b0;
      framing_failed    <= 1'b0;
      ref_valid         <= 1'b0;
      ref_lane          <= '0;
      trained           <= '0;
      no_window         <= '0;
      vref0_failed      <= '0;
      vref1_failed      <= '0;
      align_failed      <= '0;
      timed_out         <= '0;
      repair            <= NO_REPAIR;
      repair_request    <= 1'b0;
      unrepairable      <= 1'b0;
      identity_failed   <= 1'b0;
      identity_mismatch <= '0;
      ref_erred         <= 1'b0;
      qualify_count     <= '0;
      clock_up          <= 1'b0;
      clock_lost        <= 1'b0;
      clock_found       <= 1'b0;
      clock_at_end      <= 1'b0;
      clock_entry       <= VREF_START;
      clock_vref_good   <= VREF_START;
      clock_low         <= VREF_START;
      clock_high        <= VREF_START;
      clock_restored    <= 1'b0;
      trace_valid       <= 1'b0;
      trace_code        <= '0;
      trace_errors0     <= '0;
      trace_errors1     <= '0;
    end else begin
      seq_write      <= 1'b0;
      trace_valid    <= 1'b0;
      start_refused  <= (train_start || align_start) && (busy || (!train_start && !ref_valid));
      clock_restored <= state == S_CLOCK_LOST;

      if (overrun) begin
        // a step that overran its cycle budget gives up the lane
        if (step == STEP_FRAMING) begin
          framing_failed <= 1'b1;
          timed_out      <= timed_out | trained;
          trained        <= '0;
          state          <= S_REPAIR;
        end else if (step == STEP_IDENTITY) begin
          identity_failed <= 1'b1;
          state           <= S_FINISH;
        end else begin
          timed_out[lane] <= 1'b1;
          trained[lane]   <= 1'b0;
          if (ref_lost) begin
            ref_valid      <= 1'b0;
            seq_write      <= 1'b1;
            seq_address    <= ADDRESS_CLOCK_VREF;
            seq_write_data <= {9'd0, clock_entry};
          end
          state <= S_LANE_NEXT;
        end
      end else if (clock_guard && clock_restore && (state == S_SETTLE || state == S_DWELL)) begin
        // The register takes the code that the watchdog put back before the watchdog lets go
        seq_write      <= 1'b1;
        seq_address    <= ADDRESS_CLOCK_VREF;
        seq_write_data <= {9'd0, clock_vref_good};
        clock_lost     <= 1'b1;
        state          <= S_CLOCK_LOST;
      end else
      case (state)
        S_IDLE, S_DONE:
          if (train_start || (align_start && ref_valid)) begin
            align_mode <= !train_start;
            state      <= S_START;
          end

        S_START: begin
          if (!align_mode) begin
            trained           <= '0;
            no_window         <= '0;
            vref0_failed      <= '0;
            vref1_failed      <= '0;
            align_failed      <= '0;
            timed_out         <= '0;
            ref_valid         <= 1'b0;
            clock_vref_failed <= 1'b0;
            unrepairable      <= 1'b0;
          end else begin
            // A lane that failed only its alignment keeps its codes and is aligned again,
            // except the repaired lane, which only a training takes back, so that a
            // marginal lane does not move in and out of the spare
            realign      <= trained | (align_failed & ~repaired);
            align_failed <= align_failed & repaired;
            timed_out    <= timed_out & ~(trained | (align_failed & ~repaired));
          end
          framing_failed    <= 1'b0;
          identity_failed   <= 1'b0;
          identity_mismatch <= '0;
          lane            <= '0;
          counter         <= '0;
          pattern_request <= PATTERN_PRBS;
          seq_write       <= 1'b1;
          seq_address     <= ADDRESS_COMMON_SLIP;
          seq_write_data  <= '0;
          state           <= S_PATTERN_WAIT;
        end

        S_PATTERN_WAIT: begin
          counter <= counter + 8'd1;
          if (counter == 8'(PATTERN_SETTLE - 1))
            state <= S_LANE_START;
        end

        // LANE SWEEPS
        S_LANE_START: begin
          qualify_count <= '0;
          if (align_mode) begin
            if (!realign[lane])
              state <= S_LANE_NEXT;
            else if (lane == ref_lane)
              state <= S_LANE_DONE;
            else begin
              trained[lane] <= 1'b0;
              step          <= STEP_SLIP;
              slip_try      <= '0;
              state         <= S_SLIP_SET;
            end
          end else begin
            seq_write      <= 1'b1;
            seq_address    <= {PAGE_VREF, lane};
            seq_write_data <= {1'b0, VREF_START, 1'b0, VREF_START};
            step           <= STEP_DESKEW1;
            code           <= '0;
            state          <= S_CODE_SET;
          end
        end

        S_CODE_SET: begin
          seq_write <= 1'b1;
          case (step)
            STEP_VREF: begin
              seq_address    <= {PAGE_VREF, lane};
              seq_write_data <= {1'b0, code[6:0], 1'b0, code[6:0]};
            end
            STEP_CLOCK_VREF: begin
              seq_address    <= ADDRESS_CLOCK_VREF;
              seq_write_data <= {9'd0, code[6:0]};
            end
            default: begin
              seq_address    <= {PAGE_DESKEW, lane};
              seq_write_data <= {8'd0, code};
            end
          endcase
          clock_lost <= 1'b0;
          counter    <= '0;
          state      <= S_SETTLE;
        end

        S_SETTLE: begin
          counter <= counter + 8'd1;
          sum0    <= '0;
          sum1    <= '0;
          if (counter == 8'(SETTLE - 1)) begin
            counter <= '0;
            state   <= S_DWELL;
          end
        end

        S_DWELL: begin
          counter <= counter + 8'd1;
          sum0    <= sum0 + 11'(selected0);
          sum1    <= sum1 + 11'(selected1);
          if (counter == 8'(DWELL - 1))
            state <= S_EVALUATE;
        end

        // The clock monitor must see the clock again before the next code, so that
        // a second stop raises clock_dead afresh
        S_CLOCK_LOST:
          if (!clock_restore && !clock_dead)
            state <= S_EVALUATE;

        S_EVALUATE: begin
          // a code that stopped the clock is traced as failing on every bit
          trace_valid   <= 1'b1;
          trace_code    <= code;
          trace_errors0 <= clock_lost ? '1 : sum0;
          trace_errors1 <= clock_lost ? '1 : sum1;
          if (step == STEP_CLOCK_VREF) begin
            if (clock_pass) begin
              clock_vref_good <= code[6:0];
              clock_found     <= 1'b1;
              if (clock_up)
                clock_high <= code[6:0];
              else
                clock_low <= code[6:0];
            end
            if (clock_pass && code[6:0] != clock_end) begin
              code  <= clock_up ? code + 8'd1 : code - 8'd1;
              state <= S_CODE_SET;
            end else if (!clock_up && !clock_pass && clock_found) begin
              clock_up <= 1'b1;
              code     <= {1'b0, VREF_START} + 8'd1;
              state    <= S_CODE_SET;
            end else begin
              clock_at_end <= clock_pass;
              state        <= S_SWEEP_END;
            end
          end else if (last_code)
            state <= S_SWEEP_END;
          else begin
            code  <= code + 8'd1;
            state <= S_CODE_SET;
          end
        end

        S_SWEEP_END: begin
          code  <= '0;
          state <= S_CODE_SET;
          case (step)
            STEP_DESKEW1: begin
              // Either sampler may give the first window, so a sampler with a bad
              // threshold does not hide the lane's window from the Vref search.
              seq_address <= {PAGE_DESKEW, lane};
              if (found_both)
                seq_write_data <= {8'd0, range_both, centre_both};
              else if (found0 && (!found1 || length0 >= length1))
                seq_write_data <= {8'd0, range0, centre0};
              else
                seq_write_data <= {8'd0, range1, centre1};
              if (found_both || found0 || found1) begin
                seq_write <= 1'b1;
                step      <= STEP_VREF;
              end else begin
                no_window[lane] <= 1'b1;
                state           <= S_LANE_NEXT;
              end
            end

            STEP_VREF: begin
              seq_write      <= 1'b1;
              seq_address    <= {PAGE_VREF, lane};
              seq_write_data <= {1'b0, (found1 && !end1) ? centre1 : VREF_START,
                                 1'b0, (found0 && !end0) ? centre0 : VREF_START};
              vref0_failed[lane] <= !found0 || end0;
              vref1_failed[lane] <= !found1 || end1;
              if (found0 && !end0 && found1 && !end1)
                step <= STEP_DESKEW2;
              else
                state <= S_LANE_NEXT;
            end

            // A run that reaches code 0 or 127 fails the search, and the last good code stays
            STEP_CLOCK_VREF: begin
              clock_vref_failed <= !clock_found || clock_at_end;
              seq_write         <= 1'b1;
              seq_address       <= ADDRESS_CLOCK_VREF;
              seq_write_data    <= {9'd0, (clock_found && !clock_at_end) ? clock_centre : clock_vref_good};
              step              <= STEP_DESKEW2;
            end

            default: begin  // STEP_DESKEW2
              seq_address    <= {PAGE_DESKEW, lane};
              seq_write_data <= {8'd0, range_both, centre_both};
              if (!found_both) begin
                no_window[lane] <= 1'b1;
                if (ref_lost) begin
                  // the reference hands back its role and the clock code it had found
                  ref_valid      <= 1'b0;
                  seq_write      <= 1'b1;
                  seq_address    <= ADDRESS_CLOCK_VREF;
                  seq_write_data <= {9'd0, clock_entry};
                end
                state <= S_LANE_NEXT;
              end else begin
                seq_write <= 1'b1;
                if (!ref_valid) begin
                  ref_valid <= 1'b1;
                  ref_lane  <= lane;
                  state     <= S_REF_SLIP;
                end else if (lane == ref_lane)
                  state <= S_LANE_DONE;
                else begin
                  step     <= STEP_SLIP;
                  slip_try <= '0;
                  state    <= S_SLIP_SET;
                end
              end
            end
          endcase
        end

        // The first lane to train keeps slip 16 and carries the clock Vref search
        S_REF_SLIP: begin
          seq_write       <= 1'b1;
          seq_address     <= {PAGE_SLIP, lane};
          seq_write_data  <= {11'd0, REF_SLIP};
          code            <= {1'b0, VREF_START};
          clock_entry     <= clock_vref_code;
          clock_vref_good <= clock_vref_code;
          clock_low       <= VREF_START;
          clock_high      <= VREF_START;
          clock_up        <= 1'b0;
          clock_found     <= 1'b0;
          clock_at_end    <= 1'b0;
          step            <= STEP_CLOCK_VREF;
          state           <= S_CODE_SET;
        end

        // BIT SLIP AGAINST THE REFERENCE LANE
        S_SLIP_SET: begin
          seq_write      <= 1'b1;
          seq_address    <= {PAGE_SLIP, lane};
          seq_write_data <= {11'd0, slip_try};
          counter        <= '0;
          state          <= S_SLIP_SETTLE;
        end

        S_SLIP_SETTLE: begin
          counter   <= counter + 8'd1;
          mismatch  <= 1'b0;
          ref_erred <= 1'b0;
          if (counter == 8'(SLIP_SETTLE - 1)) begin
            counter <= '0;
            state   <= S_SLIP_COMPARE;
          end
        end

        S_SLIP_COMPARE: begin
          counter <= counter + 8'd1;
          if (words[lane] != words[ref_lane])
            mismatch <= 1'b1;
          if (ref_selected)
            ref_erred <= 1'b1;
          if (counter == 8'(SLIP_COMPARE - 1))
            state <= S_SLIP_CHECK;
        end

        // A mismatch while the reference itself erred says nothing of this lane, so the
        // reference is checked over a dwell first, and the same slip is tried again
        S_SLIP_CHECK:
          if (!mismatch)
            state <= S_LANE_DONE;
          else if (ref_erred) begin
            counter   <= '0;
            ref_erred <= 1'b0;
            if (qualify_count == 2'(QUALIFY_TRIES))
              state <= S_REF_DROP;
            else
              state <= S_QUALIFY;
          end else if (slip_try == 5'd31) begin
            align_failed[lane] <= 1'b1;
            state              <= S_LANE_NEXT;
          end else begin
            slip_try <= slip_try + 5'd1;
            state    <= S_SLIP_SET;
          end

        S_QUALIFY: begin
          counter <= counter + 8'd1;
          // the first three words still carry errors of the compare before
          if (ref_selected && counter > 8'd2)
            ref_erred <= 1'b1;
          if (counter == 8'(DWELL - 1)) begin
            qualify_count <= qualify_count + 2'd1;
            if (ref_erred)
              state <= S_REF_DROP;
            else
              state <= S_SLIP_SET;
          end
        end

        // A reference that fails its check gives up its role to the lowest lane already
        // aligned to it, or to the lane under test when there is none
        S_REF_DROP: begin
          trained[ref_lane]      <= 1'b0;
          align_failed[ref_lane] <= 1'b1;
          qualify_count          <= '0;
          if (ref_candidates != '0) begin
            ref_lane <= new_ref;
            slip_try <= '0;
            state    <= S_SLIP_SET;
          end else begin
            ref_lane       <= lane;
            seq_write      <= 1'b1;
            seq_address    <= {PAGE_SLIP, lane};
            seq_write_data <= {11'd0, REF_SLIP};
            state          <= S_LANE_DONE;
          end
        end

        S_LANE_DONE: begin
          trained[lane] <= 1'b1;
          state         <= S_LANE_NEXT;
        end

        S_LANE_NEXT: begin
          counter <= '0;
          if (lane == 5'(PHYS_LANES - 1) && ref_valid)
            state <= S_FRAME_START;
          else if (lane == 5'(PHYS_LANES - 1))
            state <= S_REPAIR;
          else begin
            lane  <= lane + 5'd1;
            state <= S_LANE_START;
          end
        end

        // FRAMING
        S_FRAME_START: begin
          step            <= STEP_FRAMING;
          pattern_request <= PATTERN_FRAMING;
          counter         <= counter + 8'd1;
          frame_try       <= '0;
          if (counter == 8'(PATTERN_SETTLE - 1))
            state <= S_FRAME_SET;
        end

        S_FRAME_SET: begin
          seq_write      <= 1'b1;
          seq_address    <= ADDRESS_COMMON_SLIP;
          seq_write_data <= {12'd0, frame_try};
          counter        <= '0;
          state          <= S_FRAME_SETTLE;
        end

        S_FRAME_SETTLE: begin
          counter       <= counter + 8'd1;
          mismatch      <= 1'b0;
          lane_mismatch <= '0;
          if (counter == 8'(SLIP_SETTLE - 1)) begin
            counter <= '0;
            state   <= S_FRAME_COMPARE;
          end
        end

        S_FRAME_COMPARE: begin
          counter <= counter + 8'd1;
          for (int i = 0; i < PHYS_LANES; i++)
            if (words[i] != FRAMING_WORD)
              lane_mismatch[i] <= 1'b1;
          if (counter == 8'(FRAME_COMPARE - 1))
            state <= S_FRAME_CHECK;
        end

        // Most trained lanes must see the framing word, so that one marginal lane, the
        // reference among them, neither sets the common slip nor fails the framing
        S_FRAME_CHECK:
          if (framed_count > (trained_count >> 1)) begin
            align_failed <= align_failed | (trained & lane_mismatch);
            trained      <= trained & ~lane_mismatch;
            state        <= S_REPAIR;
          end else if (frame_try == 4'd15) begin
            framing_failed <= 1'b1;
            align_failed   <= align_failed | trained;
            trained        <= '0;
            state          <= S_REPAIR;
          end else begin
            frame_try <= frame_try + 4'd1;
            state     <= S_FRAME_SET;
          end

        // REPAIR
        // One lost data lane with a trained spare moves the words up from it. A new index
        // waits for the TX to be given the same one and for an alignment, so the identity
        // check runs only while both dies should agree.
        S_REPAIR: begin
          unrepairable <= failed_count > 5'd1 || (failed_count == 5'd1 && !trained[SPARE]);
          counter      <= '0;
          if (repair_next != repair) begin
            repair         <= repair_next;
            repair_request <= 1'b1;
            state          <= S_FINISH;
          end else if (!ref_valid)
            state <= S_FINISH;
          else
            state <= S_IDENTITY_START;
        end

        S_IDENTITY_START: begin
          step              <= STEP_IDENTITY;
          pattern_request   <= PATTERN_IDENTITY;
          identity_mismatch <= '0;
          counter           <= counter + 8'd1;
          if (counter == 8'(PATTERN_SETTLE - 1)) begin
            counter <= '0;
            state   <= S_IDENTITY_COMPARE;
          end
        end

        S_IDENTITY_COMPARE: begin
          counter <= counter + 8'd1;
          for (int i = 0; i < LANES; i++)
            if (logical_trained[i] && logical_words[i] != identity_word(4'(i)))
              identity_mismatch[i] <= 1'b1;
          if (counter == 8'(FRAME_COMPARE - 1))
            state <= S_IDENTITY_CHECK;
        end

        S_IDENTITY_CHECK: begin
          identity_failed <= identity_mismatch != '0;
          if (identity_mismatch == '0)
            repair_request <= 1'b0;
          state <= S_FINISH;
        end

        S_FINISH: begin
          step  <= STEP_IDLE;
          state <= S_DONE;
        end

        default: state <= S_IDLE;
      endcase

      // A pending repair keeps the TX off mission data, where its repair index is refused
      if (state == S_DONE || state == S_FINISH || state == S_IDLE)
        pattern_request <= (repair_request || (monitor && state != S_IDLE)) ? PATTERN_PRBS : PATTERN_DATA;
    end

  assign busy = state != S_IDLE && state != S_DONE;
  assign done = state == S_DONE;

  // MONITOR
  // After training the host may ask for PRBS7 again, and every trained lane's
  // errors are then counted once the TX and the checkers have settled.
  // An idle spare and a repaired lane are left out.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      monitor_timer <= '0;
      errors_seen   <= '0;
    end else if (state == S_START) begin
      monitor_timer <= '0;
      errors_seen   <= '0;
    end else if (!(done && monitor)) begin
      monitor_timer <= '0;
    end else if (!monitor_counting) begin
      monitor_timer <= monitor_timer + 8'd1;
    end else begin
      for (int i = 0; i < PHYS_LANES; i++)
        if (trained[i] && in_use[i] && (errors0[i] != '0 || errors1[i] != '0))
          errors_seen[i] <= 1'b1;
    end

  // A forwarded clock lost outside training released the elastic buffers, so the lanes
  // must be aligned again
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      clock_interrupted <= 1'b0;
    else if (state == S_START)
      clock_interrupted <= 1'b0;
    else if (clock_dead && !busy)
      clock_interrupted <= 1'b1;

  assign monitor_counting = monitor_timer == 8'(PATTERN_SETTLE);
  assign retrain_request  = |errors_seen || clock_interrupted;
  assign counters_clear   = state == S_START;

  always_comb
    for (int i = 0; i < PHYS_LANES; i++) begin
      count_enable[i] = monitor_counting && done && monitor && trained[i] && in_use[i];
      count_errors[i] = 5'(errors0[i]) + 5'(errors1[i]);
    end

endmodule
