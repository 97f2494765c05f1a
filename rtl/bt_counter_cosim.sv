// Single-vector wrapper of bt_counter for ngspice d_cosim with Verilator.

module bt_counter_cosim (
    input  logic [19:0] din,  // {refclk, rst_n, test, div_clk, lo[7:0], hi[7:0]}
    output logic [1:0]  dout  // {sout, svalid}
);

  bt_counter counter (
      .refclk (din[19]),
      .rst_n  (din[18]),
      .test   (din[17]),
      .div_clk(din[16]),
      .lo     (din[15:8]),
      .hi     (din[7:0]),
      .sout   (dout[1]),
      .svalid (dout[0])
  );

endmodule
