// Bring-up sequencer that holds calibration back until the driver has settled.
`timescale 1ps/1ps

module sequencer #(
  parameter int WCLK_PS = 2000,
  parameter int POWER_ON_NS = 40,        // driver start from a supply ramp
  parameter int SETTLE_NS = 8,           // driver settle after an enable or bias write
  parameter int TIMEOUT_CYCLES = 2048    // wclk cycles from a calibration request to its result
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       tick,               // rising edge of wclk
  input  logic       enable,
  input  logic       bias_write,
  input  logic       calibrate,
  input  logic       loop_done,
  input  logic       loop_failed,
  output logic       run,                // duty loop may run
  output logic       restart,            // mission pattern starts again
  output logic [2:0] state,
  output logic       done,
  output logic       failed,
  output logic       timed_out
);

  localparam logic [2:0] POWER_ON  = 3'd0;
  localparam logic [2:0] SETTLE    = 3'd1;
  localparam logic [2:0] CALIBRATE = 3'd2;
  localparam logic [2:0] MISSION   = 3'd3;
  localparam logic [2:0] DISABLED  = 3'd4;

  localparam int POWER_ON_CYCLES = (POWER_ON_NS * 1000 + WCLK_PS - 1) / WCLK_PS;
  localparam int SETTLE_CYCLES = (SETTLE_NS * 1000 + WCLK_PS - 1) / WCLK_PS;
  localparam int WAIT_BITS = $clog2(POWER_ON_CYCLES + SETTLE_CYCLES + 1);
  localparam int WATCHDOG_BITS = $clog2(TIMEOUT_CYCLES + 1);

  logic                     enable_before;
  logic                     pending;     // calibration requested and not yet ended
  logic [WAIT_BITS-1:0]     remaining;
  logic [WATCHDOG_BITS-1:0] watchdog;

  assign run = state == CALIBRATE;

  // The counts start one clk2g cycle after the event and leave on the cycle
  // after the last tick, so every wait lasts at least its full time.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state         <= POWER_ON;
      remaining     <= WAIT_BITS'(POWER_ON_CYCLES);
      enable_before <= 1'b1;
      pending       <= 1'b0;
      watchdog      <= '0;
      done          <= 1'b0;
      failed        <= 1'b0;
      timed_out     <= 1'b0;
      restart       <= 1'b0;
    end else begin
      restart       <= 1'b0;
      enable_before <= enable;

      if (tick && remaining != 0)
        remaining <= remaining - 1'b1;
      if (tick && pending && watchdog != WATCHDOG_BITS'(TIMEOUT_CYCLES))
        watchdog <= watchdog + 1'b1;

      // DISABLE
      // A calibration cut short by a disable ends flagged, so that software
      // polling for done does not wait forever.
      if (!enable) begin
        state <= DISABLED;
        if (pending) begin
          pending <= 1'b0;
          done    <= 1'b1;
          failed  <= 1'b1;
        end

      // ENABLE OR BIAS WRITE
      // A write during calibration sends it back through the settle wait and
      // then starts it again, since the pad skew may have moved.
      end else if (!enable_before || bias_write) begin
        if (state != POWER_ON)
          state <= SETTLE;
        if (remaining < WAIT_BITS'(SETTLE_CYCLES))
          remaining <= WAIT_BITS'(SETTLE_CYCLES);

      // TIME-OUT
      end else if (pending && watchdog == WATCHDOG_BITS'(TIMEOUT_CYCLES)) begin
        pending   <= 1'b0;
        done      <= 1'b1;
        failed    <= 1'b1;
        timed_out <= 1'b1;
        if (state == CALIBRATE) begin
          state   <= MISSION;
          restart <= 1'b1;
        end

      end else begin
        case (state)
          POWER_ON, SETTLE:
            if (remaining == 0)
              state <= pending ? CALIBRATE : MISSION;
          CALIBRATE:
            if (loop_done) begin
              pending <= 1'b0;
              done    <= 1'b1;
              failed  <= loop_failed;
              state   <= MISSION;
              restart <= 1'b1;
            end
          MISSION:
            if (pending)
              state <= CALIBRATE;
          default:
            state <= SETTLE;
        endcase
      end

      // CALIBRATION REQUEST
      if (calibrate && enable) begin
        pending   <= 1'b1;
        watchdog  <= '0;
        done      <= 1'b0;
        failed    <= 1'b0;
        timed_out <= 1'b0;
      end
    end

endmodule
