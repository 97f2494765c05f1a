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
                   |      ^                   +---------------+
                   |      +---- bt_kick (start-up kick from EN)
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

Figures from the clean-clone CI run of commit b1c1358 (`bash .ci/run` on a fresh clone, empty HOME, 2026-12-26), which passed: berg_tank SIGNOFF OPEN with only `signoff/pending` open, bt_tank SIGNOFF PASS and crossings SIGNOFF PASS, in 34 min 55 s and 206.7 core-minutes. The bias-and-block benches (varactor, amplitude output, still dividers) ran in the same run. Every bench of `signoff/berg_tank.toml` simulates the whole circuit, or the block named, with the tank cell (core, bank and varactors) from its extraction (Magic's netlist with its fingers merged, see the layout note) and every other block as a schematic with estimated wire loads. signoff's own table says "on the schematic" for this kind of configuration; the tank in these runs is the extracted one. Five corners run: tt, ss_cold, ff_hot, ss_hot and ff_cold. The frequency benches (band, model, pushing, test mode, the crossings' edges) start as the product does, from the operating point with EN low and EN rising at 1 ns, and read 10 periods from 10 ns after the enable one-shot ends, with trap at a 10 ps ceiling (`doc/ci-budget.md`). The before column is the signoff run of commit 98be7ee, after the varactor clamps and the VB precharge were revised and before the start-up kick (`doc/late-start.md`). The datasheet (`doc/datasheet.md`) gives the least, typical and greatest figures of the same run.

| Row | Limit | Worst | Where | Before | Status |
|---|---|---|---|---|---|
| Lowest frequency reached | at most 2360 MHz | 2251.4 MHz | ff_hot | 2255.5 MHz | met, tank extracted |
| Highest frequency reached | at least 2523.5 MHz | 2726.0 MHz | ss_hot | 2733.8 MHz | met, tank extracted |
| Uncovered part of 2360 to 2523.5 MHz | 0 MHz | 0 MHz | every corner | 0 MHz | met, tank extracted |
| Tank amplitude, least | at least 0.35 V | 0.400 V | ss_hot | 0.404 V | met, tank extracted |
| Tank amplitude, greatest | at most 0.9 V | 0.861 V | ff_cold | 0.863 V | met, tank extracted |
| Tank amplitude, 10 mismatch samples | 0.35 to 0.9 V | 0.663 to 0.709 V | tt | 0.657 to 0.714 V | met, tank extracted |
| Start-up to 90% of settled amplitude | at most 150 ns | 22.9 ns | ss_hot | 27.1 ns | met, tank extracted |
| Supply pushing, worst local slope, 1.08 to 1.32 V | at most 120 MHz/V | 77.2 MHz/V | tt | 78.3 MHz/V | met, tank extracted |
| Test-mode count error, counter in d_cosim | at most 1 count | 0.72 | tt | 0.79 | met at tt and ss_cold (0.21), tank extracted |
| Total power, code 7 | at most 10.5 mW | 8.89 mW | tt | 8.89 mW | met, tank extracted |
| Tank frequency over DIV frequency, main bench from EN low | 15.99 to 16.01 | 15.999 | ss_cold | 15.9987 | met at every corner, tank extracted |
| Model against transistors, 8 codes at 0.6 V | at most 1% | 0.060% | ss_hot | 0.063% | met at every corner, model against transistors with the tank extracted |
| Counter bench around the model, failed checks | 0 | 0 | Icarus | 0 | met |
| Counter outputs unknown after reset | 0 | 0 | Icarus | 0 | met |
| Routed counter, setup slack at slow and fast, 5% derate | at least 0 ns | 3.72 ns | slow | 3.72 ns | met |
| Routed counter, hold slack at slow and fast, 5% derate | at least 0 ns | 0.12 ns | fast | 0.12 ns | met |
| Routed counter, routing and DRC violations | 0 | 0 | | 0 | met |
| Phase noise at 1 MHz (stretch, estimate from .noise) | at most -110 dBc/Hz | -116.5 dBc/Hz | tt | -116.5 dBc/Hz | met, tank extracted |

The start-up kick moved these figures:
- The four kick and dummy capacitors add about 5 fF to the differential tank, so the band edges fell by 0.18% (2255.5 to 2251.4 MHz at ff_hot) and 0.29% (2733.8 to 2726.0 MHz at ss_hot), and the model was refitted (`model/bt_vco_tt.params`). The lowest edge at the crossings is 2312.1 MHz (ss_fast_passives, 2316.4 before), still under 2360.
- The least amplitude fell from 0.404 to 0.400 V (ss_hot, code 7 at 1.0 V), with the frequency. The greatest amplitude, at ff_cold, the thinnest margin of the specification's rows, is 0.861 V against 0.863 V before (4.4% below 0.9 V).
- Start-up at ss_hot fell from 27.1 to 22.9 ns. At the other corners the bench's 1 mV start has not died when the kick comes at code 4, and the figures moved by 0.3 ns or less. Without the kick (`startup_free`, as when EN is high while the supply ramps) start-up is 8.3 to 27.1 ns, as before.
- The varactor gates at the band's read now lie within -3.6 to +8.2 mV of their settled level at ss_cold and -2.6 to +6.9 mV at ss_hot, against up to +11.5 and +14.0 mV before. After the second enable they read +8.3 mV at ss_hot (+33.5 before) and +14.9 mV at ss_cold (+22.4).
- Pushing moved from 78.3 to 77.2 MHz/V, the count error from 0.79 to 0.72 (tt) and from 0.27 to 0.21 (ss_cold), and the phase-noise estimate from -116.49 to -116.51 dBc/Hz. Power is unchanged at 8.89 mW.

Own rows met in the same run: start-up without the kick (27.1 ns at worst), the model's error at 0.4 V (0.073% or less at every corner) and at tt alone (0.030%, the row that the planted bank fault fails), the committed model parameters against a fresh tt fit (0% difference), the dead tank (count 0, PASS 0 at every corner), the stale test after a good one (count 0, PASS 0 at tt and ss_cold), the still dividers (no edge at every corner and in 10 mismatch samples at ss_cold), the amplitude output (rise 59.9 mV or more, slope 0.34 V/V or more), the varactor (every 0.1 V step rising, C-V minimum at VCTRL 0.1 V or lower), the varactor gates 50 ns after the first enable (-9.1 to +7.2 mV) and VB 50 ns after both enables (-9.0 to -0.3 mV), the inductor (Q 9.994, self-resonance 19.7 GHz) and the drawn tank (`signoff/bt_tank.toml`, SIGNOFF PASS: no DRC error, LVS match, code-0 capacitance rows, layout fault caught). The planted faults were each caught: the tail ratio slip by power (18.54 mW), the bank unit on the wrong bit line by the model at tt (2.60%), the counter window one cycle long by the counter bench (24 failed checks), and the missing bank feed via by LVS. The crossings' configuration met its band edges and divide ratio.

Rows that miss are listed with their figures in `signoff/pending`: the core tail headroom at ss_cold (0.1107 V against 0.1 V, and 25 mV below saturation), which carries `out_of_reach` with its four recorded attempts because the two headroom rows exclude each other with a code-switched tail, and the varactor gates 50 ns after the second enable at ss_cold (+14.9 mV) and ff_hot (-13.1 mV), with its attempts in `doc/enable-settling.md`. The notes in `doc/` give their causes.

`make enable-drift` (commit 365b5b4, outside CI) puts the band's read within 0.1% of the tank frequency 3 us after EN at tt, ss_cold, ff_hot and ff_cold (-0.030% to -0.076%, see the enable note).

CI's budget is 150 core-minutes, and this run took 206.7, so the budget is not met. The benches add up to 218.1 core-minutes here (`scripts/run_times.tcl`), against 148.7 in the CI run of commit 2e49131 on the machine that set the budget. Benches that did not change ran 1.4 to 1.5 times as long here (band 62.2 against 42.2 core-minutes, model 46.0 against 32.6). The rest is the start-up bench without the kick (7.1 here) and the main bench's start from EN low (10.4 against 6.0). A second clean-clone run, of commit 3dfbdb4 (documents, plots and two comments changed), gave the same figures in every row and took 39 min 23 s and 235.0 core-minutes, so the same work varies by 14% from run to run here. Even on the earlier machine the work would now take about 155 core-minutes, so a saving is needed before the next bench. The run times below are those of this run.

| Configuration and bench | Runs | Minutes | Longest run (min) |
|---|---|---|---|
| berg_tank band | 5 | 62.2 | 15.2 (ss_cold) |
| berg_tank model | 5 | 46.0 | 10.4 (ss_cold) |
| berg_tank testmode | 2 | 19.0 | 9.8 (ss_cold) |
| berg_tank enable | 5 | 15.5 | 3.4 (ss_cold) |
| berg_tank amplitude | 10 | 11.7 | 2.1 (tt_sample_1) |
| berg_tank main | 5 | 10.4 | 2.7 (ff_cold) |
| berg_tank fault bank_unit_bit_slip | 1 | 8.5 | 8.5 |
| crossings edges | 4 | 8.3 | 2.3 (ff_slow_passives) |
| berg_tank startup_free | 5 | 7.1 | 1.7 (ss_cold) |
| berg_tank startup | 5 | 7.0 | 1.7 (ss_cold) |
| berg_tank pushing | 1 | 4.2 | 4.2 (tt) |
| berg_tank varactor | 5 | 3.8 | 0.8 (ss_cold) |
| crossings main | 1 | 3.1 | 3.1 (ss_fast_passives) |
| berg_tank deadtank | 5 | 2.7 | 0.6 (ss_cold) |
| berg_tank flow | 1 | 2.5 | 2.5 (tt) |
| berg_tank ampout | 5 | 1.6 | 0.3 (ff_cold) |
| berg_tank phasenoise | 1 | 1.3 | 1.3 (tt) |
| berg_tank fault tail_ratio_slip | 1 | 1.0 | 1.0 |
| berg_tank divdead | 15 | 1.0 | 0.1 (ss_cold_sample_2) |
| berg_tank power | 1 | 0.7 | 0.7 (tt) |
| bt_tank fault bank_feed_via | 1 | 0.2 | 0.2 |
| bt_tank tank_cap | 4 | 0.1 | 0.0 (ss_cold) |
| berg_tank headroom | 1 | 0.1 | 0.1 (ss_cold) |
| berg_tank inductor | 5 | 0.0 | 0.0 (ss_hot) |
| berg_tank fault counter_window_slip | 1 | 0.0 | 0.0 |
| berg_tank counter | 1 | 0.0 | 0.0 (tt) |
| all | 96 | 218.1 | |

## Commands

```
make               # builds the counter's d_cosim library and the tank netlist, runs the typical main bench
make test          # script tests, then signoff run on each configuration in signoff/, then the pending list
make layout        # draws the tank cell into build/layout/ (Magic, the kit's generators)
make extract       # Magic's extraction of the tank with its fingers merged, build/tank/bt_tank.spice
make crossings     # edges, main, start-up with and without the kick, and varactor benches at the four crossings, outside CI
make enable-drift  # tank frequency, VB and the gates 0.2, 1 and 3 us after EN at tt, ss_cold, ff_hot and ff_cold, outside CI
make kvco          # Kvco at DC and 30 ns after a VCTRL step at tt, outside CI
make flow          # the counter through the kit's stock OpenROAD flow, timed at slow and fast
make plots PLOT_NAME="..."   # the datasheet's plots from a run of berg_tank (gnuplot)
tclsh scripts/run_times.tcl build/signoff/berg_tank build/signoff/crossings build/signoff/bt_tank
                   # run time of each bench and planted fault of the last signoff runs
```

`signoff` is the project's sign-off tool and must be installed (`signoff help`). It runs the benches at every corner, holds each figure to the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which `make test` prints. The tools used besides it are ngspice 45 with the kit's OSDI models, Verilator (through `ngspice vlnggen`), Icarus Verilog 13 (the model and the counter bench), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the counter's flow), Magic with the kit's generators, KLayout's Python module and Tcl 8.6, with the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also needs gnuplot (Debian's gnuplot-nox), which CI does not use. `.ci/run` needs GNU time (Debian's time) and prints the run's duration and CPU time.

The configurations are `signoff/berg_tank.toml` (every locked row and the project's own rows, on the circuit with the drawn tank extracted), `signoff/bt_tank.toml` (the drawn tank alone: DRC, LVS, its capacitance rows and the planted layout fault) and `signoff/crossings.toml` (the band edges and the divide ratio at four crossing corners).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | 100 uA reference current sunk into the IP |
| EN | in | enable, CMOS; low turns every tail and bias off, leaving leakage, the core's well divider and the VB precharge: 2.6 uA at ss_cold, 4.4 uA at tt, 4.8 uA at ss_hot, 5.4 uA at ff_cold and 25.3 uA at ff_hot (model bench, CI run of commit b1c1358) |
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
