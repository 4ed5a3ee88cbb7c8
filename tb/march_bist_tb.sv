`timescale 1ns / 1ps

module march_bist_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int CASES = 9;
  localparam int CASE_CYCLES = 200;
  localparam int TIMEOUT_CYCLES = 4000;

  typedef enum {
    NO_FAULT,
    STUCK_AT_0,
    STUCK_AT_1,
    NO_RISE,
    INVERSION_COUPLING,
    IDEMPOTENT_COUPLING,
    SHARED_WORD
  } fault_t;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        busy, done, fail;
  logic [3:0]  fail_address;
  logic        mem_we;
  logic [3:0]  mem_a;
  logic [15:0] mem_d, mem_q;

  always #(PERIOD_NS / 2) clk = ~clk;

  march_bist bist (
    .clk(clk), .rst_n(rst_n), .start(start),
    .busy(busy), .done(done), .fail(fail), .fail_address(fail_address),
    .mem_we(mem_we), .mem_a(mem_a), .mem_d(mem_d), .mem_q(mem_q)
  );

  sram16x16 dut (.clk(clk), .we(mem_we), .a(mem_a), .d(mem_d), .q(mem_q));

  // planted fault
  fault_t fault = NO_FAULT;
  int     victim_word, victim_bit;
  int     aggressor_word, aggressor_bit;

  // The fault is applied to the model's array right after each of its
  // writes. The shadow holds the array as it stood before the write, so a
  // rising bit can be told from one that was already 1.
  logic [15:0] shadow [0:15];
  logic [15:0] rising;
  int          word;

  always @(dut.written) begin
    if (!$isunknown(dut.written_address)) begin
      word = dut.written_address;
      rising = ~shadow[word] & dut.array[word];

      case (fault)
        STUCK_AT_0:
          dut.array[victim_word][victim_bit] = 1'b0;
        STUCK_AT_1:
          dut.array[victim_word][victim_bit] = 1'b1;
        NO_RISE:
          if (word == victim_word && rising[victim_bit] === 1'b1)
            dut.array[victim_word][victim_bit] = 1'b0;
        INVERSION_COUPLING:
          if (word == aggressor_word && rising[aggressor_bit] === 1'b1)
            dut.array[victim_word][victim_bit] = ~dut.array[victim_word][victim_bit];
        IDEMPOTENT_COUPLING:
          if (word == aggressor_word && rising[aggressor_bit] === 1'b1)
            dut.array[victim_word][victim_bit] = 1'b0;
        // both addresses of the shared word are held in the aggressor and victim fields
        SHARED_WORD:
          if (word == aggressor_word)
            dut.array[victim_word] = dut.array[aggressor_word];
          else if (word == victim_word)
            dut.array[aggressor_word] = dut.array[victim_word];
        default: ;
      endcase
    end

    for (int row = 0; row < 16; row++)
      shadow[row] = dut.array[row];
  end

  // one March C- test
  int failures = 0;
  int judged = 0;

  function automatic string outcome(logic ended, logic failed, logic [3:0] address);
    if (ended !== 1'b1)
      return $sformatf("no done in %0d cycles", CASE_CYCLES);
    else if (failed === 1'b0)
      return "pass";
    else if (failed === 1'b1)
      return $sformatf("fail at %0d", address);
    else
      return "unknown fail flag";
  endfunction

  task automatic run_case(
    input string  name,
    input fault_t kind,
    input int     victim, victim_index,
    input int     aggressor, aggressor_index,
    input logic   expect_fail,
    input int     expect_address
  );
    int    cycles;
    logic  right;
    string expected;

    fault = kind;
    victim_word = victim;
    victim_bit = victim_index;
    aggressor_word = aggressor;
    aggressor_bit = aggressor_index;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 1;
    while (done !== 1'b1 && cycles < CASE_CYCLES) begin
      @(negedge clk);
      cycles++;
    end

    right = done === 1'b1 && fail === expect_fail
            && (!expect_fail || fail_address === expect_address[3:0]);
    if (expect_fail)
      expected = $sformatf("fail at %0d", expect_address);
    else
      expected = "pass";
    $display("%-40s expected %-12s got %-25s %0s", name, expected,
             outcome(done, fail, fail_address), right ? "right" : "WRONG");
    if (!right)
      failures++;
    judged++;

    fault = NO_FAULT;
    repeat (2) @(negedge clk);
  endtask

  // reset, then the cases
  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    //       name                                       fault                victim bit aggressor bit  fail address
    run_case("clean memory",                            NO_FAULT,                0,  0,        0,  0, 1'b0,       0);
    run_case("stuck-at 0, word 9 bit 3",                STUCK_AT_0,              9,  3,        0,  0, 1'b1,       9);
    run_case("stuck-at 1, word 2 bit 12",               STUCK_AT_1,              2, 12,        0,  0, 1'b1,       2);
    run_case("no rise, word 13 bit 7",                  NO_RISE,                13,  7,        0,  0, 1'b1,      13);
    run_case("inversion, aggressor 10 above victim 5",  INVERSION_COUPLING,      5, 15,       10, 15, 1'b1,       5);
    run_case("inversion, aggressor 3 below victim 12",  INVERSION_COUPLING,     12,  8,        3,  8, 1'b1,      12);
    run_case("idempotent, aggressor 8 above victim 1",  IDEMPOTENT_COUPLING,     1,  9,        8,  9, 1'b1,       1);
    // word 4 rises after word 11 is written 1 only in down(r0,w1), and down(r1,w0) then reads 11 as 0
    run_case("idempotent, aggressor 4 below victim 11", IDEMPOTENT_COUPLING,    11,  6,        4,  6, 1'b1,      11);
    run_case("shared word, addresses 6 and 14",         SHARED_WORD,            14,  0,        6,  0, 1'b1,      14);

    $display("failures = %0d", failures);
    $finish;
  end

  // Cases not judged by the time-out count as wrong.
  initial begin
    repeat (TIMEOUT_CYCLES) @(posedge clk);
    $display("error: no end after %0d cycles", TIMEOUT_CYCLES);
    $display("failures = %0d", failures + CASES - judged);
    $finish;
  end

endmodule
