`timescale 1ps/1ps

module tb_txlogic;

  // ADDRESS MAP
  localparam logic [5:0] CTRL   = 6'h00;
  localparam logic [5:0] STATUS = 6'h04;
  localparam logic [5:0] TAIL   = 6'h08;
  localparam logic [5:0] POST   = 6'h0c;
  localparam logic [5:0] CM     = 6'h10;
  localparam logic [5:0] DCC    = 6'h14;
  localparam logic [5:0] FFE    = 6'h18;
  localparam logic [5:0] SPARE  = 6'h3c;

  // rst_n starts low without an edge, as d_cosim sets it before time zero
  logic        clk2g = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] word = 'x;
  logic        psel = 1'bx;
  logic        penable = 1'bx;
  logic        pwrite = 1'bx;
  logic [5:0]  paddr = 'x;
  logic [15:0] pwdata = 'x;
  logic        decision = 1'bx;
  logic        wclk;
  logic [15:0] prdata;
  logic        pslverr;
  logic [7:0]  d;
  logic [2:0]  pre;
  logic [4:0]  post;
  logic [2:0]  tail;
  logic [1:0]  cm;
  logic [7:0]  dcc;
  logic        en;
  logic        swap;
  logic        strobe;
  logic        log_data = 1'b0;
  string       name;

  txlogic dut (.*);

  always #250 clk2g = ~clk2g;

  always @(posedge clk2g)
    if (log_data)
      $strobe("data %0t %h", $time, d);

  // APB MASTER
  task automatic apb_idle();
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
    paddr <= '0;
    pwdata <= '0;
    word <= '0;
    decision <= 1'b0;
  endtask

  task automatic apb_write(input logic [5:0] address, input logic [15:0] value);
    @(posedge wclk);
    psel <= 1'b1;
    penable <= 1'b0;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= value;
    @(posedge wclk) penable <= 1'b1;
    @(posedge wclk) begin
      psel <= 1'b0;
      penable <= 1'b0;
      pwrite <= 1'b0;
    end
    $display("write %0t %h %h", $time, address, value);
  endtask

  task automatic apb_read(input logic [5:0] address);
    @(posedge wclk);
    psel <= 1'b1;
    penable <= 1'b0;
    pwrite <= 1'b0;
    paddr <= address;
    @(posedge wclk) penable <= 1'b1;
    @(posedge wclk) begin
      $display("read %0t %h %h", $time, address, prdata);
      psel <= 1'b0;
      penable <= 1'b0;
    end
  endtask

  task automatic show_outputs();
    $strobe("outputs %0t %b %b %b %b %b %b %b %b %b %b %b %b", $time,
            d, pre, post, tail, cm, dcc, en, swap, strobe, wclk, prdata, pslverr);
  endtask

  task automatic release_reset();
    apb_idle();
    #1100 rst_n = 1'b1;
  endtask

  // CASES
  task automatic reset_case();
    show_outputs();
    for (int step = 1; step <= 500; step++) begin
      #10 show_outputs();
    end
    apb_idle();
    @(negedge clk2g) rst_n = 1'b1;
    $display("release %0t", $time);
    for (int step = 1; step <= 500; step++) begin
      #10 show_outputs();
    end
  endtask

  task automatic pattern_case(input logic [15:0] control, input int cycles);
    release_reset();
    apb_write(CTRL, control);
    log_data = 1'b1;
    repeat (cycles) @(posedge clk2g);
  endtask

  task automatic gearbox_case();
    logic [31:0] value = 32'h1357_9bdf;
    release_reset();
    apb_write(CTRL, 16'h0001);
    log_data = 1'b1;
    repeat (16) begin
      @(posedge wclk);
      value = value * 32'd1664525 + 32'd1013904223;
      word <= value;
      $display("word %0t %h", $time, value);
    end
    repeat (12) @(posedge clk2g);
  endtask

  task automatic register_case();
    release_reset();
    apb_read(CTRL);
    apb_read(STATUS);
    apb_read(TAIL);
    apb_read(POST);
    apb_read(CM);
    apb_read(DCC);
    apb_read(FFE);
    apb_read(SPARE);
    show_outputs();
    apb_write(CTRL, 16'h001c);
    apb_write(STATUS, 16'hffff);
    apb_write(TAIL, 16'hfffa);
    apb_write(POST, 16'hffe9);
    apb_write(CM, 16'hfffe);
    apb_write(DCC, 16'hff37);
    apb_write(SPARE, 16'hffff);
    show_outputs();
    apb_read(CTRL);
    apb_read(STATUS);
    apb_read(TAIL);
    apb_read(POST);
    apb_read(CM);
    apb_read(DCC);
    apb_read(FFE);
    apb_read(SPARE);
  endtask

  task automatic enable_case();
    int edges;
    release_reset();
    apb_write(CTRL, 16'h0002);
    show_outputs();
    edges = 0;
    repeat (40) begin
      @(posedge clk2g);
      edges += wclk;
    end
    $display("wclk high %0d of 40", edges);
    apb_write(CTRL, 16'h0003);
    show_outputs();
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name))
      name = "reset";
    if (name == "reset")
      reset_case();
    else if (name == "prbs7")
      pattern_case(16'h000b, 64);
    else if (name == "prbs31")
      pattern_case(16'h000d, 128);
    else if (name == "clock")
      pattern_case(16'h0007, 16);
    else if (name == "gearbox")
      gearbox_case();
    else if (name == "registers")
      register_case();
    else if (name == "enable")
      enable_case();
    else
      $display("unknown case %s", name);
    #1 $display("end %0t", $time);
    $finish;
  end

endmodule
