// Reads the model's DIV period at the codes and controls of the model bench.

`timescale 1ns / 1fs

module model_tb;

  localparam int PERIODS = 20;

  logic       en;
  logic [2:0] b;
  real        vctrl;
  logic       test;
  logic       div, divg;
  real        f_tank, amp, i_vdd;

  bt_vco dut (
      .en(en), .b(b), .vctrl(vctrl), .test(test),
      .div(div), .divg(divg), .f_tank(f_tank), .amp(amp), .i_vdd(i_vdd)
  );

  // POINTS
  int  codes[11]    = '{0, 1, 2, 3, 4, 5, 6, 7, 0, 3, 7};
  real controls[11] = '{0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.4, 0.4, 0.4};

  real first_edge, last_edge, period;

  initial begin
    en    = 1'b0;
    test  = 1'b0;
    b     = 3'd0;
    vctrl = 0.0;
    #10;

    foreach (codes[i]) begin
      b     = codes[i][2:0];
      vctrl = controls[i];
      #1 en = 1'b1;

      // Two edges are skipped, so the period comes from the settled divider.
      repeat (2) @(posedge div);
      first_edge = $realtime;
      repeat (PERIODS) @(posedge div);
      last_edge = $realtime;
      period = (last_edge - first_edge) / PERIODS;
      $display("point %0d %.3f %.9e %.6e %.6e", codes[i], controls[i], period, amp, i_vdd);

      en = 1'b0;
      #10;
    end

    $display("points %0d", $size(codes));
    $finish;
  end

  // WATCHDOG
  initial begin
    #100000;
    $fatal(1, "model_tb: DIV stopped");
  end

endmodule
