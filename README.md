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

Figures from `signoff run signoff/berg_tank.toml` at commit 98be7ee (2026-12-26, in the working copy, not a clean clone), with the bias-and-block benches (varactor, amplitude output, still dividers) from `signoff sim` at commit 22fa602 and the drawn tank's configuration from the clean-clone CI run of commit 1c775ae, where `signoff run signoff/bt_tank.toml` gave SIGNOFF PASS. That machine ran about 2.5 times slower than the one that set the benches' time limits (a 50 ns run at tt took 52 s against 19.2 s recorded in the CI budget note), and other runs shared it, so the test-mode, main and dead-tank benches and the model's ss_cold run timed out there; they were run again alone or taken from the CI run named in their rows. Every bench of `signoff/berg_tank.toml` simulates the whole circuit, or the block named, with the tank cell (core, bank and varactors) from its extraction (Magic's netlist with its fingers merged, see the layout note) and every other block as a schematic with estimated wire loads. signoff's own table says "on the schematic" for this kind of configuration; the tank in these runs is the extracted one. Five corners run: tt, ss_cold, ff_hot, ss_hot and ff_cold. The frequency benches (band, model, pushing, test mode, the crossings' edges) start as the product does, from the operating point with EN low and EN rising at 1 ns, and read 10 periods from 10 ns after the enable one-shot ends, with trap at a 10 ps ceiling (`doc/ci-budget.md`). The before column is the CI run of commit 2e49131, whose figures the runs up to commit 8d84f25 repeated, before the varactor clamps and the VB precharge were revised (`doc/enable-settling.md`). The datasheet (`doc/datasheet.md`) gives the least, typical and greatest figures of the same run.

| Row | Limit | Worst | Where | Before | Status |
|---|---|---|---|---|---|
| Lowest frequency reached | at most 2360 MHz | 2255.5 MHz | ff_hot | 2255.3 MHz | met, tank extracted |
| Highest frequency reached | at least 2523.5 MHz | 2733.8 MHz | ss_hot | 2738.7 MHz | met, tank extracted |
| Uncovered part of 2360 to 2523.5 MHz | 0 MHz | 0 MHz | every corner | 0 MHz | met, tank extracted |
| Tank amplitude, least | at least 0.35 V | 0.404 V | ss_hot | 0.414 V | met, tank extracted |
| Tank amplitude, greatest | at most 0.9 V | 0.863 V | ff_cold | 0.863 V | met, tank extracted |
| Tank amplitude, 10 mismatch samples | 0.35 to 0.9 V | 0.657 to 0.714 V | tt | 0.665 to 0.705 V | met, tank extracted |
| Start-up to 90% of settled amplitude | at most 150 ns | 27.1 ns | ss_hot | 46.2 ns | met, tank extracted |
| Supply pushing, worst local slope, 1.08 to 1.32 V | at most 120 MHz/V | 78.3 MHz/V | tt | 86.6 MHz/V | met, tank extracted |
| Test-mode count error, counter in d_cosim | at most 1 count | 0.79 | tt | 0.82 | met at tt and ss_cold (`signoff sim` at commit 5cca6f8), tank extracted |
| Total power, code 7 | at most 10.5 mW | 8.89 mW | tt | 8.89 mW | met, tank extracted |
| Tank frequency over DIV frequency, main bench from EN low | 15.99 to 16.01 | 15.9987 | ss_cold | 16.000 | met at every corner (CI run of commit 1c775ae), tank extracted |
| Model against transistors, 8 codes at 0.6 V | at most 1% | 0.063% | ss_hot | 0.092% | met at every corner (CI run of commit 1c775ae), model against transistors with the tank extracted |
| Counter bench around the model, failed checks | 0 | 0 of 32 | Icarus | 0 | met |
| Counter outputs unknown after reset | 0 | 0 | Icarus | 0 | met |
| Routed counter, setup slack at slow and fast, 5% derate | at least 0 ns | 3.72 ns | slow | 3.72 ns | met |
| Routed counter, hold slack at slow and fast, 5% derate | at least 0 ns | 0.12 ns | fast | 0.12 ns | met |
| Routed counter, routing and DRC violations | 0 | 0 | | 0 | met |
| Phase noise at 1 MHz (stretch, estimate from .noise) | at most -110 dBc/Hz | -116.5 dBc/Hz | tt | -116.4 dBc/Hz | met, tank extracted |

