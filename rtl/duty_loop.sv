// Duty-cycle loop that finds the detector trip codes and sets the DCC code between them.
`timescale 1ps/1ps

module duty_loop #(
  parameter int SETTLE_CYCLES = 16,      // wclk cycles for the detector after each code
  parameter int STROBES = 7              // comparator decisions in each majority
) (
  input  logic            clock,
  input  logic            reset_n,
  input  logic            tick,          // rising edge of wclk
  input  logic            run,
  input  logic            decision,
  output logic            busy,          // code and pattern come from the loop
  output logic [7:0]      code,
  output logic            odd,           // 0101 pattern, else 1010
  output logic            swap,
  output logic            strobe,
  output logic            done,
  output logic            failed,
  output logic [7:0]      result,
  output logic [3:0][7:0] trips          // 1010 straight, swapped, 0101 straight, swapped
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] WAIT   = 3'd1;
  localparam logic [2:0] HIGH   = 3'd2;
  localparam logic [2:0] LOW    = 3'd3;
  localparam logic [2:0] FINISH = 3'd4;
  localparam logic [2:0] HOLD   = 3'd5;

  localparam int WAIT_BITS = $clog2(SETTLE_CYCLES + 1);
  localparam int VOTE_BITS = $clog2(STROBES + 1);

  logic [2:0]           step;
  logic [1:0]           search;
  logic [7:0]           trip;            // code bits decided so far
  logic [7:0]           probe;           // code bit under test
  logic [WAIT_BITS-1:0] waiting;
  logic [VOTE_BITS-1:0] votes;
  logic [VOTE_BITS-1:0] strobes_left;
  logic [1:0]           decision_sync;
  logic                 above;
  logic [VOTE_BITS-1:0] total;
  logic [7:0]           trip_next;
  logic [10:0]          trip_sum;
  logic [7:0]           middle;
  logic                 out_of_range;

  // DECISION
  // The comparator output is read two clk2g cycles late through a synchronizer.
  // Straight on 1010 it is 1 when the even UI is long, so the swap and the 0101
  // pattern each invert it.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      decision_sync <= '0;
    else
      decision_sync <= {decision_sync[0], decision};

  assign above = decision_sync[1] ^ swap ^ odd;
  assign total = votes + VOTE_BITS'(above);
  assign trip_next = 2 * total > STROBES ? trip : trip | probe;

  // RESULT
  // Each trip lies half a code above the code that it holds, and the mean is
  // rounded to the nearest code, so 4 is added to the sum before the shift.
  assign trip_sum = 11'(trips[0]) + 11'(trips[1]) + 11'(trips[2]) + 11'(trips[3]) + 11'd4;
  assign middle = trip_sum[10] ? 8'd255 : trip_sum[9:2];
  assign out_of_range = trips[0] == 8'd0 || trips[0] == 8'd255 || trips[1] == 8'd0 || trips[1] == 8'd255 ||
                        trips[2] == 8'd0 || trips[2] == 8'd255 || trips[3] == 8'd0 || trips[3] == 8'd255;

  assign odd  = search[1];
  assign swap = search[0];
  assign busy = step != IDLE;

  // SEARCH
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      step         <= IDLE;
      search       <= '0;
      trip         <= '0;
      probe        <= 8'h80;
      code         <= 8'd128;
      waiting      <= '0;
      votes        <= '0;
      strobes_left <= '0;
      strobe       <= 1'b0;
      done         <= 1'b0;
      failed       <= 1'b0;
      result       <= 8'd128;
      trips        <= '0;
    end else begin
      done <= 1'b0;
      if (!run) begin
        step   <= IDLE;
        strobe <= 1'b0;
      end else if (tick) begin
        case (step)
          IDLE: begin
            search  <= '0;
            trip    <= '0;
            probe   <= 8'h80;
            code    <= 8'd128;
            waiting <= WAIT_BITS'(SETTLE_CYCLES - 1);
            failed  <= 1'b0;
            step    <= WAIT;
          end

          WAIT:
            if (waiting != 0) begin
              waiting <= waiting - 1'b1;
            end else begin
              votes        <= '0;
              strobes_left <= VOTE_BITS'(STROBES);
              strobe       <= 1'b1;
              step         <= HIGH;
            end

          HIGH: begin
            strobe <= 1'b0;
            step   <= LOW;
          end

          // The latch holds its decision while strobe is low, so it is read
          // here, as the next strobe rises.
          LOW:
            if (strobes_left != 1) begin
              votes        <= total;
              strobes_left <= strobes_left - 1'b1;
              strobe       <= 1'b1;
              step         <= HIGH;
            end else if (probe != 8'h01) begin
              trip    <= trip_next;
              probe   <= probe >> 1;
              code    <= trip_next | (probe >> 1);
              waiting <= WAIT_BITS'(SETTLE_CYCLES - 1);
              step    <= WAIT;
            end else begin
              trips[search] <= trip_next;
              if (search == 2'd3) begin
                step <= FINISH;
              end else begin
                search  <= search + 1'b1;
                trip    <= '0;
                probe   <= 8'h80;
                code    <= 8'd128;
                waiting <= WAIT_BITS'(SETTLE_CYCLES - 1);
                step    <= WAIT;
              end
            end

          // The trips change only on a tick and are read here on the next
          // one, so their sum has four clk2g cycles, a multicycle path in the
          // flow's constraints.
          FINISH: begin
            done   <= 1'b1;
            failed <= out_of_range;
            result <= middle;
            if (!out_of_range)
              code <= middle;
            step   <= HOLD;
          end

          default: ;
        endcase
      end
    end

endmodule
