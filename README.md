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

Figures from the clean-clone CI run of commit 2e49131 (`bash .ci/run`, 2026-12-26). Every bench of `signoff/berg_tank.toml` simulates the whole circuit, or the block named, with the tank cell (core, bank and varactors) from its extraction (Magic's netlist with its fingers merged, see the layout note) and every other block as a schematic with estimated wire loads. signoff's own table says "on the schematic" for this kind of configuration; the tank in these runs is the extracted one. Five corners run: tt, ss_cold, ff_hot, ss_hot and ff_cold. The frequency benches (band, model, pushing, test mode, the crossings' edges) start as the product does, from the operating point with EN low and EN rising at 1 ns, and read 10 periods from 10 ns after the enable one-shot ends, with trap at a 10 ps ceiling (`doc/ci-budget.md`). The before column is the CI run of commit b901c68, which read every frequency after a start from the EN-high operating point, with gear at 5 ps. The datasheet (`doc/datasheet.md`) gives the least, typical and greatest figures of the same run.

| Row | Limit | Worst | Where | Before | Status |
|---|---|---|---|---|---|
| Lowest frequency reached | at most 2360 MHz | 2255.3 MHz | ff_hot | 2256.2 MHz | met, tank extracted |
| Highest frequency reached | at least 2523.5 MHz | 2738.7 MHz | ss_hot | 2740.9 MHz | met, tank extracted |
| Uncovered part of 2360 to 2523.5 MHz | 0 MHz | 0 MHz | every corner | 0 MHz | met, tank extracted |
| Tank amplitude, least | at least 0.35 V | 0.414 V | ss_hot | 0.400 V | met, tank extracted |
| Tank amplitude, greatest | at most 0.9 V | 0.863 V | ff_cold | 0.867 V | met, tank extracted |
| Tank amplitude, 10 mismatch samples | 0.35 to 0.9 V | 0.665 to 0.705 V | tt | 0.664 to 0.704 V | met, tank extracted |
| Start-up to 90% of settled amplitude | at most 150 ns | 46.2 ns | ss_hot | 46.2 ns | met, tank extracted |
| Supply pushing, worst local slope, 1.08 to 1.32 V | at most 120 MHz/V | 86.6 MHz/V | tt | 79.3 MHz/V | met, tank extracted |
| Test-mode count error, counter in d_cosim | at most 1 count | 0.82 | tt | 0.52 | met, tank extracted |
| Total power, code 7 | at most 10.5 mW | 8.89 mW | tt | 8.89 mW | met, tank extracted |
| Tank frequency over DIV frequency | 15.99 to 16.01 | 16.000 | every corner | 16.000 | met, tank extracted |
| Model against transistors, 8 codes at 0.6 V | at most 1% | 0.092% | ss_hot | 0.112% | met, model against transistors with the tank extracted |
| Counter bench around the model, failed checks | 0 | 0 of 32 | Icarus | 0 | met |
| Counter outputs unknown after reset | 0 | 0 | Icarus | 0 | met |
| Routed counter, setup slack at slow and fast, 5% derate | at least 0 ns | 3.72 ns | slow | 3.72 ns | met |
| Routed counter, hold slack at slow and fast, 5% derate | at least 0 ns | 0.12 ns | fast | 0.12 ns | met |
| Routed counter, routing and DRC violations | 0 | 0 | | 0 | met |
| Phase noise at 1 MHz (stretch, estimate from .noise) | at most -110 dBc/Hz | -116.4 dBc/Hz | tt | -116.5 dBc/Hz | met, tank extracted |

The frequencies fell by 0.04 to 0.55% with the new start, most in mid-band (code 4 at 0.6 V, tt: 2395.2 to 2385.6 MHz), because the one-shot now clamps the varactor gates while the swing grows. The least amplitude rose by 3.4% because at ss_hot the amplitude still rings 10 ns after the clamps open, so it is read about 2.7% above the level it settles to. The count error moved because the tank at tt now reads 0.35% lower against an integer count. `doc/ci-budget.md` gives each change, the halving check of the new method and the tolerances that later runs are held to.

Own rows met in the same run: the model's error at 0.4 V (0.136% or less) and at tt alone (0.023%, the row that the planted bank fault fails), the committed model parameters against a fresh tt fit (0% difference), the dead tank (count 0, PASS 0, every corner), the stale test after a good one (count 0, PASS 0), the still dividers (no edge at every corner and in 10 mismatch samples at ss_cold), the DIV duty cycle (49.3 to 49.8%), the amplitude output (rise 59.9 mV or more, slope 0.34 V/V or more), the varactor (every 0.1 V step rising, C-V minimum at VCTRL 0.1 V or lower), VB 50 ns after a second enable (-5.6 to +2.9 mV), the inductor (Q 9.994, self-resonance 19.7 GHz) and the drawn tank (`signoff/bt_tank.toml`: no DRC error, LVS match, code-0 capacitance rows, layout fault caught). The crossings (`signoff/crossings.toml`) met their band edges (lowest edge 2316.5 MHz at ss_fast_passives) and divide ratio. The planted faults were each caught: the tail ratio slip by power (18.5 mW), the bank unit on the wrong bit line by the model at tt (2.60%), the counter window one cycle long by the counter bench (24 failed checks) and the missing bank feed via by LVS. Rows that miss are listed with their figures in `signoff/pending`: the core tail headroom at ss_cold (0.1107 V against 0.1 V, and 25 mV below saturation), the varactor gates 50 ns after enable (up to +57.3 mV at ss_cold against 10 mV) and VB 50 ns after the first enable at ff_cold (-18.4 mV). The last was met before only because gear at 5 ps had not converged on it (see the enable note). The notes in `doc/` give their causes and the attempts made.

That CI check passed (berg_tank SIGNOFF OPEN with every miss listed, bt_tank and crossings SIGNOFF PASS, 87 script tests) in 25 min 10 s on eight cores and took 142.8 core-minutes of CPU, against a budget of 150 and 345 before (`doc/ci-budget.md`). `.ci/run` prints both. A second clean-clone run, of commit d1506ee, where only comments, notes and the log's `-v` had changed, gave the same figures in every row in 24 min 02 s and 137.8 core-minutes, and its log prints each fault's catch. A third, of commit 1eb0137, gave them again in 25 min 25 s and 146.9 core-minutes, so the run keeps 3 to 12 core-minutes of the budget. Run times of each bench and planted fault in the same run (runs, their sum and the longest, in minutes). Each run is one thread, so its run time is its CPU time while the runs do not outnumber the cores. The sum is a little above GNU time's total because the three configurations run side by side, and builds, extraction, DRC, LVS and the Tcl tests are in the total only:

| Configuration and bench | Runs | Minutes | Longest run (min) |
|---|---|---|---|
| berg_tank band | 5 | 42.2 | 9.9 (ss_cold) |
| berg_tank model | 5 | 32.6 | 7.5 (ss_cold) |
| berg_tank enable | 5 | 14.3 | 3.3 (ss_cold) |
| berg_tank testmode | 2 | 14.2 | 7.4 (ss_cold) |
| berg_tank amplitude | 10 | 7.7 | 1.1 (tt_sample_2) |
| berg_tank fault bank_unit_bit_slip | 1 | 6.6 | 6.6 |
| berg_tank main | 5 | 6.0 | 1.5 (ff_cold) |
| berg_tank startup | 5 | 4.8 | 1.2 (ss_cold) |
| crossings edges | 4 | 4.5 | 1.3 (ss_cold_high_supply) |
| berg_tank pushing | 1 | 3.0 | 3.0 (tt) |
| berg_tank varactor | 5 | 2.9 | 0.6 (ss_cold) |
| berg_tank flow | 1 | 2.0 | 2.0 (tt) |
| berg_tank deadtank | 5 | 1.9 | 0.4 (ff_cold) |
| crossings main | 1 | 1.5 | 1.5 (ss_fast_passives) |
| berg_tank ampout | 5 | 1.2 | 0.2 (ss_cold) |
| berg_tank phasenoise | 1 | 0.9 | 0.9 (tt) |
| berg_tank divdead | 15 | 0.8 | 0.1 (ff_cold) |
| berg_tank fault tail_ratio_slip | 1 | 0.8 | 0.8 |
| berg_tank power | 1 | 0.5 | 0.5 (tt) |
| bt_tank fault bank_feed_via | 1 | 0.2 | 0.2 |
| bt_tank tank_cap | 4 | 0.1 | 0.0 (ff_hot) |
| berg_tank headroom | 1 | 0.1 | 0.1 (ss_cold) |
| berg_tank inductor | 5 | 0.0 | 0.0 (ss_cold) |
| berg_tank fault counter_window_slip | 1 | 0.0 | 0.0 |
| berg_tank counter | 1 | 0.0 | 0.0 (tt) |
| all | 91 | 148.7 | |

## Commands

```
make               # builds the counter's d_cosim library and the tank netlist, runs the typical main bench
make test          # script tests, then signoff run on each configuration in signoff/, then the pending list
make layout        # draws the tank cell into build/layout/ (Magic, the kit's generators)
make extract       # Magic's extraction of the tank with its fingers merged, build/tank/bt_tank.spice
make crossings     # edges, main, start-up and varactor benches at the four crossings, outside CI
make enable-drift  # tank frequency, VB and the gates 0.2, 1 and 3 us after EN at tt, ss_cold, ff_hot and ff_cold, outside CI
make kvco          # Kvco at DC and 30 ns after a VCTRL step at tt, outside CI
make flow          # the counter through the kit's stock OpenROAD flow, timed at slow and fast
make plots PLOT_NAME="..."   # the datasheet's plots from a run of berg_tank (gnuplot)
tclsh scripts/run_times.tcl build/signoff/berg_tank build/signoff/crossings build/signoff/bt_tank
                   # run time of each bench and planted fault of the last signoff runs
```

`signoff` is the project's sign-off tool and must be installed (`signoff help`). It runs the benches at every corner, holds each figure to the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which `make test` prints. The tools used besides it are ngspice 45 with the kit's OSDI models, Verilator (through `ngspice vlnggen`), Icarus Verilog 13 (the model and the counter bench), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the counter's flow), Magic with the kit's generators, KLayout's Python module and Tcl 8.6, with the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also needs gnuplot (Debian's gnuplot-nox), which CI does not use. `.ci/run` needs GNU time (Debian's time) and prints the run's duration and CPU time.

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

circuits/ holds one subcircuit a cell, benches/ one ngspice deck a bench and the Icarus benches of the model and the counter, layout/ the tank cell's Magic script and its extraction configuration, rtl/ the counter and its d_cosim wrapper, model/ the real-number model and its typical parameters, flow/ the counter's OpenROAD configuration, constraints and script, scripts/ the Tcl measurements, the model fit and bench, the counter bench, the finger merge, the datasheet's table and plots and the run-time table, tests/ their tests, cases and the planted faults, signoff/ the configurations, the locked limits copy and the pending list, sweeps/ the runs outside CI, and doc/ the datasheet, the design review, the CI budget, the model, flow, layout, crossing and enable notes and the notes on design failures.
