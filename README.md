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

Figures from the clean-clone CI run of commit b901c68 (`bash .ci/run`, 2026-12-25). Every bench of `signoff/berg_tank.toml` simulates the whole circuit, or the block named, with the tank cell (core, bank and varactors) from its extraction (Magic's netlist with its fingers merged, see the layout note) and every other block as a schematic with estimated wire loads. signoff's own table says "on the schematic" for this kind of configuration; the tank in these runs is the extracted one. Five corners run: tt, ss_cold, ff_hot, ss_hot and ff_cold. The datasheet (`doc/datasheet.md`) gives the least, typical and greatest figures of the same run.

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
| Model against transistors, 8 codes at 0.6 V | at most 1% | 0.112% | ss_hot | met, model against transistors with the tank extracted |
| Counter bench around the model, failed checks | 0 | 0 of 32 | Icarus | met |
| Counter outputs unknown after reset | 0 | 0 | Icarus | met |
| Routed counter, setup slack at slow and fast, 5% derate | at least 0 ns | 3.72 ns | slow | met |
| Routed counter, hold slack at slow and fast, 5% derate | at least 0 ns | 0.12 ns | fast | met |
| Routed counter, routing and DRC violations | 0 | 0 | | met |
| Phase noise at 1 MHz (stretch, estimate from .noise) | at most -110 dBc/Hz | -116.5 dBc/Hz | tt | met, tank extracted |

Own rows met in the same run: the model's error at 0.4 V (0.083% or less), the dead tank (count 0, PASS 0, every corner), the stale test after a good one (count 0, PASS 0), the still dividers (no edge at every corner and in 10 mismatch samples at ss_cold), the DIV duty cycle (49.3 to 49.8%), the amplitude output (rise 59.9 mV or more, slope 0.34 V/V or more), the varactor (every 0.1 V step rising, C-V minimum at VCTRL 0.1 V or lower), VB 50 ns after the first enable (-8.3 to +3.7 mV), the inductor (Q 9.994, self-resonance 19.7 GHz) and the drawn tank (`signoff/bt_tank.toml`: no DRC error, LVS match, code-0 capacitance rows, layout fault caught). The crossings (`signoff/crossings.toml`) met their band edges and divide ratio. The planted faults (tail ratio slip, bank unit on the wrong bit line, counter window one cycle long, missing bank feed via) were each caught. Rows that miss are listed with their figures in `signoff/pending`: the core tail headroom at ss_cold (0.1107 V against 0.1 V, and 25 mV below saturation), the varactor gates 50 ns after enable (up to +56.5 mV at ss_cold against 10 mV) and VB after a second enable at ff_cold (-12.3 mV). The notes in `doc/` give their causes and the attempts made.

That CI check passed (berg_tank SIGNOFF OPEN with every miss listed, bt_tank and crossings SIGNOFF PASS, 81 script tests) in 71 min 26 s on 8 cores, against an aim of 30 minutes. Its benches add up to about 270 core-minutes and the planted faults to about 75 more, more than 8 cores give in 30 minutes. The berg_tank benches took 35 minutes, led by the band and test-mode runs, and its faults 34 minutes, because signoff reran the planted bank fault's model bench two corners at a time. A second clean-clone check on commit 343cb78 (datasheet, plots and an rppd noise check added) passed with the same figures in 69 min 07 s. Run times of each bench, from the same run (runs, their sum and the longest, in minutes, with eight runs sharing the cores, so a run alone is faster):

| Bench | Runs | Sum (min) | Longest (min) |
|---|---|---|---|
| band | 5 | 68.6 | 14.8 (ff_cold) |
| testmode | 2 | 26.4 | 14.0 (ss_cold) |
| model | 5 | 59.4 | 13.4 (ff_cold) |
| startup | 5 | 31.8 | 7.1 (ss_cold) |
| varactor | 5 | 24.3 | 5.1 (ff_cold) |
| pushing | 1 | 4.9 | 4.9 (tt) |
| enable | 5 | 14.5 | 3.1 (ff_cold) |
| main | 5 | 8.8 | 2.0 (ss_cold) |
| flow | 1 | 2.0 | 2.0 (one core) |
| deadtank | 5 | 6.5 | 1.5 (ff_cold) |
| phasenoise | 1 | 1.3 | 1.3 (tt) |
| power | 1 | 1.3 | 1.3 (tt) |
| amplitude | 10 | 11.3 | 1.2 (tt_sample_9) |
| divdead | 15 | 6.4 | 0.5 (ss_hot) |
| ampout | 5 | 2.2 | 0.5 (ff_cold) |
| counter | 1 | 0.0 | 0.0 |
| headroom | 1 | 0.0 | 0.0 (ss_cold) |
| inductor | 5 | 0.0 | 0.0 (ff_hot) |

The model bench is over its 10-minute aim under CI load (10.6 to 13.4 minutes a corner; 10.9 minutes at tt alone), because its 17 band-style runs and two start-up runs share one ngspice process. The planted bank fault reruns it at every corner after rebuilding the tank's layout and extraction.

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
