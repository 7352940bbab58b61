// Parallel PRBS generator that sends WIDTH bits of x^ORDER + x^TAP + 1 per clock.
`timescale 1ps/1ps

module prbs_generator #(
  parameter int ORDER = 7,
  parameter int TAP = 6,
  parameter int WIDTH = 8
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic             restart,
  output logic [WIDTH-1:0] bits          // bit 0 is sent first
);

  localparam logic [ORDER-1:0] SEED = '1;

  // Bit n of the stream is bit n-ORDER xor bit n-TAP, bit 0 earliest
  function automatic logic [ORDER+WIDTH-1:0] extend(input logic [ORDER-1:0] start);
    logic [ORDER+WIDTH-1:0] stream;
    stream = {{WIDTH{1'b0}}, start};
    for (int n = ORDER; n < ORDER + WIDTH; n++)
      stream[n] = stream[n-ORDER] ^ stream[n-TAP];
    return stream;
  endfunction

  logic [ORDER-1:0]       state;         // next ORDER bits of the stream
  logic [ORDER+WIDTH-1:0] stream;

  assign stream = extend(state);
  assign bits = stream[WIDTH-1:0];

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      state <= SEED;
    else if (restart)
      state <= SEED;
    else
      state <= stream[ORDER+WIDTH-1:WIDTH];

endmodule
