`timescale 1ps/1ps

module code_host;

  // ADDRESS MAP
  localparam logic [5:0] CTRL = 6'h00;
  localparam logic [5:0] TAIL = 6'h08;
  localparam logic [5:0] POST = 6'h0c;
  localparam logic [5:0] CM   = 6'h10;
  localparam logic [5:0] DCC  = 6'h14;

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
  logic [7:0]  d;
  logic [3:0]  post;
  logic [2:0]  tail;
  logic [1:0]  cm;
  logic [7:0]  dcc;
  logic        en;
  logic        swap;
  logic        strobe;
  int          value;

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
    .d,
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
      psel <= 1'b0;
      penable <= 1'b0;
    end
  endtask

  // WRITES, THEN THE CODE OUTPUTS
  // Each register is written only when its plusarg is given; the rest keep
  // their reset values.
  initial begin
    repeat (3) @(posedge clk2g);
    rst_n <= 1'b1;
    repeat (8) @(posedge clk2g);
    if ($value$plusargs("post=%d", value)) apb_write(POST, 16'(value));
    if ($value$plusargs("tail=%d", value)) apb_write(TAIL, 16'(value));
    if ($value$plusargs("cm=%d", value)) apb_write(CM, 16'(value));
    if ($value$plusargs("dcc=%d", value)) apb_write(DCC, DCC_OVERRIDE | 16'(value));
    if ($value$plusargs("enable=%d", value)) apb_write(CTRL, PRBS7 | 16'(value != 0));
    repeat (64) @(posedge clk2g);
    $display("codes post=%b tail=%b cm=%b dcc=%b en=%b", post, tail, cm, dcc, en);
    $finish;
  end

endmodule
