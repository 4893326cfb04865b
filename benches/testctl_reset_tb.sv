// testctl reset test

`timescale 1ns / 1ps

module testctl_reset_tb;

  localparam real HALF_PERIOD = 1.25;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       bitstream;
  wire  [8:0] count;
  wire        done;
  wire        kick;

  testctl dut (
      .clk(clk), .rst_n(rst_n), .start(start), .bitstream(bitstream), .count(count), .done(done),
      .kick(kick));

  string label;
  logic  armed;
  int    samples;
  int    unknown;
  int    kicks;
  int    windows;
  int    unsigned lfsr;

  initial clk = 1'b0;
  always #(HALF_PERIOD) clk = ~clk;

  // Sample the outputs mid-period once reset is asserted
  always @(negedge clk) begin
    if (armed) begin
      samples++;
      if (kick === 1'b1) kicks++;
      if (done === 1'b1) windows++;
      if ($isunknown(count)) begin
        unknown++;
        $display("testctl_reset_tb: %s: count reads %b at %0t ps", label, count, $time);
      end
      if ($isunknown(done)) begin
        unknown++;
        $display("testctl_reset_tb: %s: done reads %b at %0t ps", label, done, $time);
      end
      if ($isunknown(kick)) begin
        unknown++;
        $display("testctl_reset_tb: %s: kick reads %b at %0t ps", label, kick, $time);
      end
    end
  end

  // Drive a pseudo-random bit for a number of clocks
  task automatic run(input int clocks);
    repeat (clocks) begin
      @(negedge clk);
      lfsr ^= lfsr << 13;
      lfsr ^= lfsr >> 17;
      lfsr ^= lfsr << 5;
      bitstream = lfsr[7];
    end
  endtask

  initial begin
    if (!$value$plusargs("label=%s", label)) label = "testctl";
    armed = 1'b0;
    samples = 0;
    unknown = 0;
    kicks = 0;
    windows = 0;
    lfsr = 32'd12345;

    // Leave every input unknown before reset
    rst_n = 1'bx;
    start = 1'bx;
    bitstream = 1'bx;
    repeat (4) @(posedge clk);

    // Assert reset between edges, inputs still unknown
    #(HALF_PERIOD / 2.0);
    rst_n = 1'b0;
    armed = 1'b1;
    repeat (3) @(posedge clk);

    // Settle the inputs, then release reset with start low
    @(negedge clk);
    start = 1'b0;
    bitstream = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    run(20);

    // Raise start for the start period and two windows
    start = 1'b1;
    run(64 + 2 * 256 + 10);

    // Drop start in a window, then start again
    start = 1'b0;
    run(12);
    start = 1'b1;
    run(64 + 256 + 10);
    start = 1'b0;
    run(4);

    // Refuse a counter that never ran, whose outputs would pass by staying at their reset values
    if (samples < 900) $fatal(1, "testctl_reset_tb: %s: only %0d clocks sampled", label, samples);
    if (kicks == 0 || windows == 0)
      $fatal(1, "testctl_reset_tb: %s: the counter never ran (%0d kick and %0d done clocks)", label, kicks, windows);
    $display("testctl_reset_tb: %s: %0d clocks sampled after reset, kick high on %0d and done on %0d",
             label, samples, kicks, windows);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
