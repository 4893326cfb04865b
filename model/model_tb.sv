// warpnotch model testbench

`timescale 1ps / 1fs

module model_tb;

  localparam int STEPS = `MODEL_STEPS;
  localparam real PERIOD_PS = 2500.0;
  localparam real DT_PS = PERIOD_PS / STEPS;
  localparam int MAX_SAMPLES = 1 << 20;

  logic       test, boost, hold, hold_state, clock_on;
  logic [4:0] cap, qtrim;
  logic       clk, out;
  real        va, vb;
  logic       rst_n, start;
  logic [8:0] count;
  logic       done, kick, kick_drive, kick_forced;

  warpnotch_model #(.STEPS(STEPS)) dut (
      .test(test), .boost(boost), .kick(kick_drive), .hold(hold), .hold_state(hold_state),
      .clock_on(clock_on), .cap(cap), .qtrim(qtrim), .clk(clk), .out(out), .va(va), .vb(vb));

  testctl counter (
      .clk(clk), .rst_n(rst_n), .start(start), .bitstream(out), .count(count), .done(done), .kick(kick));

  assign kick_drive = kick | kick_forced;

  string job, path;
  int    fd, cycles, windows, code, state;
  real   samples [0:MAX_SAMPLES-1];
  int    taken;

  // Rising zero crossings of node B about a level, as a frequency
  task automatic crossing_frequency(input int first, input int last, input real level, output real frequency,
                                    output int found);
    real t_first, t_last, a, b;
    found = 0;
    t_first = 0.0;
    t_last = 0.0;
    for (int k = first + 1; k <= last; k++) begin
      a = samples[k - 1] - level;
      b = samples[k] - level;
      if (a < 0.0 && b >= 0.0) begin
        t_last = (k - 1 + a / (a - b)) * DT_PS * 1e-12;
        if (found == 0) t_first = t_last;
        found++;
      end
    end
    frequency = (found > 1) ? (found - 1) / (t_last - t_first) : 0.0;
  endtask

  // Record node B for a number of steps, and write both nodes where +dump names a file
  task automatic record(input int steps);
    string dump;
    int dump_fd;
    dump_fd = 0;
    if ($value$plusargs("dump=%s", dump)) dump_fd = $fopen(dump, "w");
    taken = 0;
    repeat (steps) begin
      #(DT_PS);
      if (taken < MAX_SAMPLES) samples[taken] = vb;
      if (dump_fd != 0) $fwrite(dump_fd, "%.6e %.9e %.9e\n", $realtime * 1e-12, va, vb);
      taken++;
    end
    if (dump_fd != 0) $fclose(dump_fd);
  endtask

  initial begin
    real ring_ns, settle_ns, from_ns, upto_ns, kick_from_ns, kick_upto_ns, frequency, swing;
    int found, first, last;

    if (!$value$plusargs("job=%s", job)) $fatal(1, "model_tb: no +job=");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_tb: no +out=FILE");
    if (!$value$plusargs("cap=%d", code)) $fatal(1, "model_tb: no +cap=");
    cap = code[4:0];
    if (!$value$plusargs("q=%d", code)) $fatal(1, "model_tb: no +q=");
    qtrim = code[4:0];
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", path);
    test = 1'b0;
    boost = 1'b0;
    hold = 1'b0;
    hold_state = 1'b0;
    clock_on = 1'b1;
    kick_forced = 1'b0;
    rst_n = 1'b0;
    start = 1'b0;

    // Normal operation: one bit a clock; an if chain, because Icarus mishandles a case on a string
    if (job == "run") begin
      if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tb: no +cycles=");
      repeat (cycles) begin
        @(posedge clk);
        #(2 * DT_PS);
        $fwrite(fd, "%0d\n", out);
      end
    end

    // Test mode with the counter: one start, then contiguous windows
    else if (job == "count") begin
      if (!$value$plusargs("windows=%d", windows)) $fatal(1, "model_tb: no +windows=");
      if (!$value$plusargs("boost=%d", code)) $fatal(1, "model_tb: no +boost=");
      test = 1'b1;
      boost = code[0];
      repeat (4) @(posedge clk);
      rst_n = 1'b1;
      repeat (2) @(posedge clk);
      start = 1'b1;
      repeat (windows) begin
        @(posedge done);
        #(DT_PS);
        $fwrite(fd, "count %0d\n", count);
      end
    end

    // Held DAC state, clock stopped: ring-down from the DAC's step
    else if (job == "ring") begin
      if (!$value$plusargs("state=%d", state)) $fatal(1, "model_tb: no +state=");
      hold = 1'b1;
      hold_state = state[0];
      clock_on = 1'b0;
      settle_ns = 4000.0;
      from_ns = 1000.0;
      upto_ns = 2000.0;
      record(int'(settle_ns * 1000.0 / DT_PS));
      first = int'(from_ns * 1000.0 / DT_PS);
      last = int'(upto_ns * 1000.0 / DT_PS);
      crossing_frequency(first, last, samples[taken - 1], frequency, found);
      swing = 0.0;
      for (int k = last - 200; k <= last; k++)
        if (samples[k] - samples[taken - 1] > swing) swing = samples[k] - samples[taken - 1];
      $fwrite(fd, "ring_hz %.6f\ncrossings %0d\nfinal_va %.9f\nfinal_vb %.9f\nswing_late %.9e\n",
              frequency, found, va, vb, swing);
    end

    // Test mode, boost high, clock stopped: a kick pulse, then the oscillation
    else if (job == "testfreq") begin
      if (!$value$plusargs("kick_from_ns=%f", kick_from_ns)) $fatal(1, "model_tb: no +kick_from_ns=");
      if (!$value$plusargs("kick_upto_ns=%f", kick_upto_ns)) $fatal(1, "model_tb: no +kick_upto_ns=");
      if (!$value$plusargs("from_ns=%f", from_ns)) $fatal(1, "model_tb: no +from_ns=");
      if (!$value$plusargs("upto_ns=%f", upto_ns)) $fatal(1, "model_tb: no +upto_ns=");
      test = 1'b1;
      boost = 1'b1;
      clock_on = 1'b0;
      #(kick_from_ns * 1000.0);
      kick_forced = 1'b1;
      #((kick_upto_ns - kick_from_ns) * 1000.0);
      kick_forced = 1'b0;
      ring_ns = upto_ns - kick_upto_ns;
      record(int'(ring_ns * 1000.0 / DT_PS));
      first = int'((from_ns - kick_upto_ns) * 1000.0 / DT_PS);
      last = taken - 1;
      crossing_frequency(first, last, 0.0, frequency, found);
      swing = 0.0;
      for (int k = first; k <= last; k++) if (samples[k] > swing) swing = samples[k];
      $fwrite(fd, "test_hz %.6f\ncrossings %0d\nswing %.9e\n", frequency, found, swing);
    end

    else $fatal(1, "model_tb: unknown job %s", job);
    $fclose(fd);
    $finish;
  end

endmodule
