// 32:8 gearbox that sends each word on the fast clock, lowest byte first.
`timescale 1ps/1ps

module gearbox (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        load,              // rising edge of wclk
  input  logic [31:0] word,
  output logic [7:0]  data
);

  logic [31:0] held;
  logic [1:0]  slot;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      held <= '0;
      slot <= '0;
    end else if (load) begin
      held <= word;
      slot <= '0;
    end else begin
      slot <= slot + 2'd1;
    end

  assign data = held[8*slot +: 8];

endmodule
