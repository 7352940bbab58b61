// APB register block of the lane, sampled on the rising edge of wclk.
`timescale 1ps/1ps

module apb_registers (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        tick,              // rising edge of wclk
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pslverr,
  input  logic [15:0] status,
  input  logic        result_valid,      // duty loop finished without a flag
  input  logic [7:0]  result_code,
  output logic        enable,
  output logic [1:0]  pattern,
  output logic        restart,
  output logic        calibrate,
  output logic        bias_write,        // FFE, POST, TAIL or CM written
  output logic [2:0]  tail,
  output logic [2:0]  pre,               // pre-tap units
  output logic [4:0]  post,              // post-tap units
  output logic [1:0]  cm,
  output logic [7:0]  dcc_code,
  output logic        dcc_override
);

  // ADDRESS MAP
  localparam logic [3:0] CTRL   = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] TAIL   = 4'h2;
  localparam logic [3:0] POST   = 4'h3;
  localparam logic [3:0] CM     = 4'h4;
  localparam logic [3:0] DCC    = 4'h5;
  localparam logic [3:0] FFE    = 4'h6;

  localparam logic [4:0] POST_UNITS = 5'd19;
  localparam logic [3:0] PRE_UNITS  = 4'd7;

  localparam int CTRL_RESTART   = 3;
  localparam int CTRL_CALIBRATE = 4;

  typedef struct packed {
    logic       enable;
    logic [1:0] pattern;
    logic [2:0] tail;
    logic [2:0] pre;
    logic [4:0] post;
    logic [1:0] cm;
    logic [7:0] dcc_code;
    logic       dcc_override;
  } fields_t;

  localparam fields_t RESET_VALUES = {
    1'b1,                                // enable
    2'd1,                                // PRBS7
    3'd4,                                // tail
    3'd0,                                // pre
    5'd0,                                // post
    2'd1,                                // cm
    8'd128,                              // dcc code
    1'b0                                 // dcc override
  };

  logic [3:0] index;
  logic       write;
  logic       post_over;
  logic       pre_over;
  logic       refused;
  fields_t    held;
  fields_t    fields;
  logic [15:0] read_value;

  assign index = paddr[5:2];
  assign write = tick && psel && penable && pwrite && !refused;

  // RANGE CHECK
  // A tap count beyond its groups is refused whole, so a bad FFE write leaves
  // the tail code as it was too.
  assign post_over = pwdata[4:0] > POST_UNITS;
  assign pre_over  = pwdata[11:8] > PRE_UNITS;
  assign refused   = pwrite && (index == POST && post_over || index == FFE && (post_over || pre_over));

  // WRITE
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      held <= RESET_VALUES;
    end else if (write) begin
      case (index)
        CTRL: begin
          held.enable  <= pwdata[0];
          held.pattern <= pwdata[2:1];
        end
        TAIL: held.tail <= pwdata[2:0];
        POST: held.post <= pwdata[4:0];
        FFE: begin
          held.post <= pwdata[4:0];
          held.pre  <= pwdata[10:8];
          held.tail <= pwdata[14:12];
        end
        CM:   held.cm   <= pwdata[1:0];
        DCC: begin
          held.dcc_code     <= pwdata[7:0];
          held.dcc_override <= pwdata[8];
        end
        default: ;
      endcase
    end else if (result_valid && !held.dcc_override) begin
      held.dcc_code <= result_code;
    end

  // COMMAND PULSES
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      restart    <= 1'b0;
      calibrate  <= 1'b0;
      bias_write <= 1'b0;
    end else begin
      restart    <= write && index == CTRL && pwdata[CTRL_RESTART];
      calibrate  <= write && index == CTRL && pwdata[CTRL_CALIBRATE];
      bias_write <= write && (index == FFE || index == POST || index == TAIL || index == CM);
    end

  // Icarus raises no reset edge when rst_n is low from time zero, as under
  // d_cosim, so the flops stay unknown until the first clock. The fields are
  // therefore forced to their reset values while reset is asserted.
  assign fields = reset_n ? held : RESET_VALUES;

  assign enable       = fields.enable;
  assign pattern      = fields.pattern;
  assign tail         = fields.tail;
  assign pre          = fields.pre;
  assign post         = fields.post;
  assign cm           = fields.cm;
  assign dcc_code     = fields.dcc_code;
  assign dcc_override = fields.dcc_override;

  // READ
  always_comb
    case (index)
      CTRL:    read_value = {13'd0, pattern, enable};
      STATUS:  read_value = status;
      TAIL:    read_value = {13'd0, tail};
      POST:    read_value = {11'd0, post};
      CM:      read_value = {14'd0, cm};
      DCC:     read_value = {7'd0, dcc_override, dcc_code};
      FFE:     read_value = {1'b0, tail, 1'b0, pre, 3'd0, post};
      default: read_value = '0;
    endcase

  // The read data is taken on the tick that ends the setup phase, held through
  // the access phase and cleared on an idle tick, so it leaves flops a whole
  // wclk period before the user's side samples it and never changes at that
  // edge. A combinational read from the clk2g registers would leave only the
  // last clk2g cycle before it.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      prdata <= '0;
    else if (tick && psel && !penable)
      prdata <= pwrite ? '0 : read_value;
    else if (tick && !psel)
      prdata <= '0;

  // ERROR RESPONSE
  // pslverr is timed as prdata is, so it is steady through the access phase of
  // the refused write and falls on the next idle tick.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      pslverr <= 1'b0;
    else if (tick && psel && !penable)
      pslverr <= refused;
    else if (tick && !psel)
      pslverr <= 1'b0;

endmodule
