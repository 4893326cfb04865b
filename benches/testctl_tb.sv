// testctl bench around the model

`timescale 1ps / 1fs

module testctl_tb;

  localparam int STEPS = 32;
  localparam int START_CLOCKS = 64;
  localparam int WINDOW_CLOCKS = 256;
  localparam int SUM_WINDOWS = 16;

  // Counts of the ideal tank at cap codes 0 and 31, the defaults of model/ideal_tank.py
  localparam real HIGHEST_COUNT = 145.0;
  localparam real LOWEST_COUNT = 110.0;
  localparam real COUNT_TOLERANCE = 2.0;

  // Bit patterns
  localparam int QUIET = 0;
  localparam int EVERY = 1;
  localparam int FIRST = 2;
  localparam int LAST = 3;
  localparam int START_ONLY = 4;
  localparam int HALF = 5;
  localparam int SPARSE = 6;
  localparam int DENSE = 7;

  logic       test, boost, hold, hold_state, clock_on;
  logic [4:0] cap, qtrim;
  logic       clk, out;
  real        va, vb, inject;

  logic       rst_n, start, own_bit, use_model, bitstream;
  logic [8:0] count;
  logic       done, kick;

  warpnotch_model #(.STEPS(STEPS)) model (
      .test(test), .boost(boost), .kick(kick), .hold(hold), .hold_state(hold_state),
      .clock_on(clock_on), .cap(cap), .qtrim(qtrim), .inject(inject), .clk(clk), .out(out), .va(va), .vb(vb));

  testctl counter (
      .clk(clk), .rst_n(rst_n), .start(start), .bitstream(bitstream), .count(count), .done(done), .kick(kick));

  assign bitstream = use_model ? out : own_bit;

  // Follow start and the bit as the counter samples them
  logic       running;
  int         age;
  logic       last_bit;
  logic       transition;
  int         window_transitions;
  logic       expect_kick;
  logic       expect_done;
  int         expect_count;
  logic       sampled_model;
  logic [4:0] sampled_cap;

  always @(posedge clk) begin
    if (running) begin
      transition = bitstream != last_bit;
      age = start ? age + 1 : -1;
      expect_kick = age == 0;
      expect_done = 1'b0;
      if (age >= START_CLOCKS) begin
        if ((age - START_CLOCKS) % WINDOW_CLOCKS == 0) window_transitions = 0;
        if (transition) window_transitions++;
        if ((age - START_CLOCKS) % WINDOW_CLOCKS == WINDOW_CLOCKS - 1) begin
          expect_done = 1'b1;
          expect_count = window_transitions;
        end
      end
      sampled_model = use_model;
      sampled_cap = cap;
    end
    last_bit = bitstream;
  end

  // Tally checks and failures
  int failures;
  int clocks_checked;
  int windows_checked;
  int sums_checked;
  int starts_checked;
  int model_sums;

  task automatic fail(input string reason);
    failures++;
    $display("testctl_tb: %0.1f ns: %s", $realtime / 1000.0, reason);
  endtask

  // Track one start until start falls
  logic       in_start;
  real        start_ns;
  logic       start_on_model;
  logic [4:0] start_cap;
  int         kick_pulses;
  logic       kick_before;
  int         reference_windows;
  int         reference_sum;
  int         counter_windows;
  int         counter_sum;
  int         last_done_age;
  logic [8:0] held_count;

  function automatic real design_count(input logic [4:0] code);
    return 1.0 / (1.0 / HIGHEST_COUNT + (1.0 / LOWEST_COUNT - 1.0 / HIGHEST_COUNT) * code / 31.0);
  endfunction

  task automatic open_start();
    in_start = 1'b1;
    start_ns = $realtime / 1000.0;
    start_on_model = sampled_model;
    start_cap = sampled_cap;
    kick_pulses = 0;
    kick_before = 1'b0;
    reference_windows = 0;
    reference_sum = 0;
    counter_windows = 0;
    counter_sum = 0;
    last_done_age = 0;
  endtask

  task automatic close_start();
    real mean;
    in_start = 1'b0;
    starts_checked++;
    if (kick_pulses != 1)
      fail($sformatf("%0d kick pulses for the start at %0.1f ns, expected 1", kick_pulses, start_ns));
    if (counter_windows != reference_windows)
      fail($sformatf("%0d windows for the start at %0.1f ns, expected %0d", counter_windows, start_ns,
                     reference_windows));
    if (reference_windows >= SUM_WINDOWS) begin
      sums_checked++;
      if (counter_windows < SUM_WINDOWS)
        fail($sformatf("no %0d-window sum for the start at %0.1f ns", SUM_WINDOWS, start_ns));
      else if (counter_sum != reference_sum)
        fail($sformatf("%0d-window sum %0d for the start at %0.1f ns, expected %0d", SUM_WINDOWS, counter_sum,
                       start_ns, reference_sum));

      // Hold the model to the tank's design, so that its windows cannot pass by never toggling
      if (start_on_model) begin
        model_sums++;
        mean = real'(reference_sum) / SUM_WINDOWS;
        if (mean < design_count(start_cap) - COUNT_TOLERANCE || mean > design_count(start_cap) + COUNT_TOLERANCE)
          fail($sformatf("model at cap code %0d: mean count %0.2f, the ideal tank's design %0.2f", start_cap, mean,
                         design_count(start_cap)));
      end
    end
  endtask

  // Check the outputs mid-period against the last rising edge
  always @(negedge clk) begin
    if (running) begin
      clocks_checked++;
      if (in_start && age < 0) close_start();
      if (age == 0) open_start();

      // Check kick
      if (kick !== expect_kick) begin
        if (expect_kick) fail("kick low on the first clock of a start");
        else if (age < 0) fail("kick high while start is low");
        else if (age < START_CLOCKS)
          fail($sformatf("kick high %0d clocks into the start, where it is one clock wide", age));
        else fail($sformatf("kick high while windows run, %0d clocks into the start", age));
      end
      if (in_start && kick && !kick_before) kick_pulses++;
      kick_before = kick;

      // Check done
      if (done !== expect_done) begin
        if (expect_done)
          fail($sformatf("done low at the end of window %0d, %0d clocks into the start", reference_windows + 1, age));
        else if (age < 0) fail("done high while start is low");
        else fail($sformatf("done high %0d clocks into the start, off a window's end", age));
      end
      if (expect_done) begin
        windows_checked++;
        reference_windows++;
        if (reference_windows <= SUM_WINDOWS) reference_sum += expect_count;
      end

      // Check count, which holds between windows
      if (done) begin
        if (expect_done && count !== 9'(expect_count))
          fail($sformatf("count %0d in window %0d, expected %0d transitions", count, reference_windows,
                         expect_count));
        if (in_start) begin
          counter_windows++;
          if (counter_windows <= SUM_WINDOWS) counter_sum += int'(count);
          if (counter_windows == 1 && age != START_CLOCKS + WINDOW_CLOCKS - 1)
            fail($sformatf("first window ended %0d clocks into the start, expected %0d", age,
                           START_CLOCKS + WINDOW_CLOCKS - 1));
          if (counter_windows > 1 && age - last_done_age != WINDOW_CLOCKS)
            fail($sformatf("window of %0d clocks, expected %0d", age - last_done_age, WINDOW_CLOCKS));
          last_done_age = age;
        end
      end else if (count !== held_count) begin
        fail($sformatf("count changed from %0d to %0d without done", held_count, count));
      end
      held_count = count;
    end
  end

  // Draw the bench's bit, xorshift with a fixed seed
  int unsigned random_state;
  int          next_age;

  function automatic logic toggle_at(input int pattern, input int edge_age);
    logic [7:0] draw;
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    draw = random_state[15:8];
    case (pattern)
      QUIET: return 1'b0;
      EVERY: return 1'b1;
      FIRST: return edge_age >= START_CLOCKS && (edge_age - START_CLOCKS) % WINDOW_CLOCKS == 0;
      LAST: return edge_age >= START_CLOCKS && (edge_age - START_CLOCKS) % WINDOW_CLOCKS == WINDOW_CLOCKS - 1;
      START_ONLY: return edge_age >= 0 && edge_age < START_CLOCKS;
      HALF: return draw[0];
      SPARSE: return draw[2:0] == 3'd0;
      DENSE: return draw[2:0] != 3'd0;
      default: $fatal(1, "testctl_tb: unknown pattern %0d", pattern);
    endcase
    return 1'b0;
  endfunction

  // Set start and the bit before each of a number of rising edges
  task automatic drive(input logic level, input int clocks, input int pattern);
    repeat (clocks) begin
      @(negedge clk);
      next_age = level ? next_age + 1 : -1;
      start = level;
      if (toggle_at(pattern, next_age)) own_bit = ~own_bit;
    end
  endtask

  // Hold start for the start period and a number of windows, then drop it
  task automatic windows(input int pattern, input int number);
    drive(1'b1, START_CLOCKS + number * WINDOW_CLOCKS + 3, pattern);
    drive(1'b0, 7, HALF);
  endtask

  initial begin
    string params;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "testctl_tb: no +params=FILE");
    failures = 0;
    clocks_checked = 0;
    windows_checked = 0;
    sums_checked = 0;
    starts_checked = 0;
    model_sums = 0;
    in_start = 1'b0;
    running = 1'b0;
    age = -1;
    last_bit = 1'b0;
    window_transitions = 0;
    expect_kick = 1'b0;
    expect_done = 1'b0;
    expect_count = 0;
    held_count = 9'd0;
    random_state = 32'd2463534242;
    next_age = -1;

    // Hold reset in test mode with boost
    test = 1'b1;
    boost = 1'b1;
    hold = 1'b0;
    hold_state = 1'b0;
    clock_on = 1'b1;
    cap = 5'd13;
    qtrim = 5'd0;
    inject = 0.0;
    use_model = 1'b0;
    own_bit = 1'b0;
    start = 1'b0;
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    running = 1'b1;
    drive(1'b0, 8, HALF);

    // Count windows of known counts
    $display("testctl_tb: windows of known counts from the bench's bit");
    windows(QUIET, 2);
    windows(EVERY, 2);
    windows(FIRST, 2);
    windows(LAST, 2);
    windows(START_ONLY, 2);
    windows(SPARSE, 3);
    windows(DENSE, 3);
    windows(HALF, SUM_WINDOWS);

    // Drop start in the start period, in the second window and for one clock
    $display("testctl_tb: start dropped in the start period and in windows");
    drive(1'b1, 30, HALF);
    drive(1'b0, 5, HALF);
    windows(HALF, 2);
    drive(1'b1, START_CLOCKS + WINDOW_CLOCKS + 100, HALF);
    drive(1'b0, 9, HALF);
    windows(HALF, 1);
    drive(1'b1, START_CLOCKS + 128, EVERY);
    drive(1'b0, 1, HALF);
    windows(EVERY, 1);

    // Raise start for one and two clocks
    drive(1'b1, 1, HALF);
    drive(1'b0, 3, HALF);
    drive(1'b1, 2, HALF);
    drive(1'b0, 3, HALF);

    // Drop start on the last clock of the start period and on the first of the window
    drive(1'b1, START_CLOCKS - 1, HALF);
    drive(1'b0, 2, HALF);
    drive(1'b1, START_CLOCKS, HALF);
    drive(1'b0, 2, HALF);

    // Drop start just after a window, then on the last clock of the second
    drive(1'b1, START_CLOCKS + WINDOW_CLOCKS, LAST);
    drive(1'b0, 4, HALF);
    drive(1'b1, START_CLOCKS + 2 * WINDOW_CLOCKS - 1, LAST);
    drive(1'b0, 4, HALF);
    windows(DENSE, 1);

    // Count the model's comparator at three cap codes, then drop start in a window
    $display("testctl_tb: the model's bit at cap codes 0, 13 and 31");
    use_model = 1'b1;
    cap = 5'd0;
    windows(QUIET, SUM_WINDOWS);
    cap = 5'd13;
    windows(QUIET, SUM_WINDOWS);
    cap = 5'd31;
    windows(QUIET, SUM_WINDOWS);
    drive(1'b1, START_CLOCKS + 2 * WINDOW_CLOCKS + 77, QUIET);
    drive(1'b0, 3, QUIET);
    windows(QUIET, 2);
    use_model = 1'b0;
    drive(1'b0, 4, HALF);

    // Refuse a run that checked less than planned
    $display("testctl_tb: %0d clocks, %0d starts, %0d windows and %0d sums of %0d windows checked (%0d on the model)",
             clocks_checked, starts_checked, windows_checked, sums_checked, SUM_WINDOWS, model_sums);
    if (clocks_checked < 20000 || starts_checked < 25 || windows_checked < 80 || sums_checked < 4 || model_sums < 3)
      $fatal(1, "testctl_tb: fewer checks than planned");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
