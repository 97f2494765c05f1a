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

Figures from the clean-clone CI run of commit 332e534 (`bash .ci/run` on a fresh clone, empty HOME, 2026-12-26), which passed: berg_tank SIGNOFF OPEN with only `signoff/pending` open, bt_tank SIGNOFF PASS and crossings SIGNOFF PASS, in 26 min 04 s and 152.0 core-minutes. The bias-and-block benches (varactor, amplitude output, still dividers) ran in the same run. Every bench of `signoff/berg_tank.toml` simulates the tank cell (core, bank and varactors) from its extraction (Magic's netlist with its fingers merged, see the layout note) and every other block as a schematic with estimated wire loads, or the block named. The benches that read the tank, VB and the gates simulate every analog block with the divide-by-4 replaced by its clock pin (`benches/bt_vco_analog.spice`, written by `scripts/bench_tops.tcl`), and those that read DIV, the count or the supply current the whole circuit. signoff's own table says "on the schematic" for this kind of configuration; the tank in these runs is the extracted one. Five corners run: tt, ss_cold, ff_hot, ss_hot and ff_cold. The frequency benches (band, model, pushing, test mode, the crossings' edges) start as the product does, from the operating point with EN low and EN rising at 1 ns, and read 10 periods from 4 ns after the enable one-shot ends, with trap at a 10 ps ceiling (`doc/ci-budget.md`). The before column is the clean-clone CI run of commit b1c1358, with the whole circuit in every bench, the band bench at 0.2, 0.6 and 1.0 V and the read at 10 ns. The datasheet (`doc/datasheet.md`) gives the least, typical and greatest figures of the same run.

| Row | Limit | Worst | Where | Before | Status |
|---|---|---|---|---|---|
| Lowest frequency reached | at most 2360 MHz | 2251.4 MHz | ff_hot | 2251.4 MHz | met, tank extracted |
| Highest frequency reached | at least 2523.5 MHz | 2725.9 MHz | ss_hot | 2726.0 MHz | met, tank extracted |
| Uncovered part of 2360 to 2523.5 MHz | 0 MHz | 0 MHz | every corner | 0 MHz | met, tank extracted |
| Tank amplitude, least | at least 0.35 V | 0.400 V | ss_hot | 0.400 V | met, tank extracted |
| Tank amplitude, greatest | at most 0.9 V | 0.861 V | ff_cold | 0.861 V | met, tank extracted |
| Tank amplitude, 10 mismatch samples | 0.35 to 0.9 V | 0.663 to 0.709 V | tt | 0.663 to 0.709 V | met, tank extracted |
| Start-up to 90% of settled amplitude | at most 150 ns | 22.9 ns | ss_hot | 22.9 ns | met, tank extracted |
| Supply pushing, worst local slope, 1.08 to 1.32 V | at most 120 MHz/V | 77.3 MHz/V | tt | 77.2 MHz/V | met, tank extracted |
| Test-mode count error, counter in d_cosim | at most 1 count | 0.72 | tt | 0.72 | met at tt and ss_cold (0.21), tank extracted |
| Total power, code 7 | at most 10.5 mW | 8.89 mW | tt | 8.89 mW | met, tank extracted |
| Tank frequency over DIV frequency, main bench from EN low | 15.99 to 16.01 | 15.9987 | ss_cold | 15.9987 | met at every corner, tank extracted |
| Model against transistors, 8 codes at 0.6 V | at most 1% | 0.059% | ss_hot | 0.060% | met at every corner, model against transistors with the tank extracted |
| Counter bench around the model, failed checks | 0 | 0 | Icarus | 0 | met |
| Counter outputs unknown after reset | 0 | 0 | Icarus | 0 | met |
| Routed counter, setup slack at slow and fast, 5% derate | at least 0 ns | 3.72 ns | slow | 3.72 ns | met |
| Routed counter, hold slack at slow and fast, 5% derate | at least 0 ns | 0.12 ns | fast | 0.12 ns | met |
| Routed counter, routing and DRC violations | 0 | 0 | | 0 | met |
| Phase noise at 1 MHz (stretch, estimate from .noise) | at most -110 dBc/Hz | -116.5 dBc/Hz | tt | -116.5 dBc/Hz | met, tank extracted |

The bench changes of this run moved these figures:
- The read 4 ns after the one-shot instead of 10 ns moved the band edges by 0.003% or less (2251.4 to 2251.36 MHz at ff_hot, 2726.0 to 2725.95 MHz at ss_hot) and the model's error by about 0.001%. The least amplitude, at ss_hot, reads 0.4004 V against 0.3997 V, and the greatest, at ff_cold, the thinnest margin of the specification's rows, 0.8605 V against 0.8608 V (4.4% below 0.9 V).
- The analog top changes no figure that it was compared on: at tt it read the same frequency and amplitude to 0.003%, and the start-up, enable, mismatch, pushing and crossing rows came out as before (pushing 77.25 against 77.17 MHz/V, with the 4 ns read).
- The amplitude limits now hold over the band bench's 16 runs a corner and over the model bench's 17 (two own rows), which both gave 0.4004 to 0.8605 V. The varactor gates at the reads lie within -3.4 to +8.4 mV of their settled level at ss_cold and -1.9 to +8.1 mV at ss_hot.
- The model's current now comes from the whole circuit started with EN high (6.364 mA at code 0 at tt against 6.361 mA read 80 to 100 ns after EN), and `model/bt_vco_tt.params` was refitted.
- The amplitude and start-up benches now run at reltol 1e-3, as the frequency benches do. The mismatch amplitudes moved by 0.2% or less and the start-up times by 0.2 ns or less.

Own rows met in the same run: start-up without the kick (27.1 ns at worst), the model's error at 0.4 V (0.075% or less at every corner) and at tt alone (0.029%, the row that the planted bank fault fails), the committed model parameters against a fresh tt fit (0% difference), the amplitude over the model bench's runs (0.4004 to 0.8605 V), the dead tank (count 0, PASS 0 at every corner), the stale test after a good one (count 0, PASS 0 at tt and ss_cold), the still dividers (no edge at every corner and in 10 mismatch samples at ss_cold), the amplitude output (rise 59.9 mV or more, slope 0.34 V/V or more), the varactor (every 0.1 V step rising, C-V minimum at VCTRL 0.1 V or lower), the varactor gates 50 ns after the first enable (-9.1 to +7.2 mV) and VB 50 ns after both enables (-9.0 to -0.3 mV), the inductor (Q 9.994, self-resonance 19.7 GHz) and the drawn tank (`signoff/bt_tank.toml`, SIGNOFF PASS: no DRC error, LVS match, code-0 capacitance rows, layout fault caught). The planted faults were each caught: the tail ratio slip by power (18.54 mW), the bank unit on the wrong bit line by the model at tt (2.60%), the counter window one cycle long by the counter bench (24 failed checks), and the missing bank feed via by LVS. The crossings' configuration met its band edges (lowest edge 2312.1 MHz at ss_fast_passives) and divide ratio.

Rows that miss are listed with their figures in `signoff/pending`: the core tail headroom at ss_cold (0.1107 V against 0.1 V, and 25 mV below saturation), which carries `out_of_reach` with its four recorded attempts because the two headroom rows exclude each other with a code-switched tail, and the varactor gates 50 ns after the second enable at ss_cold (+14.9 mV) and ff_hot (-13.1 mV), with its attempts in `doc/enable-settling.md`. The notes in `doc/` give their causes.

`make enable-drift` (commit 365b5b4, outside CI, whole circuit, read at 10 ns) puts the band's read within 0.1% of the tank frequency 3 us after EN at tt, ss_cold, ff_hot and ff_cold (-0.030% to -0.076%, see the enable note).

## CI time

CI's budget is 150 core-minutes, and this run took 152.0, so the budget is not met. Its benches and faults add up to 159.4 core-minutes (`scripts/run_times.tcl`). Four clean-clone runs of this revision's benches gave 173.4 (commit 30a4bd8), 177.3 (b03aa2e), 150.3 (a12388d, comments only after b03aa2e) and 152.0 core-minutes (this run, with the amplitude and start-up benches at reltol 1e-3). The benches that this revision did not change (test mode, main, dead tank, flow, varactor, still dividers, power, amplitude output, the crossings' main and the tail fault) took 59.2, 48.3 and 53.2 core-minutes in the last three, against 45.8 in the CI run of commit b1c1358, so the machine's speed moved by about a quarter within the afternoon. Scaled by those figures to the speed of the run of commit b1c1358, the work that took 207 core-minutes of `.ci/run` then takes 131 to 143 now (the last three runs): the tank benches on the analog top, the band's 0.6 V runs left to the model bench, the 4 ns read, the model's current runs and the looser Newton tolerance of the amplitude and start-up benches (`doc/ci-budget.md`). It still misses the budget when the machine runs slow. A last clean-clone run, of commit 4075e7c (the band bench's transient lengthened, no figure changed), passed with the same figures in 25 min 55 s and 151.1 core-minutes. The run times below are those of the run of commit 332e534.

| Configuration and bench | Runs | Minutes | Longest run (min) |
|---|---|---|---|
| berg_tank model | 5 | 34.4 | 8.7 (ss_cold) |
| berg_tank band | 5 | 28.9 | 7.0 (ss_cold) |
| berg_tank testmode | 2 | 23.7 | 12.4 (ss_cold) |
| berg_tank enable | 5 | 12.0 | 2.6 (ss_hot) |
| berg_tank main | 5 | 11.9 | 2.8 (ff_cold) |
| berg_tank amplitude | 10 | 6.8 | 1.0 (tt_sample_2) |
| berg_tank fault bank_unit_bit_slip | 1 | 6.5 | 6.5 |
| berg_tank startup | 5 | 4.5 | 1.0 (tt) |
| crossings edges | 4 | 4.5 | 1.3 (ss_cold_high_supply) |
| berg_tank varactor | 5 | 4.2 | 0.9 (ss_cold) |
| berg_tank startup_free | 5 | 4.2 | 1.0 (ss_cold) |
| berg_tank pushing | 1 | 3.2 | 3.2 (tt) |
| berg_tank deadtank | 5 | 3.0 | 0.6 (ff_hot) |
| crossings main | 1 | 2.8 | 2.8 (ss_fast_passives) |
| berg_tank flow | 1 | 2.7 | 2.7 (tt) |
| berg_tank ampout | 5 | 1.7 | 0.4 (ff_hot) |
| berg_tank fault tail_ratio_slip | 1 | 1.2 | 1.2 |
| berg_tank divdead | 15 | 1.1 | 0.1 (ss_cold_sample_3) |
| berg_tank power | 1 | 0.9 | 0.9 (tt) |
| berg_tank phasenoise | 1 | 0.8 | 0.8 (tt) |
| bt_tank fault bank_feed_via | 1 | 0.2 | 0.2 |
| bt_tank tank_cap | 4 | 0.1 | 0.1 (tt) |
| berg_tank headroom | 1 | 0.1 | 0.1 (ss_cold) |
| berg_tank inductor | 5 | 0.0 | 0.0 (ff_hot) |
| berg_tank fault counter_window_slip | 1 | 0.0 | 0.0 |
| berg_tank counter | 1 | 0.0 | 0.0 (tt) |
| all | 96 | 159.4 | |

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
tclsh scripts/bench_tops.tcl   # writes the tank benches' tops, benches/bt_vco_analog.spice, from circuits/bt_vco.spice
```

`signoff` is the project's sign-off tool and must be installed (`signoff help`). It runs the benches at every corner, holds each figure to the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which `make test` prints. The tools used besides it are ngspice 45 with the kit's OSDI models, Verilator (through `ngspice vlnggen`), Icarus Verilog 13 (the model and the counter bench), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the counter's flow), Magic with the kit's generators, KLayout's Python module and Tcl 8.6, with the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also needs gnuplot (Debian's gnuplot-nox), which CI does not use. `.ci/run` needs GNU time (Debian's time) and prints the run's duration and CPU time.

The configurations are `signoff/berg_tank.toml` (every locked row and the project's own rows, on the circuit with the drawn tank extracted), `signoff/bt_tank.toml` (the drawn tank alone: DRC, LVS, its capacitance rows and the planted layout fault) and `signoff/crossings.toml` (the band edges and the divide ratio at four crossing corners).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | 100 uA reference current sunk into the IP |
| EN | in | enable, CMOS; low turns every tail and bias off, leaving leakage, the core's well divider and the VB precharge: 2.6 uA at ss_cold, 4.4 uA at tt, 4.8 uA at ss_hot, 5.4 uA at ff_cold and 25.3 uA at ff_hot (model bench, CI run of commit 332e534) |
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
