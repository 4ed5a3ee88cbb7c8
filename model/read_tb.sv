`timescale 1ns / 1ps

module read_tb;

  localparam real PERIOD = 10.0;

  logic        clk = 1'b0;
  logic        we = 1'b1;
  logic [3:0]  a = 4'd5;
  logic [15:0] d = 16'h0000;
  wire  [15:0] q;

  sram16x16 dut (.clk, .we, .a, .d, .q);

  // rising edges at 10, 20, 30, 40, 50 and 60 ns
  initial begin
    #(PERIOD);
    repeat (6) begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // write 5 with 0000, write 10 with ffff, read 5, read 10, read 5
  initial begin
    #(1.5 * PERIOD) a = 4'd10; d = 16'hffff;
    #(PERIOD) we = 1'b0; a = 4'd5;
    #(PERIOD) a = 4'd10;
    #(PERIOD) a = 4'd5;
  end

  real last_change = 0.0;
  always @(q) last_change = $realtime;

  integer errors = 0;
  real worst = 0.0;

  task automatic judge(input logic [15:0] expected, input real edge_time, input logic timed);
    real access;
    if (q !== expected)
      errors = errors + 1;
    if (timed) begin
      access = last_change > edge_time ? last_change - edge_time : PERIOD;
      if (access > worst)
        worst = access;
    end
  endtask

  // each read is judged just ahead of the next rising edge
  initial begin
    #(4.0 * PERIOD - 0.001) judge(16'h0000, 3.0 * PERIOD, 1'b0);
    #(PERIOD) judge(16'hffff, 4.0 * PERIOD, 1'b1);
    #(PERIOD) judge(16'h0000, 5.0 * PERIOD, 1'b1);
    $display("access_ns = %.4f", worst);
    $display("split_mv = %.2f", dut.split_v * 1000.0);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
