// Behavioural serializer stand-in, run inside the lane's host while the transistor serializer is not in.
`timescale 1ps/10fs
module serializer_host (input logic [1:0] pins_in, output logic [29:0] pins_out);
  logic [27:0] host_out;
  logic dmain = 1'b0, dpost = 1'b0, last = 1'b0;
  wire [7:0] d = host_out[27:20];
  lane_host host (.pins_in, .pins_out(host_out));
  assign pins_out = {dpost, dmain, host_out};
  always @(negedge pins_in[1]) begin
    dmain <= #(300.0) d[0];  dpost <= #(300.0) last;
    dmain <= #(362.5) d[1];  dpost <= #(362.5) d[0];
    dmain <= #(425.0) d[2];  dpost <= #(425.0) d[1];
    dmain <= #(487.5) d[3];  dpost <= #(487.5) d[2];
    dmain <= #(550.0) d[4];  dpost <= #(550.0) d[3];
    dmain <= #(612.5) d[5];  dpost <= #(612.5) d[4];
    dmain <= #(675.0) d[6];  dpost <= #(675.0) d[5];
    dmain <= #(737.5) d[7];  dpost <= #(737.5) d[6];
    last <= d[7];
  end
endmodule
