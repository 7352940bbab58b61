// Lane logic: wclk divider, registers, sequencer, duty loop, pattern sources and the 32:8 gearbox.
`timescale 1ps/1ps

module txlogic #(
  parameter int POWER_ON_NS = 40,
  parameter int SETTLE_NS = 8,
  parameter int TIMEOUT_CYCLES = 2048
) (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [31:0] word,
  output logic        wclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pslverr,
  output logic [7:0]  d,                 // d[0] is sent first
  output logic [2:0]  pre,               // group enables of 1, 2 and 4 units
  output logic [4:0]  post,              // group enables of 1, 2, 4, 8 and 4 units
  output logic [2:0]  tail,
  output logic [1:0]  cm,
  output logic [7:0]  dcc,
  output logic        en,
  output logic        swap,
  output logic        strobe,
  input  logic        decision
);

  localparam logic [1:0] PATTERN_USER   = 2'd0;
  localparam logic [1:0] PATTERN_PRBS7  = 2'd1;
  localparam logic [1:0] PATTERN_PRBS31 = 2'd2;
  localparam logic [1:0] PATTERN_CLOCK  = 2'd3;

  logic [1:0] reset_stages;
  logic       reset_synced;
  logic       reset_n;
  logic [1:0] phase;
  logic       tick;
  logic [1:0] pattern;
  logic       restart;
  logic       calibrate;
  logic       bias_write;
  logic [7:0] dcc_code;
  logic [4:0] post_units;
  logic       dcc_override;
  logic [15:0] status;
  logic       run;
  logic       sequencer_restart;
  logic [2:0] sequencer_state;
  logic       calibration_done;
  logic       calibration_failed;
  logic       timed_out;
  logic       loop_busy;
  logic [7:0] loop_code;
  logic       loop_odd;
  logic       loop_swap;
  logic       loop_strobe;
  logic       loop_done;
  logic       loop_failed;
  logic [7:0] loop_result;
  logic [3:0][7:0] trips;
  logic [7:0] user_data;
  logic [7:0] prbs7_data;
  logic [7:0] prbs31_data;
  logic [7:0] data;

  // RESET SYNCHRONIZER
  always_ff @(posedge clk2g or negedge rst_n)
    if (!rst_n)
      reset_stages <= '0;
    else
      reset_stages <= {reset_stages[0], 1'b1};

  assign reset_synced = reset_stages[1];

  // rst_n in the AND keeps reset_n low from time zero, before any clock edge.
  // always_comb runs once at time zero after every always_ff has started, so
  // the flops with an asynchronous reset see that edge even when rst_n was
  // low before time zero and take their reset values before the first clock.
  always_comb reset_n = rst_n & reset_synced;

  // WCLK DIVIDER
  always_ff @(posedge clk2g or negedge reset_n)
    if (!reset_n)
      phase <= '0;
    else
      phase <= phase + 2'd1;

  assign tick = phase == 2'd1;
  assign wclk = reset_n & phase[1];

  // REGISTERS
  apb_registers registers (
    .clock(clk2g),
    .reset_n,
    .tick,
    .psel,
    .penable,
    .pwrite,
    .paddr,
    .pwdata,
    .prdata,
    .pslverr,
    .status,
    .result_valid(loop_done && !loop_failed),
    .result_code(loop_result),
    .enable(en),
    .pattern,
    .restart,
    .calibrate,
    .bias_write,
    .tail,
    .pre,
    .post(post_units),
    .cm,
    .dcc_code,
    .dcc_override
  );

  // TAP DECODE
  // Counts from 16 up take the second group of 4, so the binary groups carry
  // the count less 4 and never pass 15.
  assign post = post_units >= 5'd16 ? {1'b1, post_units[3:0] - 4'd4} : {1'b0, post_units[3:0]};

  assign status = {10'd0, timed_out, calibration_failed, calibration_done, sequencer_state};

  // SEQUENCER
  sequencer #(
    .POWER_ON_NS(POWER_ON_NS),
    .SETTLE_NS(SETTLE_NS),
    .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
  ) bring_up (
    .clock(clk2g),
    .reset_n,
    .tick,
    .enable(en),
    .bias_write,
    .calibrate,
    .loop_done,
    .loop_failed,
    .run,
    .restart(sequencer_restart),
    .state(sequencer_state),
    .done(calibration_done),
    .failed(calibration_failed),
    .timed_out
  );

  // DUTY LOOP
  duty_loop duty (
    .clock(clk2g),
    .reset_n,
    .tick,
    .run,
    .decision,
    .busy(loop_busy),
    .code(loop_code),
    .odd(loop_odd),
    .swap(loop_swap),
    .strobe(loop_strobe),
    .done(loop_done),
    .failed(loop_failed),
    .result(loop_result),
    .trips
  );

  // The loop's flops are unknown until the first clock under d_cosim, so its
  // outputs are gated by reset like the register fields.
  assign dcc    = (reset_n && loop_busy) ? loop_code : dcc_code;
  assign swap   = reset_n & loop_swap & loop_busy;
  assign strobe = reset_n & loop_strobe;

  // PATTERN SOURCES
  gearbox user_gearbox (
    .clock(clk2g),
    .reset_n,
    .load(tick),
    .word,
    .data(user_data)
  );

  prbs_generator #(.ORDER(7), .TAP(6)) prbs7 (
    .clock(clk2g),
    .reset_n,
    .restart(restart || sequencer_restart),
    .bits(prbs7_data)
  );

  prbs_generator #(.ORDER(31), .TAP(28)) prbs31 (
    .clock(clk2g),
    .reset_n,
    .restart(restart || sequencer_restart),
    .bits(prbs31_data)
  );

  // OUTPUT REGISTER
  always_ff @(posedge clk2g or negedge reset_n)
    if (!reset_n)
      data <= '0;
    else if (loop_busy)
      data <= loop_odd ? 8'hAA : 8'h55;
    else
      case (pattern)
        PATTERN_USER:   data <= user_data;
        PATTERN_PRBS7:  data <= prbs7_data;
        PATTERN_PRBS31: data <= prbs31_data;
        PATTERN_CLOCK:  data <= 8'h55;
      endcase

  // d leaves straight from these flops, so its delay is a clock-to-output
  assign d = data;

endmodule
