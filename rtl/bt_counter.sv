// Production-test counter that measures DIV over a REFCLK window.

module bt_counter (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       div_clk,
    input  logic [7:0] lo,
    input  logic [7:0] hi,
    output logic       sout,
    output logic       svalid
);

  // Cycle plan, E1 being the first REFCLK edge that samples TEST high:
  //   E1, E2    TEST synchroniser (test_sync[1] high from E2)
  //   E3..E11   window (8 cycles)
  //   E11..E14  hand-back, count bus captured at E13
  //   E14..E23  frame, 8 count bits MSB first then PASS
  // E1 to E23 is 22 cycles.
  localparam int unsigned WINDOW_LAST  = 7;
  localparam int unsigned CAPTURE_STEP = 10;
  localparam int unsigned LOAD_STEP    = 11;
  localparam int unsigned FRAME_END    = 20;

  // REFCLK SEQUENCER
  logic [1:0] test_sync;
  logic [4:0] step;
  logic       window;
  logic [7:0] count_hold;
  logic       overflow_hold;
  logic [8:0] frame;
  logic       pass;

  // DIV DOMAIN
  logic       div_rst_n;
  logic [1:0] window_sync;
  logic [7:0] count;
  logic       overflow;

  // TEST SYNCHRONISER
  // TEST low clears both flops at once and only their release is
  // synchronised. A TEST low pulse shorter than a REFCLK period still drops
  // DIVG edges in the clock gate, so it must abort the test, not slip past
  // the two flops unseen.
  logic test_clear_n;

  assign test_clear_n = rst_n & test;

  always_ff @(posedge refclk or negedge test_clear_n)
    if (!test_clear_n) test_sync <= '0;
    else               test_sync <= {test_sync[0], 1'b1};

  assign pass = (lo <= count_hold) && (count_hold <= hi) && !overflow_hold;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      step          <= '0;
      window        <= 1'b0;
      count_hold    <= '0;
      overflow_hold <= 1'b0;
      frame         <= '0;
      svalid        <= 1'b0;
    end else if (!test_sync[1]) begin
      step          <= '0;
      window        <= 1'b0;
      count_hold    <= '0;
      overflow_hold <= 1'b0;
      frame         <= '0;
      svalid        <= 1'b0;
    end else begin
      if (step != FRAME_END[4:0])
        step <= step + 5'd1;

      window <= (step <= WINDOW_LAST[4:0]);

      // The DIV enable has been low for two REFCLK cycles here, so the
      // count bus is static and is sampled without a further synchroniser.
      if (step == CAPTURE_STEP[4:0]) begin
        count_hold    <= count;
        overflow_hold <= overflow;
      end

      if (step == LOAD_STEP[4:0]) begin
        frame  <= {count_hold, pass};
        svalid <= 1'b1;
      end else if (step == FRAME_END[4:0]) begin
        frame  <= '0;
        svalid <= 1'b0;
      end else begin
        frame  <= {frame[7:0], 1'b0};
      end
    end

  assign sout = frame[8];

  // DIV clock may be dead during a test, so it cannot clear its own count.
  // The REFCLK flop test_sync[1] resets the whole DIV domain asynchronously
  // from the moment TEST falls until TEST has been synchronised, and releases
  // it one REFCLK cycle before the window opens. Release is safe because
  // window_sync still holds zero then, so no counter flop has a changing input.
  assign div_rst_n = test_sync[1];

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) window_sync <= '0;
    else            window_sync <= {window_sync[0], window};

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      count    <= '0;
      overflow <= 1'b0;
    end else if (window_sync[1]) begin
      if (count == 8'hff) overflow <= 1'b1;
      else                count    <= count + 8'd1;
    end

endmodule
