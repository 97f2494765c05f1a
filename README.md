# Berg-Tank

Berg-Tank is a 2.4 GHz LC voltage-controlled oscillator, hard IP for the local-oscillator path of an IHP SG13G2 short-range transceiver. It covers 2.360 to 2.5235 GHz from 1.08 to 1.32 V and -40 to 105 C. A complementary cross-coupled pair drives a 2 nH spiral tank, which a 3-bit MIM bank tunes coarsely and inversion-mode PMOS varactors tune finely on VCTRL (0.2 to 1.0 V, frequency falls as it rises). The core tail is switched with the bank code, so the amplitude stays flat across codes. A CML buffer drives a divide-by-16 that loads the tank as the radio's prescaler would, and a peak rectifier reports the amplitude. In test mode a counter measures the divided clock over a window of reference cycles and shifts the count and a pass bit out.

Every block is built from the kit's devices (sg13_lv MOS, cap_cmim, rppd, rhigh and sg13g2 standard cells), and the tank cell (core, bank and varactors) is drawn and judged on its extraction. Only the inductor is a model.

```
            VCTRL   B2..B0                        EN  IREF
              |       |                             |   |
   +----------+-------+-------------+         +-----+---+-----+
   |  bt_tank, drawn: bt_varactor,  |  VB,VBT |    bt_bias    |
   |  bt_bank, bt_core; TP / TN     |<--------+ (tail diode,  |
   |  bt_ind (model, not drawn)     |  clamp  |  VB replica,  |
   +---------------+----------------+         |  block biases)|
                   |                          +---------------+
        +----------+-----------+
        |                      |
     bt_buf                 bt_rect ---> AMPP, AMPN
   LOP, LON <---+
        |
     bt_div2 (/2) -> bt_div2 (/4) -> bt_c2c -> bt_div4 (/16) ---> DIV
                                                   |  TEST gate
                                                   +---> DIVG -> bt_counter (SystemVerilog)
                                                                 REFCLK, RST_N, LO, HI
                                                                 -> SOUT, SVALID
```

## Results

