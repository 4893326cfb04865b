// Test-mode counter

`timescale 1ns / 1ps

// The port is named bitstream because bit is a SystemVerilog keyword.
module testctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       bitstream,
    output logic [8:0] count,
    output logic       done,
    output logic       kick
);

  localparam logic [7:0] START_LAST = 8'd63;
  localparam logic [7:0] WINDOW_LAST = 8'd255;

  logic       active;
  logic       settled;
  logic [7:0] tick;
  logic [8:0] total;
  logic       previous;
  logic       toggled;

  assign toggled = bitstream ^ previous;

  // Keep last sample
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) previous <= 1'b0;
    else previous <= bitstream;
  end

  // Sequence kick, start and windows
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active  <= 1'b0;
      settled <= 1'b0;
      tick    <= 8'd0;
      total   <= 9'd0;
      count   <= 9'd0;
      done    <= 1'b0;
      kick    <= 1'b0;
    end else if (!start) begin
      active  <= 1'b0;
      settled <= 1'b0;
      tick    <= 8'd0;
      total   <= 9'd0;
      done    <= 1'b0;
      kick    <= 1'b0;
    end else if (!active) begin
      active <= 1'b1;
      kick   <= 1'b1;
      tick   <= 8'd1;
    end else if (!settled) begin
      kick <= 1'b0;
      if (tick == START_LAST) begin
        settled <= 1'b1;
        tick    <= 8'd0;
      end else begin
        tick <= tick + 8'd1;
      end
    end else begin
      tick <= tick + 8'd1;
      done <= (tick == WINDOW_LAST);
      if (tick == WINDOW_LAST) begin
        count <= total + {8'd0, toggled};
        total <= 9'd0;
      end else begin
        total <= total + {8'd0, toggled};
      end
    end
  end

endmodule
