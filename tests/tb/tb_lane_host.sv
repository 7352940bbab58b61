`timescale 1ps/1ps

module tb_lane_host;

  logic [2:0]  pins_in = 3'b000;         // clk2g, rst_n, decision
  logic [31:0] pins_out;
  logic [31:0] pins;                     // pins_out with the inverted reset-1 bits restored
  logic [7:0]  d;
  logic        done;
  int          release_time = 1000;

  lane_host host (.*);

  assign pins = pins_out ^ 32'h0000_8c04;  // tail2, cm0, dcc7, en
  assign d = pins[31:24];
  assign done = pins[0];

  always #250 pins_in[2] = ~pins_in[2];

  always @(posedge pins_in[2])
    if (done)
      $strobe("data %0t %h", $time, d);

  always @(posedge done)
    $display("done %0t", $time);

  always @(pins[2])
    $strobe("en %0t %b", $time, pins[2]);

  initial begin
    void'($value$plusargs("release=%d", release_time));
    $strobe("outputs %0t %b", $time, pins);
    for (int step = 1; step < release_time / 10; step++)
      #10 $strobe("outputs %0t %b", $time, pins);
    #(release_time - $time) pins_in[1] = 1'b1;
    $display("release %0t", $time);
    #40000 $strobe("outputs %0t %b", $time, pins);
    #1 $finish;
  end

endmodule
