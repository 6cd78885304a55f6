// Known-answer tests of the run tracker, the PRBS7 checkers and the clock watchdog.
`timescale 1ns / 1ps
module unit_test;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  int   failures = 0;

  always #4 clk = ~clk;

  // RUN TRACKER
  logic       clear, update, pass, range, skip_end_runs;
  logic [6:0] code;
  logic [7:0] min_length;
  logic       found, best_range, best_at_end;
  logic [7:0] best_length;
  logic [6:0] best_centre;

  el_run_tracker tracker (
    .clk(clk), .rst_n(rst_n), .clear(clear), .update(update), .pass(pass), .range(range), .code(code),
    .skip_end_runs(skip_end_runs), .min_length(min_length), .found(found), .best_range(best_range),
    .best_length(best_length), .best_at_end(best_at_end), .best_centre(best_centre)
  );

  // Sweeps one or two ranges; pass_mask holds the passing codes of range 0 then range 1
  task automatic sweep(input logic [255:0] pass_mask, input int ranges, input logic skip);
    skip_end_runs = skip;
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    for (int i = 0; i < 128 * ranges; i++) begin
      update = 1'b1;
      range  = i / 128;
      code   = i % 128;
      pass   = pass_mask[i];
      @(negedge clk);
    end
    update = 1'b0;
    @(negedge clk);
  endtask

  function automatic logic [255:0] codes(input int first, input int last);
    logic [255:0] mask = '0;
    for (int i = first; i <= last; i++) mask[i] = 1'b1;
    return mask;
  endfunction

  task automatic expect_run(input string name, input logic want_found, input int want_range, input int want_centre,
                            input int want_length, input logic want_at_end);
    if (found !== want_found || (want_found && (best_range !== want_range[0] || best_centre !== want_centre[6:0]
        || best_length !== want_length[7:0] || best_at_end !== want_at_end))) begin
      failures++;
      $display("miss %s: found %b range %0d centre %0d length %0d at end %b", name, found, best_range, best_centre,
               best_length, best_at_end);
    end
  endtask

  // PRBS7 CHECKERS
  logic [15:0] prbs;
  logic [15:0] stream;
  logic [7:0]  even, odd;
  logic [3:0]  errors0, errors1;
  logic [1:0]  mode;          // 0 as sent, 1 stuck low, 2 inverted, 3 one bit flipped once
  logic        flip_now;
  int          counted0, counted1;
  logic        counting;

  el_prbs7_gen #(.WIDTH(16)) generator (.clk(clk), .rst_n(rst_n), .bits(prbs));

  always_comb begin
    case (mode)
      2'd1:    stream = '0;
      2'd2:    stream = ~prbs;
      default: stream = prbs ^ {15'd0, flip_now};
    endcase
    for (int i = 0; i < 8; i++) begin
      even[i] = stream[2 * i];
      odd[i]  = stream[2 * i + 1];
    end
  end

  el_prbs7_check #(.WIDTH(8)) checker0 (.clk(clk), .rst_n(rst_n), .bits(even), .errors(errors0));
  el_prbs7_check #(.WIDTH(8)) checker1 (.clk(clk), .rst_n(rst_n), .bits(odd), .errors(errors1));

  always @(posedge clk)
    if (counting) begin
      counted0 += errors0;
      counted1 += errors1;
    end

  task automatic count_words(input int words);
    counted0 = 0;
    counted1 = 0;
    repeat (4) @(negedge clk);  // checkers refill their history
    counting = 1'b1;
    repeat (words) @(negedge clk);
    counting = 1'b0;
  endtask

  task automatic expect_errors(input string name, input int want0, input int want1);
    if (counted0 != want0 || counted1 != want1) begin
      failures++;
      $display("miss %s: sampler 0 %0d errors, sampler 1 %0d, expected %0d and %0d", name, counted0, counted1,
               want0, want1);
    end
  endtask

  // CLOCK WATCHDOG
  logic clk_ref = 1'b0;
  logic word_enable;
  logic guard, restored;
  logic clock_dead, restore;

  always #10 clk_ref = ~clk_ref;

  el_clock_monitor monitor (
    .clk_word(clk & word_enable), .rst_word_n(rst_n), .guard(guard), .restored(restored), .clk_ref(clk_ref),
    .rst_n(rst_n), .clock_dead(clock_dead), .restore(restore)
  );

  localparam int DEAD = 0, RESTORE = 1;

  function automatic logic watched(input int which);
    return which == DEAD ? clock_dead : restore;
  endfunction

  // Waits up to a number of reference cycles for a level; a miss when it never comes
  task automatic expect_within(input string name, input int which, input logic level, input int cycles);
    int waited = 0;
    while (watched(which) !== level && waited < cycles) begin
      @(posedge clk_ref);
      waited++;
    end
    if (watched(which) !== level) begin
      failures++;
      $display("miss %s: still %b after %0d reference cycles", name, watched(which), cycles);
    end
  endtask

  task automatic expect_held(input string name, input int which, input logic level, input int cycles);
    repeat (cycles) begin
      @(posedge clk_ref);
      if (watched(which) !== level) begin
        failures++;
        $display("miss %s: %b", name, watched(which));
        return;
      end
    end
  endtask

  initial begin
    clear = 0; update = 0; pass = 0; range = 0; code = 0; skip_end_runs = 0; min_length = 1;
    word_enable = 1; guard = 0; restored = 0;
    mode = 0; flip_now = 0; counting = 0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // centring rounds down, whichever way the edges fall
    sweep(codes(10, 22), 1, 1'b1);
    expect_run("run 10 to 22", 1, 0, 16, 13, 0);
    sweep(codes(11, 22), 1, 1'b1);
    expect_run("run 11 to 22", 1, 0, 16, 12, 0);

    // the wider of two runs, in both orders
    sweep(codes(5, 9) | codes(20, 40), 1, 1'b1);
    expect_run("narrow run first", 1, 0, 30, 21, 0);
    sweep(codes(20, 40) | codes(60, 64), 1, 1'b1);
    expect_run("wide run first", 1, 0, 30, 21, 0);

    // of two equal runs the first is kept
    sweep(codes(10, 20) | codes(40, 50), 1, 1'b1);
    expect_run("equal runs", 1, 0, 15, 11, 0);

    // runs at an end code: dropped for deskew, kept and marked for Vref
    sweep(codes(0, 50) | codes(70, 80), 1, 1'b1);
    expect_run("deskew run from code 0", 1, 0, 75, 11, 0);
    sweep(codes(0, 50) | codes(70, 80), 1, 1'b0);
    expect_run("Vref run from code 0", 1, 0, 25, 51, 1);
    sweep(codes(100, 127), 1, 1'b1);
    expect_run("deskew run to code 127", 0, 0, 0, 0, 0);
    sweep(codes(100, 127), 1, 1'b0);
    expect_run("Vref run to code 127", 1, 0, 113, 28, 1);
    sweep('0, 1, 1'b0);
    expect_run("no passing code", 0, 0, 0, 0, 0);

    // two coarse settings, the run straddling the end of the first dropped
    sweep(codes(10, 20) | codes(110, 127) | codes(128 + 30, 128 + 60), 2, 1'b1);
    expect_run("second coarse setting", 1, 1, 45, 31, 0);
    sweep(codes(10, 40) | codes(128 + 0, 128 + 70), 2, 1'b1);
    expect_run("first coarse setting", 1, 0, 25, 31, 0);

    // short deskew runs dropped, in either coarse setting and either order
    min_length = 8;
    sweep(codes(20, 27), 1, 1'b1);
    expect_run("run of the shortest length", 1, 0, 23, 8, 0);
    sweep(codes(20, 26), 1, 1'b1);
    expect_run("run one code short", 0, 0, 0, 0, 0);
    sweep(codes(0, 29) | codes(31, 32) | codes(44, 127) | codes(128 + 0, 128 + 80) | codes(128 + 82, 128 + 82)
          | codes(128 + 95, 255), 2, 1'b1);
    expect_run("only end runs and gaps in edges", 0, 0, 0, 0, 0);
    sweep(codes(31, 32) | codes(50, 70), 1, 1'b1);
    expect_run("gap in an edge before a window", 1, 0, 60, 21, 0);
    sweep(codes(50, 70) | codes(90, 92), 1, 1'b1);
    expect_run("gap in an edge after a window", 1, 0, 60, 21, 0);
    sweep(codes(0, 29) | codes(31, 32) | codes(128 + 40, 128 + 69), 2, 1'b1);
    expect_run("window in the second coarse setting", 1, 1, 54, 30, 0);
    min_length = 1;

    // every other bit of PRBS7 is PRBS7, so both checkers pass
    mode = 0;
    count_words(64);
    expect_errors("PRBS7 as sent", 0, 0);

    // a lane stuck low fails every bit
    mode = 1;
    count_words(16);
    expect_errors("stuck low", 128, 128);

    // inverted PRBS7 breaks the recurrence on every bit
    mode = 2;
    count_words(16);
    expect_errors("inverted", 128, 128);

    // one flipped bit is counted where it lands and at the two bits that use it
    mode = 0;
    count_words(1);
    counted0 = 0;
    counted1 = 0;
    counting = 1'b1;
    flip_now = 1'b1;
    @(negedge clk);
    flip_now = 1'b0;
    repeat (8) @(negedge clk);
    counting = 1'b0;
    expect_errors("one flipped bit", 3, 0);

    // a stop outside the search is flagged but not restored
    expect_held("clock_dead while running", DEAD, 1'b0, 40);
    @(negedge clk) word_enable = 1'b0;
    expect_within("clock_dead after a stop", DEAD, 1'b1, 40);
    expect_held("restore outside the search", RESTORE, 1'b0, 10);
    @(negedge clk) word_enable = 1'b1;
    expect_within("clock_dead after the clock returned", DEAD, 1'b0, 20);

    // during the search restore rises and holds until acknowledged, after clock_dead clears
    guard = 1'b1;
    repeat (4) @(posedge clk_ref);
    @(negedge clk) word_enable = 1'b0;
    expect_within("clock_dead in the search", DEAD, 1'b1, 40);
    expect_within("restore in the search", RESTORE, 1'b1, 3);
    @(negedge clk) word_enable = 1'b1;
    expect_within("clock_dead after the restore", DEAD, 1'b0, 20);
    expect_held("restore before the acknowledge", RESTORE, 1'b1, 10);
    restored = 1'b1;
    expect_within("restore after the acknowledge", RESTORE, 1'b0, 4);
    restored = 1'b0;
    expect_held("restore once released", RESTORE, 1'b0, 40);
    guard = 1'b0;

    $display("unit_test_failures = %0d", failures);
    $finish;
  end

endmodule
