// Lane logic: wclk divider, APB registers, pattern sources and the 32:8 gearbox.
`timescale 1ps/1ps

module txlogic (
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
  output logic [7:0]  d,                 // d[0] is sent first
  output logic [3:0]  post,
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
  logic       reset_n;
  logic [1:0] phase;
  logic       tick;
  logic [1:0] pattern;
  logic       restart;
  logic [7:0] dcc_code;
  logic       dcc_override;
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

  // rst_n in the AND keeps reset_n low from time zero, before any clock edge
  assign reset_n = rst_n & reset_stages[1];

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
    .status(16'd0),
    .enable(en),
    .pattern,
    .restart,
    .tail,
    .post,
    .cm,
    .dcc_code,
    .dcc_override
  );

  assign dcc = dcc_code;
  assign swap = 1'b0;
  assign strobe = 1'b0;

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
    .restart,
    .bits(prbs7_data)
  );

  prbs_generator #(.ORDER(31), .TAP(28)) prbs31 (
    .clock(clk2g),
    .reset_n,
    .restart,
    .bits(prbs31_data)
  );

  // OUTPUT REGISTER
  always_ff @(posedge clk2g or negedge reset_n)
    if (!reset_n)
      data <= '0;
    else
      case (pattern)
        PATTERN_USER:   data <= user_data;
        PATTERN_PRBS7:  data <= prbs7_data;
        PATTERN_PRBS31: data <= prbs31_data;
        PATTERN_CLOCK:  data <= 8'h55;
      endcase

  assign d = reset_n ? data : '0;

endmodule
