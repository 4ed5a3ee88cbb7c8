`timescale 1ns / 1ps

module march_bist_reset_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int TEST_CYCLES = 200;
  localparam int TIMEOUT_CYCLES = 1000;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        start = 1'bx;
  logic        connected = 1'b0;
  logic        busy, done, fail;
  logic [3:0]  fail_address;
  logic        mem_we;
  logic [3:0]  mem_a;
  logic [15:0] mem_d, mem_q, q;

  assign mem_q = connected ? q : 'x;

  march_bist bist (
    .clk(clk), .rst_n(rst_n), .start(start),
    .busy(busy), .done(done), .fail(fail), .fail_address(fail_address),
    .mem_we(mem_we), .mem_a(mem_a), .mem_d(mem_d), .mem_q(mem_q)
  );

  sram16x16 dut (.clk(clk), .we(mem_we), .a(mem_a), .d(mem_d), .q(q));

  // clock unknown at first, then running
  initial begin
    #(2 * PERIOD_NS);
    clk = 1'b0;
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  // unknown outputs at every clock edge after reset
  int unknown_outputs = 0;
  int samples = 0;

  initial begin
    @(negedge rst_n);
    forever begin
      @(clk);
      unknown_outputs += $countbits({busy, done, fail, fail_address, mem_we, mem_a, mem_d},
                                    1'bx, 1'bz);
      samples++;
    end
  end

  // Reset is asserted after the clock leaves x and before its first rising
  // edge. A rising edge with rst_n still unknown runs the else branch in
  // simulation, whose default arm sets the state to IDLE, and that would hide
  // a register left out of the reset.
  initial begin
    int cycles;

    #(2 * PERIOD_NS + 2.0);
    rst_n = 1'b0;
    start = 1'b0;
    connected = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 1;
    while (done !== 1'b1 && cycles < TEST_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    repeat (4) @(negedge clk);

    if (done !== 1'b1 || fail !== 1'b0) begin
      $display("error: the test after reset ended with done %b and fail %b instead of done and no fail",
               done, fail);
      if (unknown_outputs == 0)
        unknown_outputs = 1;
    end
    $display("%0d output bits sampled at %0d clock edges",
             $bits({busy, done, fail, fail_address, mem_we, mem_a, mem_d}), samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    repeat (TIMEOUT_CYCLES) @(posedge clk);
    $display("error: no end after %0d cycles", TIMEOUT_CYCLES);
    $display("unknown_outputs = %0d", unknown_outputs > 0 ? unknown_outputs : 1);
    $finish;
  end

endmodule