Figures from the clean-clone CI runs of commits f347ebd and d445680 (start-up and test mode from the latter) (`bash .ci/run`, 2026-12-25). Every bench of `signoff/berg_tank.toml` simulates the whole circuit, or the block named, with the tank cell (core, bank and varactors) from its extraction (Magic's netlist with its fingers merged, see the layout note) and every other block as a schematic with estimated wire loads. signoff's own table says "on the schematic" for this kind of configuration; the tank in these runs is the extracted one. Five corners run: tt, ss_cold, ff_hot, ss_hot and ff_cold.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Lowest frequency reached | at most 2360 MHz | 2256.2 MHz | ff_hot | met, tank extracted |
| Highest frequency reached | at least 2523.5 MHz | 2740.9 MHz | ss_hot | met, tank extracted |
| Uncovered part of 2360 to 2523.5 MHz | 0 MHz | 0 MHz | every corner | met, tank extracted |
| Tank amplitude, least | at least 0.35 V | 0.400 V | ss_hot | met, tank extracted |
| Tank amplitude, greatest | at most 0.9 V | 0.867 V | ff_cold | met, tank extracted |
| Tank amplitude, 10 mismatch samples | 0.35 to 0.9 V | 0.664 to 0.704 V | tt | met, tank extracted |
| Start-up to 90% of settled amplitude | at most 150 ns | 46.2 ns | ss_hot | met, tank extracted |
| Supply pushing, worst local slope, 1.08 to 1.32 V | at most 120 MHz/V | 79.3 MHz/V | tt | met, tank extracted |
| Test-mode count error, counter in d_cosim | at most 1 count | 0.52 | ss_cold | met, tank extracted |
| Total power, code 7 | at most 10.5 mW | 8.89 mW | tt | met, tank extracted |
| Tank frequency over DIV frequency | 15.99 to 16.01 | 16.000 | every corner | met, tank extracted |
| Model agreement, counter bench and reset, flow | | | | not built yet |
| Phase noise at 1 MHz (stretch) | at most -110 dBc/Hz | | | not built yet |

Own rows met in the same runs: the dead tank (count 0, PASS 0, every corner), the stale test after a good one (count 0, PASS 0), the still dividers (no edge at every corner and in 10 mismatch samples at ss_cold), the DIV duty cycle (49.3 to 49.8%), the amplitude output (rise 59.9 mV or more, slope 0.34 V/V or more), the varactor (every 0.1 V step rising, C-V minimum at VCTRL 0.1 V or lower), VB 50 ns after the first enable (-8.3 to +3.7 mV), the inductor (Q 9.994, self-resonance 19.7 GHz) and the drawn tank (`signoff/bt_tank.toml`: no DRC error, LVS match, code-0 capacitance rows, layout fault caught). The crossings (`signoff/crossings.toml`) met their band edges and divide ratio. Rows that miss are listed with their figures in `signoff/pending`: the core tail headroom at ss_cold (0.1107 V against 0.1 V, and 25 mV below saturation), the varactor gates 50 ns after enable (up to +56.5 mV at ss_cold against 10 mV) and VB after a second enable at ff_cold (-12.3 mV). The notes in `doc/` give their causes and the attempts made.

The CI check of d445680 passed (berg_tank SIGNOFF OPEN with every miss listed, bt_tank and crossings SIGNOFF PASS) in 31 min 06 s on 8 cores, against an aim of 30; the band bench's five runs and the two test-mode runs set it. Run times of each bench on one core, from the CI run of d445680 (runs, their sum and the longest, in minutes, with eight runs sharing the cores, so a run alone is faster):

| Bench | Runs | Sum (min) | Longest (min) |
|---|---|---|---|
| band | 5 | 71.2 | 15.4 (ff_cold) |
| testmode | 2 | 25.3 | 13.3 (ss_cold) |
| startup | 5 | 31.8 | 7.0 (ss_cold) |
| varactor | 5 | 24.0 | 5.0 (ff_cold) |
| pushing | 1 | 4.7 | 4.7 (tt) |
| enable | 5 | 14.8 | 3.2 (ss_cold) |
| main | 6 | 8.7 | 2.0 (ss_cold) |
| amplitude | 10 | 13.2 | 1.5 (tt_sample_6) |
| deadtank | 5 | 5.8 | 1.3 (ss_cold) |
| power | 1 | 1.2 | 1.2 (tt) |
| edges | 4 | 2.9 | 1.0 (ff_hot_low_supply) |
| ampout | 5 | 2.3 | 0.5 (ff_cold) |
| divdead | 15 | 5.9 | 0.4 (tt) |
| headroom | 1 | 0.0 | 0.0 (ss_cold) |
| tank_cap | 4 | 0.1 | 0.0 (ff_hot) |
| inductor | 5 | 0.0 | 0.0 (ss_cold) |


## Commands

```
make               # builds the counter's d_cosim library and the tank netlist, runs the typical main bench
make test          # script tests, then signoff run on each configuration in signoff/, then the pending list
make layout        # draws the tank cell into build/layout/ (Magic, the kit's generators)
make extract       # Magic's extraction of the tank with its fingers merged, build/tank/bt_tank.spice
make crossings     # edges, main, start-up and varactor benches at the four crossings, outside CI
make enable-drift  # frequency and gate drift after enable at tt and ss_cold, outside CI
make kvco          # Kvco at DC and 30 ns after a VCTRL step at tt, outside CI
make flow          # the counter through the kit's stock OpenROAD flow, timed at slow and fast
make plots PLOT_NAME="..."   # the datasheet's plots from a run of berg_tank (gnuplot)
```

`signoff` is the project's sign-off tool and must be installed (`signoff help`). It runs the benches at every corner, holds each figure to the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which `make test` prints. The tools used besides it are ngspice 45 with the kit's OSDI models, Verilator (through `ngspice vlnggen`), Icarus Verilog 13 (the model and the counter bench), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the counter's flow), Magic with the kit's generators, KLayout's Python module and Tcl 8.6, with the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also needs gnuplot, which CI does not use.

The configurations are `signoff/berg_tank.toml` (every locked row and the project's own rows, the whole circuit with the drawn tank extracted), `signoff/bt_tank.toml` (the drawn tank alone: DRC, LVS, its capacitance rows and the planted layout fault) and `signoff/crossings.toml` (the band edges and the divide ratio at four crossing corners).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | 100 uA reference current sunk into the IP |
| EN | in | enable, CMOS; low turns every tail and bias off, leaving about 4 uA of leakage and VB precharge (4.4 uA at tt, model bench) |
| VCTRL | in | fine tuning, 0.2 to 1.0 V |
| B2, B1, B0 | in | bank code; 7 is the most capacitance and the most tail current |
| LOP, LON | out | CML buffer output |
| DIV | out | divided clock, f/16, CMOS |
| DIVG | out | DIV gated by TEST, the counter's clock |
| AMPP, AMPN | out | DC amplitude output; AMPP - AMPN rises with the tank's peak |
| TEST, REFCLK, RST_N | in | counter start, 40 MHz reference, counter reset |
| LO[7:0], HI[7:0] | in | count limits |
| SOUT, SVALID | out | serial count, MSB first, then PASS, with frame strobe |

The counter (`rtl/bt_counter.sv`) is not part of the `bt_vco` subcircuit. The benches run it beside the transistors through d_cosim. `model/bt_vco.sv` is a real-number model of `bt_vco` for Icarus, with its parameters from the model bench's fit (`doc/model.md`). The datasheet is `doc/datasheet.md`.

## Files

circuits/ holds one subcircuit a cell, benches/ one ngspice deck a bench and the Icarus benches of the model and the counter, layout/ the tank cell's Magic script and its extraction configuration, rtl/ the counter and its d_cosim wrapper, model/ the real-number model and its typical parameters, flow/ the counter's OpenROAD configuration, constraints and script, scripts/ the Tcl measurements, the model fit and bench, the counter bench, the finger merge and the datasheet's table and plots, tests/ their tests, cases and the planted faults, signoff/ the configurations, the locked limits copy and the pending list, sweeps/ the runs outside CI, and doc/ the datasheet, the design review, the model, flow, layout, crossing and enable notes and the notes on design failures.
