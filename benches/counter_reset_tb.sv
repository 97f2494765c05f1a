// Reset test of bt_counter: no output may be unknown once RST_N has risen.

`timescale 1ns / 1ps

module counter_reset_tb;

  localparam real REFCLK_PERIOD = 25.0;  // ns
  localparam real DIV_PERIOD    = 6.67;  // ns

  logic       refclk;
  logic       rst_n;
  logic       test;
  logic       div_clk;
  logic [7:0] lo;
  logic [7:0] hi;
  logic       sout;
  logic       svalid;

  bt_counter counter (
      .refclk (refclk),
      .rst_n  (rst_n),
      .test   (test),
      .div_clk(div_clk),
      .lo     (lo),
      .hi     (hi),
      .sout   (sout),
      .svalid (svalid)
  );

  // CLOCKS
  bit refclk_on;
  bit div_on;

  initial begin
    refclk_on = 1'b0;
    div_on    = 1'b0;
  end

  always begin
    wait (refclk_on);
    refclk = 1'b1;
    #(REFCLK_PERIOD / 2.0) refclk = 1'b0;
    #(REFCLK_PERIOD / 2.0);
  end

  always begin
    wait (div_on);
    div_clk = 1'b1;
    #(DIV_PERIOD / 2.0) div_clk = 1'b0;
    #(DIV_PERIOD / 2.0);
  end

  // OUTPUT WATCH
  // Every output is sampled at each input or output event after RST_N rises.
  bit armed;
  bit sout_unknown;
  bit svalid_unknown;

  initial begin
    armed          = 1'b0;
    sout_unknown   = 1'b0;
    svalid_unknown = 1'b0;
  end

  always @(sout or svalid or refclk or div_clk or test or posedge armed)
    if (armed) begin
      if ($isunknown(sout))   sout_unknown   = 1'b1;
      if ($isunknown(svalid)) svalid_unknown = 1'b1;
    end

  task automatic show(input string name, input bit unknown);
    string state;
    state = unknown ? "unknown" : "known";
    $display("output %s %s", name, state);
  endtask

  // SEQUENCE
  initial begin
    rst_n   = 1'b0;
    refclk  = 1'bx;
    test    = 1'bx;
    div_clk = 1'bx;
    lo      = 'x;
    hi      = 'x;
    #100;

    refclk  = 1'b0;
    test    = 1'b0;
    div_clk = 1'b0;
    lo      = 8'd28;
    hi      = 8'd32;
    #20;

    rst_n = 1'b1;
    #1 armed = 1'b1;

    // idle REFCLK, then one whole test with DIV running
    refclk_on = 1'b1;
    repeat (4) @(posedge refclk);
    div_on = 1'b1;
    @(posedge refclk);
    #(REFCLK_PERIOD / 2.0) test = 1'b1;
    repeat (26) @(posedge refclk);
    test = 1'b0;
    repeat (4) @(posedge refclk);

    show("sout", sout_unknown);
    show("svalid", svalid_unknown);
    $display("unknown_outputs = %0d", int'(sout_unknown) + int'(svalid_unknown));
    $finish(0);
  end

endmodule
