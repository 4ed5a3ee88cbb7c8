module march_bist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [3:0]  fail_address,
  output logic        mem_we,
  output logic [3:0]  mem_a,
  output logic [15:0] mem_d,
  input  logic [15:0] mem_q
);

  // March C-: up(w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) up(r0)
  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISHED} state_t;

  state_t     state;
  logic [2:0] element;
  logic [3:0] address;
  logic       second;
  logic       drain_count;

  // reset released synchronously
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // element decode
  logic descending, two_operations, reading, read_value, write_value;
  logic [3:0] first_address, last_address;

  assign descending     = (element == 3'd3) || (element == 3'd4);
  assign two_operations = (element != 3'd0) && (element != LAST_ELEMENT);
  assign reading        = (element == LAST_ELEMENT) || (two_operations && !second);
  assign read_value     = (element == 3'd2) || (element == 3'd4);
  assign write_value    = (element == 3'd1) || (element == 3'd3);
  assign last_address   = descending ? 4'd0 : 4'd15;

  // the next element starts at its own end of the array
  logic [2:0] next_element;
  logic       next_descending;

  assign next_element    = element + 3'd1;
  assign next_descending = (next_element == 3'd3) || (next_element == 3'd4);
  assign first_address   = next_descending ? 4'd15 : 4'd0;

  // Q of a read is valid only from the access after the issuing edge, so
  // the compare waits two edges behind the issue.
  logic        issued_read, compare_read;
  logic        issued_value, compare_value;
  logic [3:0]  issued_address, compare_address;
  logic        mismatch;

  assign mismatch = compare_read && (|(mem_q ^ {16{compare_value}}));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state           <= IDLE;
      element         <= 3'd0;
      address         <= 4'd0;
      second          <= 1'b0;
      drain_count     <= 1'b0;
      busy            <= 1'b0;
      done            <= 1'b0;
      fail            <= 1'b0;
      fail_address    <= 4'd0;
      mem_we          <= 1'b0;
      mem_a           <= 4'd0;
      mem_d           <= 16'd0;
      issued_read     <= 1'b0;
      issued_value    <= 1'b0;
      issued_address  <= 4'd0;
      compare_read    <= 1'b0;
      compare_value   <= 1'b0;
      compare_address <= 4'd0;
    end else begin
      compare_read    <= issued_read;
      compare_value   <= issued_value;
      compare_address <= issued_address;
      issued_read     <= 1'b0;

      if (mismatch && !fail)
        fail_address <= compare_address;
      if (compare_read)
        fail <= fail | mismatch;

      case (state)
        IDLE, FINISHED: begin
          mem_we <= 1'b0;
          mem_a  <= 4'd0;
          mem_d  <= 16'd0;
          if (start) begin
            state        <= RUN;
            element      <= 3'd0;
            address      <= 4'd0;
            second       <= 1'b0;
            busy         <= 1'b1;
            done         <= 1'b0;
            fail         <= 1'b0;
            fail_address <= 4'd0;
          end
        end

        RUN: begin
          mem_we         <= !reading;
          mem_a          <= address;
          mem_d          <= {16{write_value}};
          issued_read    <= reading;
          issued_value   <= read_value;
          issued_address <= address;

          if (two_operations && !second) begin
            second <= 1'b1;
          end else begin
            second <= 1'b0;
            if (address != last_address)
              address <= descending ? address - 4'd1 : address + 4'd1;
            else if (element != LAST_ELEMENT) begin
              element <= next_element;
              address <= first_address;
            end else begin
              state       <= DRAIN;
              drain_count <= 1'b0;
            end
          end
        end

        DRAIN: begin
          mem_we <= 1'b0;
          mem_a  <= 4'd0;
          mem_d  <= 16'd0;
          if (drain_count) begin
            state <= FINISHED;
            busy  <= 1'b0;
            done  <= 1'b1;
          end
          drain_count <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
