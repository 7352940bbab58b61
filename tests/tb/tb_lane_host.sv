`timescale 1ps/1ps

module tb_lane_host;

  logic [1:0]  pins_in = 2'b00;          // clk2g, rst_n
  logic [27:0] pins_out;
  logic [27:0] pins;                     // pins_out with the inverted reset-1 bits restored
  logic [7:0]  d;
  logic        done;
  int          release_time = 1000;

  lane_host host (.*);

  assign pins = pins_out ^ 28'h000_8c04;  // tail2, cm0, dcc7, en
  assign d = pins[27:20];
  assign done = pins[1];

  always #250 pins_in[1] = ~pins_in[1];

  always @(posedge pins_in[1])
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
    #(release_time - $time) pins_in[0] = 1'b1;
    $display("release %0t", $time);
    #40000 $strobe("outputs %0t %b", $time, pins);
    #1 $finish;
  end

endmodule
