// Real-number model of the Berg-Tank VCO with its divide-by-16 and test clock gate.

`timescale 1ns / 1fs

module bt_vco #(
    parameter string PARAMS = "model/bt_vco_tt.params"
) (
    input  logic       en,
    input  logic [2:0] b,       // bank code, B2 first
    input  real        vctrl,   // V
    input  logic       test,
    output logic       div,
    output logic       divg,
    output real        f_tank,  // Hz
    output real        amp,     // V, differential peak
    output real        i_vdd    // A
);

  // PARAMETERS FROM THE FIT
  real l_tank;       // H
  real c_fixed;      // F, code 0 without the varactor term
  real c_unit;       // F per code step
  real c_var;        // F, varactor tanh amplitude
  real v_centre;     // V
  real v_width;      // V
  real amp_base;     // V at code 0
  real amp_step;     // V per code step
  real t_start_base; // ns, EN to 90% amplitude at code 0
  real t_start_step; // ns per code step
  real i_base;       // A at code 0
  real i_step;       // A per code step
  real i_off;        // A with EN low

  string params_file;

  task automatic read_params(input string file);
    int    fd, fields, index;
    string line, name;
    real   value;
    logic [12:0] seen;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "bt_vco: cannot open %s", file);
    seen = '0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) $fatal(1, "bt_vco: unreadable line in %s: %s", file, line);
      if      (name == "l_tank")       begin l_tank       = value; index =  0; end
      else if (name == "c_fixed")      begin c_fixed      = value; index =  1; end
      else if (name == "c_unit")       begin c_unit       = value; index =  2; end
      else if (name == "c_var")        begin c_var        = value; index =  3; end
      else if (name == "v_centre")     begin v_centre     = value; index =  4; end
      else if (name == "v_width")      begin v_width      = value; index =  5; end
      else if (name == "amp_base")     begin amp_base     = value; index =  6; end
      else if (name == "amp_step")     begin amp_step     = value; index =  7; end
      else if (name == "t_start_base") begin t_start_base = value; index =  8; end
      else if (name == "t_start_step") begin t_start_step = value; index =  9; end
      else if (name == "i_base")       begin i_base       = value; index = 10; end
      else if (name == "i_step")       begin i_step       = value; index = 11; end
      else if (name == "i_off")        begin i_off        = value; index = 12; end
      else $fatal(1, "bt_vco: unknown parameter %s in %s", name, file);
      if (seen[index]) $fatal(1, "bt_vco: %s given twice in %s", name, file);
      seen[index] = 1'b1;
    end
    $fclose(fd);
    if (seen !== '1) $fatal(1, "bt_vco: parameters missing in %s (%b)", file, seen);
    if (v_width <= 0.0 || l_tank <= 0.0) $fatal(1, "bt_vco: bad parameters in %s", file);
  endtask

  initial begin
    if (!$value$plusargs("bt_vco_params=%s", params_file)) params_file = PARAMS;
    read_params(params_file);
  end

  // TANK
  // C = C0 + code Cu + Cv(VCTRL), f = 1 / (2 pi sqrt(L C))
  localparam real PI = 3.14159265358979;

  function automatic real tank_capacitance(input int code, input real v);
    return c_fixed + code * c_unit + c_var * $tanh((v - v_centre) / v_width);
  endfunction

  int  code;
  real capacitance;
  real t_start;

  always @* begin
    code        = b;
    capacitance = tank_capacitance(code, vctrl);
    f_tank      = 1.0 / (2.0 * PI * $sqrt(l_tank * capacitance));
    t_start     = t_start_base + code * t_start_step;
  end

  // ENABLE, AMPLITUDE AND SUPPLY
  logic running;

  initial begin
    running = 1'b0;
    div     = 1'b0;
  end

  always @(posedge en) begin : start_up
    #(t_start) running = (en === 1'b1);
  end

  always @(negedge en) begin
    disable start_up;
    running = 1'b0;
  end

  always @* begin
    amp   = running ? amp_base + code * amp_step : 0.0;
    i_vdd = (en === 1'b1) ? i_base + code * i_step : i_off;
  end

  // DIVIDE BY 16
  // A still tank gives no DIV edge, because both dividers hold their state.
  always begin : divider
    wait (running === 1'b1);
    while (running === 1'b1) begin
      #(8.0e9 / f_tank);
      if (running === 1'b1) div = ~div;
    end
  end

  // TEST CLOCK GATE
  // Latch open while DIV is low, as in the kit's lgcp cell.
  logic test_latched;

  always_latch
    if (!div) test_latched = test;

  assign divg = div & test_latched;

endmodule