The revision moved these figures:
- The band edges moved by +0.01% (2255.3 to 2255.5 MHz at ff_hot) and -0.18% (2738.7 to 2733.8 MHz at ss_hot). With the gates no longer pumped up by the clamps at the slow corners, the tank there reads lower, and nearer where it settles.
- The least amplitude fell from 0.414 V to 0.404 V (ss_hot). It was read on the ring that followed the clamps' release, about 2.7% above the settled level; the lighter clamp no longer holds the amplitude down, so the read is now within 0.4% of the level 60 ns later. At ss_cold code 7 still fell by 1.2% after the read, so the band bench now reads the amplitude where it has settled.
- The greatest amplitude, at ff_cold, the thinnest margin of the specification's rows, is 0.863 V against 0.863 V before (4.1% below 0.9 V).
- Start-up fell from 46.2 to 27.1 ns at ss_hot (27.6 to 46.2 ns over the corners before, 8.3 to 27.1 ns now), because the 1 kOhm in series with each clamp no longer holds the amplitude near 0.5 V until the one-shot ends.
- Supply pushing fell from 86.6 to 78.3 MHz/V, the count error moved from 0.82 to 0.79 (tt) and from 0.38 to 0.27 (ss_cold), and the model error at 0.6 V from 0.092% to 0.063% at worst over four corners, with the model refitted (`model/bt_vco_tt.params`).
- Power is unchanged at 8.89 mW, and the phase-noise estimate improved from -116.35 to -116.49 dBc/Hz.
- The varactor gates 50 ns after the first enable now read -9.0 to +9.4 mV (+52.6 mV at ss_cold before), and VB -7.9 to -0.4 mV after the first enable (-18.4 mV at ff_cold before) and -8.8 to +1.8 mV after the second.

Own rows met in the same runs: the model's error at 0.4 V (0.073% or less at every corner, CI run of commit 1c775ae) and at tt alone (0.034%, the row that the planted bank fault fails), the committed model parameters against a fresh tt fit (0% difference), the dead tank (count 0, PASS 0 at every corner, `signoff sim` at commit 5cca6f8), the stale test after a good one (count 0, PASS 0 at tt and ss_cold, same runs as the count error), the still dividers (no edge at every corner and in 10 mismatch samples at ss_cold), the amplitude output (rise 59.9 mV or more, slope 0.34 V/V or more), the varactor (every 0.1 V step rising, C-V minimum at VCTRL 0.1 V or lower), the varactor gates 50 ns after the first enable and VB 50 ns after both enables, the inductor (Q 9.994, self-resonance 19.7 GHz) and the drawn tank (`signoff/bt_tank.toml`, SIGNOFF PASS: no DRC error, LVS match, code-0 capacitance rows, layout fault caught). The planted faults were each caught: the tail ratio slip by power (18.5 mW), the bank unit on the wrong bit line by the model at tt (2.61%), the counter window one cycle long by the counter bench, and the missing bank feed via by LVS. `make crossings` met the crossings' band edges (lowest edge 2316.4 MHz at ss_fast_passives) and divide ratio (`doc/crossings.md`).

Rows that miss are listed with their figures in `signoff/pending`: the core tail headroom at ss_cold (0.1107 V against 0.1 V, and 25 mV below saturation), which now carries `out_of_reach` with its four recorded attempts because the two headroom rows exclude each other with a code-switched tail, and the varactor gates 50 ns after the second enable (+33.5 mV at ss_hot, +22.4 mV at ss_cold, -12.2 mV at ff_hot). The notes in `doc/` give their causes and the attempts made.

A clean-clone CI run of commit 1c775ae (`bash .ci/run`, empty HOME) shared the machine with four 3 us drift runs and failed on time-outs (58 min 27 s, 292.5 core-minutes): the band bench at ss_cold and one more corner, six amplitude samples, two start-up runs, pushing, the test-mode runs, one dead-tank run and the crossings' divide ratio did not finish. Every other item passed: bt_tank SIGNOFF PASS, every planted fault caught (tail ratio slip 18.54 mW, bank unit slip 2.61%, counter window slip 24 failed checks, bank feed via by LVS), the main bench at every corner (divide ratio 15.9987 to 16.0000, DIV duty 49.29 to 49.83%), the model at every corner, the enable rows as in the table, and the crossings' band edges (2316.4 MHz lowest). A second, of commit 0ad30e3, ran alone on the same machine and was stopped after 27 minutes, when its band run at ss_cold and its test-mode runs were reaching their time limits at this machine's speed. By then its main bench, now started from EN low and read 100 ns after EN, had read the divide ratio at four corners (15.9987 to 16.0000, DIV duty 49.29 to 49.83%, code 4 at 0.6 V at tt 2383.3 MHz against 2395.1 MHz from the EN-high start). The benches' time-outs are now tripled (commit 6e37717), and no clean-clone run of that commit or a later one was made in this session, so no CI run of the revised design has passed yet. At this machine's speed CI needs about 2.5 times its former 128 to 147 core-minutes (see the CI budget note). The run times below are those of the CI run of commit 2e49131, on the faster machine that set the limits, for comparison.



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
| EN | in | enable, CMOS; low turns every tail and bias off, leaving leakage, the core's well divider and the VB precharge: 2.6 uA at ss_cold, 4.4 uA at tt, 4.8 uA at ss_hot, 5.4 uA at ff_cold and 25.3 uA at ff_hot (model bench, commits 98be7ee and 5cca6f8) |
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
