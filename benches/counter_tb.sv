// Self-checking testbench of bt_counter, counting DIVG of the VCO model.

`timescale 1ns / 1fs

module counter_tb;

  localparam real VDD           = 1.2;   // V
  localparam real REFCLK_PERIOD = 25.0;  // ns
  localparam real REFCLK_EDGE   = 0.5;   // ns, 0 to 100%
  localparam int  EDGE_STEPS    = 10;
  localparam real WINDOW        = 200e-9; // s
  localparam int  FRAME_WAIT    = 26;    // REFCLK cycles from TEST to the frame's end

  // DEVICE
  logic       en;
  logic [2:0] code;
  real        vctrl;
  logic       test;
  logic       div;
  logic       divg;
  real        f_tank;
  real        amp;
  real        i_vdd;
  logic       refclk;
  logic       rst_n;
  logic [7:0] lo;
  logic [7:0] hi;
  logic       sout;
  logic       svalid;

  bt_vco vco (
      .en    (en),
      .b     (code),
      .vctrl (vctrl),
      .test  (test),
      .div   (div),
      .divg  (divg),
      .f_tank(f_tank),
      .amp   (amp),
      .i_vdd (i_vdd)
  );

  bt_counter counter (
      .refclk (refclk),
      .rst_n  (rst_n),
      .test   (test),
      .div_clk(divg),
      .lo     (lo),
      .hi     (hi),
      .sout   (sout),
      .svalid (svalid)
  );

  // REFCLK
  // The reference is a ramp through a mid-supply threshold, so its logic
  // edge lands half an edge time after the ramp starts.
  real refclk_v;

  task automatic ramp_refclk(input real from_v, input real to_v);
    for (int step = 1; step <= EDGE_STEPS; step++) begin
      #(REFCLK_EDGE / EDGE_STEPS);
      refclk_v = from_v + (to_v - from_v) * step / EDGE_STEPS;
    end
  endtask

  initial begin
    refclk_v = 0.0;
    #(REFCLK_PERIOD / 2.0);
    forever begin
      ramp_refclk(0.0, VDD);
      #(REFCLK_PERIOD / 2.0 - REFCLK_EDGE);
      ramp_refclk(VDD, 0.0);
      #(REFCLK_PERIOD / 2.0 - REFCLK_EDGE);
    end
  end

  assign refclk = (refclk_v > VDD / 2.0);

  // FRAME DECODER
  // The tester samples SOUT mid-bit, on the falling REFCLK edge. A frame is
  // valid when SVALID stays high for exactly nine samples.
  int         frame_bits;
  logic [8:0] frame_shift;
  int         frames_valid;
  int         frames_aborted;
  int         frames_long;
  int         svalid_rises;
  logic [7:0] frame_counts[$];
  logic       frame_passes[$];

  initial begin
    frame_bits     = 0;
    frames_valid   = 0;
    frames_aborted = 0;
    frames_long    = 0;
    svalid_rises   = 0;
  end

  always @(posedge svalid) svalid_rises++;

  always @(negedge refclk) begin
    if (svalid === 1'b1) begin
      frame_shift = {frame_shift[7:0], sout};
      frame_bits++;
    end else if (frame_bits != 0) begin
      if (frame_bits == 9) begin
        frame_counts.push_back(frame_shift[8:1]);
        frame_passes.push_back(frame_shift[0]);
        frames_valid++;
      end else if (frame_bits < 9) begin
        frames_aborted++;
      end else begin
        frames_long++;
      end
      frame_bits = 0;
    end
  end

  // CHECKS
  int failed_checks;

  initial failed_checks = 0;

  task automatic report(input string name, input bit good, input string detail);
    string verdict;
    verdict = good ? "ok" : "FAIL";
    if (!good) failed_checks++;
    $display("check %s %s %s", name, verdict, detail);
  endtask

  function automatic real expected_counts(input real frequency);
    return frequency * WINDOW / 16.0;
  endfunction

  // A count over the window is the floor or the ceiling of the expected one,
  // depending on the phase of DIV at the window's edges.
  function automatic bit count_right(input logic [7:0] count, input real frequency);
    real expected;
    expected = expected_counts(frequency);
    if ($isunknown(count)) return 1'b0;
    return (count >= $floor(expected)) && (count <= $ceil(expected));
  endfunction

  // TESTER SEQUENCES
  // The VCO is stopped with DIV low and started a fixed time after a REFCLK
  // edge, so every test of one code and control sees the same DIV phase and
  // counts the same. The limit cases below rely on that.
  task automatic start_vco(input logic [2:0] new_code, input real new_vctrl);
    if (en === 1'b1) begin
      wait (div === 1'b0);
      en = 1'b0;
    end
    code  = new_code;
    vctrl = new_vctrl;
    @(posedge refclk);
    #5.0 en = 1'b1;
    @(posedge div);
    repeat (2) @(posedge refclk);
  endtask

  task automatic raise_test();
    @(posedge refclk);
    #(REFCLK_PERIOD / 2.0) test = 1'b1;
  endtask

  task automatic end_test();
    test = 1'b0;
    repeat (3) @(posedge refclk);
  endtask

  // One full test: returns the frame, or valid = 0 if none came.
  task automatic run_test(input logic [2:0] test_code, input real test_vctrl,
                          input logic [7:0] test_lo, input logic [7:0] test_hi,
                          output bit valid, output logic [7:0] count, output logic pass,
                          output real frequency);
    int frames_before;
    lo = test_lo;
    hi = test_hi;
    start_vco(test_code, test_vctrl);
    frequency = f_tank;
    frames_before = frames_valid;
    raise_test();
    repeat (FRAME_WAIT) @(posedge refclk);
    valid = (frames_valid == frames_before + 1);
    count = valid ? frame_counts[frames_before] : 'x;
    pass  = valid ? frame_passes[frames_before] : 1'bx;
    end_test();
  endtask

  task automatic limit_case(input string name, input logic [2:0] test_code,
                            input logic [7:0] test_lo, input logic [7:0] test_hi,
                            input bit expect_pass);
    bit         valid;
    logic [7:0] count;
    logic       pass;
    real        frequency;
    run_test(test_code, 0.6, test_lo, test_hi, valid, count, pass, frequency);
    report(name, valid && count_right(count, frequency) && pass === expect_pass,
           $sformatf("code %0d count %0d expected %.2f pass %b wanted %0d lo %0d hi %0d",
                     test_code, count, expected_counts(frequency), pass, expect_pass,
                     test_lo, test_hi));
  endtask

  // OVERFLOW RUN
  // Run with a parameter file of a tank fast enough for more than 255 counts.
  task automatic overflow_run();
    bit         valid;
    logic [7:0] count;
    logic       pass;
    real        frequency;
    run_test(3'd4, 0.6, 8'd0, 8'd255, valid, count, pass, frequency);
    report("overflow_saturates",
           valid && expected_counts(frequency) > 256.0 && count === 8'd255 && pass === 1'b0,
           $sformatf("count %0d expected %.2f pass %b wanted 0 lo 0 hi 255",
                     count, expected_counts(frequency), pass));
  endtask

  // A TEST low pulse that no REFCLK edge samples, 2 ns after one. The short
  // pulse is placed over a rising DIV edge so that the gate drops that edge.
  // A frame in the test's own slot must hold exactly the count of the same
  // test without the pulse, because both see the same DIV phase. A frame of
  // a restarted test must be right to within the window's rounding.
  task automatic glitch_case(input string name, input real width, input bit over_div_edge);
    bit         valid;
    logic [7:0] reference;
    logic       pass;
    real        frequency;
    int         frames_before;
    int         frames_in_slot;
    bit         all_right;
    string      counts_seen;

    run_test(3'd4, 0.6, 8'd0, 8'd255, valid, reference, pass, frequency);
    all_right = valid && count_right(reference, frequency) && pass === 1'b1;

    start_vco(3'd4, 0.6);
    frames_before = frames_valid;
    raise_test();
    repeat (7) @(posedge refclk);
    #2.0;
    if (over_div_edge) begin
      @(negedge div);
      #(8.0e9 / f_tank - width / 2.0);
    end
    test = 1'b0;
    #(width) test = 1'b1;
    repeat (17) @(posedge refclk);
    frames_in_slot = frames_valid;
    repeat (FRAME_WAIT) @(posedge refclk);

    counts_seen = "";
    for (int frame = frames_before; frame < frames_valid; frame++) begin
      if (frame < frames_in_slot)
        all_right = all_right && frame_counts[frame] === reference;
      else
        all_right = all_right && count_right(frame_counts[frame], frequency);
      all_right   = all_right && frame_passes[frame] === 1'b1;
      counts_seen = {counts_seen, $sformatf(" %0d", frame_counts[frame])};
    end
    report(name, all_right,
           $sformatf("expected %.2f reference %0d frames in slot %0d after %0d counts%s",
                     expected_counts(frequency), reference, frames_in_slot - frames_before,
                     frames_valid - frames_in_slot, counts_seen));
    end_test();
  endtask

  // A test with open limits whose count must be right and pass.
  task automatic count_case(input string name, input logic [2:0] test_code,
                            input real test_vctrl, output logic [7:0] count);
    bit   valid;
    logic pass;
    real  frequency;
    run_test(test_code, test_vctrl, 8'd0, 8'd255, valid, count, pass, frequency);
    report(name, valid && count_right(count, frequency) && pass === 1'b1,
           $sformatf("code %0d vctrl %.1f count %0d expected %.2f pass %b", test_code,
                     test_vctrl, count, expected_counts(frequency), pass));
  endtask

  // MAIN RUN
  task automatic main_run();
    bit         valid;
    logic [7:0] count;
    logic       pass;
    real        frequency;
    logic [7:0] slow_count;
    logic [7:0] fast_count;
    int         frames_before;
    int         aborted_before;
    int         rises_before;
    logic       dead_levels[2] = '{1'b0, 1'b1};

    // first counts of the two frequencies
    count_case("slow_count", 3'd7, 0.6, slow_count);
    count_case("fast_count", 3'd0, 0.6, fast_count);
    report("counts_apart", fast_count >= slow_count + 8'd2,
           $sformatf("code 0 count %0d code 7 count %0d", fast_count, slow_count));

    // both limits around one frequency, the other outside
    limit_case("limits_on_slow_slow", 3'd7, slow_count, slow_count, 1'b1);
    limit_case("limits_on_slow_fast", 3'd0, slow_count, slow_count, 1'b0);
    limit_case("limits_on_fast_fast", 3'd0, fast_count, fast_count, 1'b1);
    limit_case("limits_on_fast_slow", 3'd7, fast_count, fast_count, 1'b0);

    // LO and HI in both orders
    limit_case("limits_span_slow", 3'd7, slow_count, fast_count, 1'b1);
    limit_case("limits_span_fast", 3'd0, slow_count, fast_count, 1'b1);
    limit_case("limits_swapped_slow", 3'd7, fast_count, slow_count, 1'b0);
    limit_case("limits_swapped_fast", 3'd0, fast_count, slow_count, 1'b0);

    // one count inside and outside each limit
    limit_case("lo_inside_slow", 3'd7, slow_count - 8'd1, 8'd255, 1'b1);
    limit_case("lo_outside_slow", 3'd7, slow_count + 8'd1, 8'd255, 1'b0);
    limit_case("hi_inside_slow", 3'd7, 8'd0, slow_count + 8'd1, 1'b1);
    limit_case("hi_outside_slow", 3'd7, 8'd0, slow_count - 8'd1, 1'b0);
    limit_case("lo_inside_fast", 3'd0, fast_count - 8'd1, 8'd255, 1'b1);
    limit_case("lo_outside_fast", 3'd0, fast_count + 8'd1, 8'd255, 1'b0);
    limit_case("hi_inside_fast", 3'd0, 8'd0, fast_count + 8'd1, 1'b1);
    limit_case("hi_outside_fast", 3'd0, 8'd0, fast_count - 8'd1, 1'b0);

    // controls at both ends of one code
    count_case("control_0v2", 3'd4, 0.2, count);
    count_case("control_1v0", 3'd4, 1.0, count);

    // TEST falling mid-window
    lo = 8'd0;
    hi = 8'd255;
    start_vco(3'd4, 0.6);
    frames_before         = frames_valid;
    aborted_before = frames_aborted;
    rises_before   = svalid_rises;
    raise_test();
    repeat (6) @(posedge refclk);
    #(REFCLK_PERIOD / 2.0) test = 1'b0;
    repeat (FRAME_WAIT) @(posedge refclk);
    report("abort_mid_window", frames_valid == frames_before && svalid_rises == rises_before,
           $sformatf("valid frames %0d SVALID rises %0d", frames_valid - frames_before,
                     svalid_rises - rises_before));
    end_test();

    // TEST falling mid-frame
    start_vco(3'd4, 0.6);
    frames_before         = frames_valid;
    aborted_before = frames_aborted;
    raise_test();
    repeat (17) @(posedge refclk);
    #(REFCLK_PERIOD / 2.0) test = 1'b0;
    repeat (FRAME_WAIT) @(posedge refclk);
    report("abort_mid_frame", frames_valid == frames_before && frames_aborted == aborted_before + 1,
           $sformatf("valid frames %0d aborted frames %0d", frames_valid - frames_before,
                     frames_aborted - aborted_before));
    end_test();

    // TEST low pulses shorter than a REFCLK period, mid-window
    glitch_case("test_glitch_20ns", 20.0, 1'b0);
    glitch_case("test_glitch_2ns", 2.0, 1'b1);

    // dead DIV after a good test, no RST_N, DIV stopped low and high
    // EN falls while TEST is still high, so with DIV stopped high the gate's
    // latch is closed and DIVG stays high through the second test.
    foreach (dead_levels[index]) begin
      start_vco(3'd4, 0.6);
      frequency     = f_tank;
      lo            = int'($floor(expected_counts(frequency))) - 1;
      hi            = int'($ceil(expected_counts(frequency))) + 1;
      frames_before = frames_valid;
      raise_test();
      repeat (FRAME_WAIT) @(posedge refclk);
      valid = (frames_valid == frames_before + 1);
      count = valid ? frame_counts[frames_before] : 'x;
      pass  = valid ? frame_passes[frames_before] : 1'bx;
      report($sformatf("dead_%0d_first", dead_levels[index]),
             valid && count_right(count, frequency) && pass === 1'b1,
             $sformatf("count %0d expected %.2f pass %b lo %0d hi %0d", count,
                       expected_counts(frequency), pass, lo, hi));

      wait (div === dead_levels[index]);
      en = 1'b0;
      end_test();
      frames_before = frames_valid;
      raise_test();
      repeat (FRAME_WAIT) @(posedge refclk);
      valid = (frames_valid == frames_before + 1);
      count = valid ? frame_counts[frames_before] : 'x;
      pass  = valid ? frame_passes[frames_before] : 1'bx;
      report($sformatf("dead_%0d_second", dead_levels[index]),
             !valid || (count === 8'd0 && pass === 1'b0),
             $sformatf("DIV %0d DIVG %b valid %0d count %0d pass %b", dead_levels[index], divg,
                       valid, count, pass));
      end_test();
    end
  endtask

  // SEQUENCE
  initial begin
    en    = 1'b0;
    code  = 3'd0;
    vctrl = 0.6;
    test  = 1'b0;
    lo    = 8'd0;
    hi    = 8'd255;
    rst_n = 1'b0;
    repeat (2) @(posedge refclk);
    #(REFCLK_PERIOD / 2.0) rst_n = 1'b1;
    repeat (2) @(posedge refclk);

    if ($test$plusargs("overflow")) overflow_run();
    else                            main_run();

    report("frames_well_formed", frames_long == 0, $sformatf("over-long frames %0d", frames_long));
    $display("failed_checks = %0d", failed_checks);
    $finish(0);
  end

  // RUN LIMIT
  initial begin
    #100us;
    $display("check run_time FAIL bench did not finish in 100 us");
    $display("failed_checks = %0d", failed_checks + 1);
    $finish(0);
  end

endmodule
