`timescale 1ps/1ps

module code_host;

  // ADDRESS MAP
  localparam logic [5:0] CTRL = 6'h00;
  localparam logic [5:0] CM   = 6'h10;
  localparam logic [5:0] DCC  = 6'h14;
  localparam logic [5:0] FFE  = 6'h18;

  localparam logic [15:0] DCC_OVERRIDE = 16'h0100;
  localparam logic [15:0] PRBS7        = 16'h0002;

  logic        clk2g = 1'b0;
  logic        rst_n = 1'b0;
  logic        wclk;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pslverr;
  logic        refused = 1'b0;
  logic [7:0]  d;
  logic [2:0]  pre;
  logic [4:0]  post;
  logic [2:0]  tail;
  logic [1:0]  cm;
  logic [7:0]  dcc;
  logic        en;
  logic        swap;
  logic        strobe;
  int          value;
  int          pre_units = 0;
  int          post_units = 0;
  int          tail_code = 4;

  always #250 clk2g = ~clk2g;

  txlogic logic_core (
    .clk2g,
    .rst_n,
    .word(32'd0),
    .wclk,
    .psel,
    .penable,
    .pwrite,
    .paddr,
    .pwdata,
    .prdata,
    .pslverr,
    .d,
    .pre,
    .post,
    .tail,
    .cm,
    .dcc,
    .en,
    .swap,
    .strobe,
    .decision(1'b0)
  );

  // APB MASTER
  task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
    @(posedge wclk);
    psel <= 1'b1;
    penable <= 1'b0;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= data;
    @(posedge wclk) penable <= 1'b1;
    @(posedge wclk) begin
      refused = refused | pslverr;
      psel <= 1'b0;
      penable <= 1'b0;
    end
  endtask

  // WRITES, THEN THE CODE OUTPUTS
  // FFE is written when a tap or the tail is given, and the fields left out
  // keep their reset values. A refused write prints no codes.
  initial begin
    repeat (3) @(posedge clk2g);
    rst_n <= 1'b1;
    repeat (8) @(posedge clk2g);
    if ($value$plusargs("pre=%d", pre_units) | $value$plusargs("post=%d", post_units)
        | $value$plusargs("tail=%d", tail_code))
      apb_write(FFE, {1'b0, 3'(tail_code), 4'(pre_units), 3'd0, 5'(post_units)});
    if ($value$plusargs("cm=%d", value)) apb_write(CM, 16'(value));
    if ($value$plusargs("dcc=%d", value)) apb_write(DCC, DCC_OVERRIDE | 16'(value));
    if ($value$plusargs("enable=%d", value)) apb_write(CTRL, PRBS7 | 16'(value != 0));
    repeat (64) @(posedge clk2g);
    if (refused)
      $display("refused");
    else
      $display("codes pre=%b post=%b tail=%b cm=%b dcc=%b en=%b", pre, post, tail, cm, dcc, en);
    $finish;
  end

endmodule
