// txlogic's ports with one flop from clk2g to d[0], for the flow's timing tests.
module txlogic (clk2g, rst_n, word, wclk, psel, penable, pwrite, paddr, pwdata, prdata,
                pslverr, d, pre, post, tail, cm, dcc, en, swap, strobe, decision);
  input clk2g;
  input rst_n;
  input [31:0] word;
  output wclk;
  input psel;
  input penable;
  input pwrite;
  input [5:0] paddr;
  input [15:0] pwdata;
  output [15:0] prdata;
  output pslverr;
  output [7:0] d;
  output [2:0] pre;
  output [4:0] post;
  output [2:0] tail;
  output [1:0] cm;
  output [7:0] dcc;
  output en;
  output swap;
  output strobe;
  input decision;

  wire data_n;

  DFFHQNx1_ASAP7_75t_L launch (.CLK(clk2g), .D(word[0]), .QN(data_n));
  INVx1_ASAP7_75t_L to_port (.A(data_n), .Y(d[0]));
  AND2x2_ASAP7_75t_L divided (.A(clk2g), .B(rst_n), .Y(wclk));
endmodule
