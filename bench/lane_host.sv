`timescale 1ps/1ps

module lane_host (
  input  logic [2:0]  pins_in,           // clk2g, rst_n, decision
  output logic [31:0] pins_out           // d[7:0], pre, post, tail, cm, dcc, en, seen, done
);

  // ADDRESS MAP
  localparam logic [5:0] CTRL = 6'h00;
  localparam logic [5:0] DCC  = 6'h14;
  localparam logic [5:0] FFE  = 6'h18;

  localparam logic [15:0] DCC_OVERRIDE  = 16'h0100;
  localparam logic [15:0] RESTART_PRBS7 = 16'h000b;   // enable, PRBS7, restart
  localparam logic [15:0] DISABLE       = 16'h0002;   // PRBS7, enable cleared

  logic        clk2g;
  logic        rst_n;
  logic        wclk;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pslverr;
  logic        done = 1'b0;
  logic [7:0]  d;
  logic [2:0]  pre;
  logic [4:0]  post;
  logic [2:0]  tail;
  logic [1:0]  cm;
  logic [7:0]  dcc;
  logic        en;
  logic        swap;
  logic        strobe;
  logic        decision;
  logic        seen = 1'b0;
  int          pre_code = 0;
  int          post_code = 0;
  int          tail_code = 4;
  int          dcc_code = 128;
  int          cycle_enable = 0;

  assign {clk2g, rst_n, decision} = pins_in;

  // EDGE COUNT
  // seen toggles on every clk2g edge that the logic takes, so the lane can
  // compare the edges that the logic counted with the clk2out rises.
  always @(posedge clk2g)
    seen <= ~seen;

  // d_cosim holds every output at 0 through the operating point, so bits
  // whose reset value is 1 leave inverted and the lane's bridges invert them
  // back; the slice then starts from the reset state at t = 0.
  // d_cosim on Icarus takes at most 32 outputs (33 hung the transient, 35
  // lost the low bits), so swap, strobe and wclk stay inside: the loop is
  // idle in the lane and the lane holds swap and strobe low.
  assign pins_out = {d, pre, post, tail ^ 3'b100, cm ^ 2'b01, dcc ^ 8'h80, ~en, seen, done};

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
    .decision
  );

  // APB MASTER
  task automatic apb_write(input logic [5:0] address, input logic [15:0] value);
    psel <= 1'b1;
    penable <= 1'b0;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= value;
    @(posedge wclk) penable <= 1'b1;
    @(posedge wclk) begin
      psel <= 1'b0;
      penable <= 1'b0;
    end
  endtask

  // BRING-UP
  // The setup phase of the first write starts at reset release rather than
  // on a wclk edge, which saves one wclk cycle.
  initial begin
    void'($value$plusargs("pre=%d", pre_code));
    void'($value$plusargs("post=%d", post_code));
    void'($value$plusargs("tail=%d", tail_code));
    void'($value$plusargs("dcc=%d", dcc_code));
    void'($value$plusargs("cycle_enable=%d", cycle_enable));
    @(posedge rst_n);

    // DISABLE AND RE-ENABLE
    // The slice is disabled once data runs, and the code writes land while it
    // is off. The logic runs from clk2out, so the enabling write below only
    // lands if clearing the enable left that clock running.
    if (cycle_enable != 0)
      apb_write(CTRL, DISABLE);
    apb_write(FFE, {1'b0, 3'(tail_code), 4'(pre_code), 3'd0, 5'(post_code)});
    apb_write(DCC, DCC_OVERRIDE | 16'(dcc_code));
    apb_write(CTRL, RESTART_PRBS7);
    done <= 1'b1;
    $display("lane_host: done at %0t ps, pre %0d, post %0d, tail %0d, dcc %0d", $time, pre_code,
             post_code, tail_code, dcc_code);
  end

endmodule
