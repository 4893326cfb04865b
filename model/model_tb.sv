// warpnotch model testbench

`timescale 1ps / 1fs

module model_tb;

  localparam int STEPS = `MODEL_STEPS;
  localparam real PERIOD_PS = 2500.0;
  localparam real DT_PS = PERIOD_PS / STEPS;
  localparam int MAX_SAMPLES = 1 << 20;
  localparam real RING_KICK = 20e-6;

  logic       test, boost, hold, hold_state, clock_on;
  logic [4:0] cap, qtrim;
  logic       clk, out;
  real        va, vb, inject;
  logic       rst_n, start;
  logic [8:0] count;
  logic       done, kick, kick_drive, kick_forced;

  warpnotch_model #(.STEPS(STEPS)) dut (
      .test(test), .boost(boost), .kick(kick_drive), .hold(hold), .hold_state(hold_state),
      .clock_on(clock_on), .cap(cap), .qtrim(qtrim), .inject(inject), .clk(clk), .out(out), .va(va), .vb(vb));

  testctl counter (
      .clk(clk), .rst_n(rst_n), .start(start), .bitstream(out), .count(count), .done(done), .kick(kick));

  assign kick_drive = kick | kick_forced;

  string job, path;
  int    fd, cycles, windows, code, state;
  real   samples [0:MAX_SAMPLES-1];
  int    taken;

  // Rising (direction 1) or falling (-1) crossings of node B about a level, as a frequency
  task automatic crossing_frequency(input int first, input int last, input real level, input real direction,
                                    output real frequency, output int found);
    real t_first, t_last, a, b;
    found = 0;
    t_first = 0.0;
    t_last = 0.0;
    for (int k = first + 1; k <= last; k++) begin
      a = direction * (samples[k - 1] - level);
      b = direction * (samples[k] - level);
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
    real ring_ns, settle_ns, from_ns, upto_ns, kick_from_ns, kick_upto_ns, frequency, falling, swing, level;
    int found, found_falling, first, last;
    logic [4:0] run_q;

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
    inject = 0.0;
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

    // Held DAC state, clock stopped: the small-signal centre, as an .ac of the transistors reads it.
    // The held state settles at Q code 0, the most damped, and then takes the Q code of the run with
    // a kick of RING_KICK for one step into node A (1.6 mV on a 1 pF node), which with the shift
    // of the fixed point starts a ring of a few mV. The crossings are read early, before a tank that
    // grows at that code leaves small signal, about the mean of the window; the mean of the rising
    // and the falling crossings' frequencies cancels that level's error to first order
    else if (job == "ring") begin
      if (!$value$plusargs("state=%d", state)) $fatal(1, "model_tb: no +state=");
      hold = 1'b1;
      hold_state = state[0];
      clock_on = 1'b0;
      run_q = qtrim;
      qtrim = 5'd0;
      settle_ns = 4000.0;
      record(int'(settle_ns * 1000.0 / DT_PS));
      qtrim = run_q;
      inject = RING_KICK;
      #(DT_PS);
      inject = 0.0;
      from_ns = 100.0;
      upto_ns = 600.0;
      record(int'(upto_ns * 1000.0 / DT_PS));
      first = int'(from_ns * 1000.0 / DT_PS);
      last = taken - 1;
      level = 0.0;
      for (int k = first; k <= last; k++) level += samples[k];
      level /= (last - first + 1);
      crossing_frequency(first, last, level, 1.0, frequency, found);
      crossing_frequency(first, last, level, -1.0, falling, found_falling);
      if (found_falling < found) found = found_falling;
      frequency = (frequency + falling) / 2.0;
      swing = 0.0;
      for (int k = first; k <= last; k++)
        if (samples[k] - level > swing) swing = samples[k] - level;
      $fwrite(fd, "ring_hz %.6f\ncrossings %0d\nlevel_vb %.9f\nswing %.9e\n", frequency, found, level, swing);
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
      crossing_frequency(first, last, 0.0, 1.0, frequency, found);
      swing = 0.0;
      for (int k = first; k <= last; k++) if (samples[k] > swing) swing = samples[k];
      $fwrite(fd, "test_hz %.6f\ncrossings %0d\nswing %.9e\n", frequency, found, swing);
    end

    else $fatal(1, "model_tb: unknown job %s", job);
    $fclose(fd);
    $finish;
  end

endmodule
