# Real-number model of the VCO

`model/bt_vco.sv` models the VCO with its divide-by-16 and test clock gate for Icarus (`-g2012`). The tank frequency follows the inductor and a tuned capacitance:

f = 1 / (2 pi sqrt(L C)), with C = c_fixed + code c_unit + c_var tanh((VCTRL - v_centre) / v_width)

The bank code is B2..B0 as an integer. Amplitude, start-up delay and supply current are a base value at code 0 plus a step per code. DIV toggles every 8 tank periods once the start-up delay after EN has passed, and DIVG is DIV through a latch that is open while DIV is low, as in the kit's clock gate. The model reads its 13 parameters from a file of `name value` lines (`model/bt_vco_tt.params` by default, or `+bt_vco_params=FILE`).

| Parameter | Unit | Meaning |
|---|---|---|
| l_tank | H | tank inductance, held at 2 nH |
| c_fixed | F | capacitance at code 0 without the varactor term |
| c_unit | F | capacitance of one bank step |
| c_var, v_centre, v_width | F, V, V | varactor tanh |
| amp_base, amp_step | V | differential peak amplitude |
| t_start_base, t_start_step | ns | EN to 90% of the amplitude, from a 1 mV start |
| i_base, i_step | A | VDD pin current, enabled |
| i_off | A | VDD pin current with EN low |

## Fit

`scripts/model_fit.tcl` takes a table of transistor runs, one line a run with a header line `# code vctrl freq_mhz amp_v idd_ma start_ns`, and writes the parameter file:

```
tclsh scripts/model_fit.tcl TABLE PARAMS -off-current AMPS [-run TEXT]
```

Only codes 0 and 7 are fitted, each at five controls or more with one of them at 0.6 V. Rows of codes 1 to 6 are read and checked, then ignored, because the model must predict those codes. The five capacitance parameters are fitted together by least squares on the relative capacitance error, which is twice the relative frequency error. The start is the best point of a grid over the centre and width, with the three linear parameters solved exactly at each point, and Levenberg-Marquardt then refines all five.

L is held at 2 nH. The fit only sees the product L C, so a different L would scale every capacitance by the same factor and give the same frequencies.

Amplitude, current and start-up time are taken at 0.6 V: the base is the code 0 value and the step is a seventh of the difference to code 7. The current with EN low is passed in on the command line.

The script exits non-zero with a message and writes no file for a missing table, a header or line it cannot parse, a value that is not a finite number, a dead row (zero frequency or amplitude), a duplicated control, fewer than five controls at code 0 or 7, no row at 0.6 V, or a fit that does not converge. A straight C-V line is such a fit, because its tanh width grows without bound.

Five controls are needed because three leave the tanh underdetermined. `tests/cases/model_tanh_steep.txt` and `model_tanh_broad.txt` are two curves through the same points at 0.2, 0.6 and 1.0 V whose Kvco at 0.6 V differs by a factor of 2 (-615 and -307 MHz/V at code 0), and `tests/test_model_fit.tcl` checks that the fit recovers each within 0.5%. It also checks the row order, the codes that are ignored and every failure above.

## Bench

The `model` bench of `signoff/berg_tank.toml` runs `scripts/model_bench.tcl` once a corner. It writes two decks into the run folder, which include the corner's header and the bench's cells (the extracted tank and the other blocks' schematics). `model_analog.sp` simulates `bt_vco_analog` from `benches/bt_vco_analog.spice`, the top that the band bench uses, and `model_whole.sp` the whole `bt_vco` for the supply current. The frequency runs use the circuit, loads and method of the band bench, so that the model predicts what the band bench reads:

- operating points with EN high (for VB's offset from vb_raw) and with EN low, then a 1 mV differential start about the latter's common mode, with EN rising at 1 ns
- transient at a 10 ps ceiling (trap), which pauses when the one-shot ends and stops 9.5 ns later
- frequency from 10 rising zero crossings from 4 ns after the one-shot ends, and amplitude as half the peak-to-peak differential voltage over the same read, read again in 10 ns steps where it still moves, as in the band bench

Each run also gives the gates' mean less VB's DC level (`model_gates.txt`). The runs are codes 0 and 7 at 0.2, 0.4, 0.6, 0.8 and 1.0 V, codes 1 to 6 at 0.6 V and code 3 at 0.4 V, 17 in all (`model_runs.txt`). At codes 0 and 7 at 0.6 V the run also gives the start-up time, from EN to the first crossing of 90% of the settled amplitude. The table's start-up column holds "-" for the other runs.

The buffer, divider and rectifier biases take about 100 ns to settle after EN, so the current that the fit takes comes from two more runs of the whole circuit at codes 0 and 7 at 0.6 V, started from the operating point with EN high, where the biases have settled, and read from 50 to 60 ns (the VDD pin current, a zero-volt source in the supply line, IREF excluded). Without the kick the tank swings well before 50 ns at every corner, and the bench stops if it does not. These currents replace the analog top's current over the read in the table that the fit reads (`model_fit_runs.txt`). A 5 ns run of the whole circuit with EN low gives i_off. The analog top's 17 runs go in one ngspice process and the whole circuit's three in a second.

The bench then fits, compiles `benches/model_tb.sv` with the model in Icarus, and reads the model's DIV period (20 periods after two skipped) at all eight codes at 0.6 V and at codes 0, 3 and 7 at 0.4 V. The model's frequency is 16 over that period, so the divider is part of what is compared. Any failed simulation, fit or Icarus run, a dead tank, or a line that cannot be parsed stops the bench with no figure.

| Figure | Meaning | Row |
|---|---|---|
| freq_error_pct | worst magnitude of the model's frequency error over the eight codes at 0.6 V | model_agreement, at most 1% |
| freq_error_04_pct | worst magnitude over codes 0, 3 and 7 at 0.4 V | model_error_04, at most 1% |
| fit_error_max_pct | worst frequency error of the fit at its own 10 points | none |
| amp_min_v, amp_max_v | least and greatest amplitude over the 17 runs | amplitude_min_model_runs and amplitude_max_model_runs, 0.35 to 0.9 V |
| gate_offset_min_mv, gate_offset_max_mv | least and greatest gates' mean less VB's DC level over the 17 reads | none |
| params_freq_drift_pct | at tt only, the largest difference in model frequency at the 11 compared points between `model/bt_vco_tt.params` and this run's fit (also `params_amp_drift_pct` and `params_current_drift_pct`) | model_params_current, at most 0.1% |

Per-point figures (`f_transistor_code3_v06_mhz`, `f_model_code3_v06_mhz`, `error_code3_v06_pct` and so on) are printed for the record.

## Results

At tt (`signoff sim signoff/berg_tank.toml model --corner tt --out build/signoff/model_tt`, commit 7cf76a6), transistors with the extracted tank, the model in Icarus:

| Code | VCTRL (V) | Transistors (MHz) | Model (MHz) | Error (%) |
|---|---|---|---|---|
| 0 | 0.6 | 2681.67 | 2681.24 | -0.016 |
| 1 | 0.6 | 2600.67 | 2600.36 | -0.012 |
| 2 | 0.6 | 2526.49 | 2526.38 | -0.004 |
| 3 | 0.6 | 2458.30 | 2458.37 | +0.003 |
| 4 | 0.6 | 2395.18 | 2395.58 | +0.017 |
| 5 | 0.6 | 2337.30 | 2337.36 | +0.003 |
| 6 | 0.6 | 2283.37 | 2283.20 | -0.008 |
| 7 | 0.6 | 2232.98 | 2232.63 | -0.016 |
| 0 | 0.4 | 2745.80 | 2746.29 | +0.018 |
| 3 | 0.4 | 2507.65 | 2508.22 | +0.023 |
| 7 | 0.4 | 2269.92 | 2269.77 | -0.007 |

These and the two tables below were read before the runs started from EN low, see Start from EN low below. freq_error_pct is 0.017% and freq_error_04_pct 0.023%, and the fit's worst error at its own points is 0.045%. The fitted tank is c_fixed 1.715 pF, c_unit 0.1113 pF and a tanh of 0.0987 pF centred at 0.486 V with a width of 0.224 V, which gives a Kvco at 0.6 V of -262 MHz/V at code 0 and -151 MHz/V at code 7. The amplitude is 0.678 V at code 0 and 0.690 V at code 7, the VDD pin current 6.35 and 7.28 mA, and the current with EN low 4.4 uA. The run took 9.2 min on one core.

The start-up runs from EN were added after the runs above. At tt (same command, commit de5cd24) the frequency figures were unchanged and the start-up time was 34.5 ns at code 0 and 34.4 ns at code 7, close to the startup bench's figure, because the gate clamp sets it. The run took 10.9 min on one core. `model/bt_vco_tt.params` is the parameter file of that run.

Every corner of the rows has been run, one bench at one corner (`signoff sim signoff/berg_tank.toml model --corner CORNER --out build/signoff/model_CORNER`). tt is the run above, ss_cold and ff_hot ran alone at commit b1ed9db, and ss_hot and ff_cold ran side by side at commit 8c253f3.

| Corner | freq_error_pct | freq_error_04_pct | fit_error_max_pct | Worst point | Run time (min) |
|---|---|---|---|---|---|
| tt | 0.017 | 0.023 | 0.045 | code 3 at 0.4 V | 9.2 |
| ss_cold | 0.091 | 0.078 | 0.087 | code 1 at 0.6 V | 10.1 |
| ff_hot | 0.052 | 0.028 | 0.039 | code 4 at 0.6 V | 8.7 |
| ss_hot | 0.112 | 0.046 | 0.120 | code 7 at 0.6 V | 8.3 |
| ff_cold | 0.057 | 0.083 | 0.059 | code 3 at 0.4 V | 10.4 |

Both rows hold at every corner with a margin of about nine times. The fit's own error at codes 0 and 7 is of the same size as the error at the predicted codes, so the tanh shape, not the bank's linearity, sets the agreement.

## Start from EN low

Since the frequency benches start as the product does, the model is fitted to that state. At tt (`signoff sim` of the model bench, commit 0f4d3af with local changes that touch no file the bench reads, trap at 10 ps) the frequencies at the 11 compared points fell by 0.33% (code 7 at 0.6 V) to 0.55% (code 0 at 0.4 V) against the first table above (gear at 5 ps from the EN-high operating point), freq_error_pct was 0.024% and freq_error_04_pct 0.024%, and the fit's own worst error 0.030%. The fitted tank is c_fixed 1.719 pF, c_unit 0.1113 pF and a tanh of 0.0961 pF centred at 0.446 V with a width of 0.209 V. The amplitude is 0.672 V at code 0 and 0.687 V at code 7, the current 6.35 and 7.29 mA, and the start-up time 34.5 and 34.4 ns. The gates sat -3.5 to +22.6 mV from VB's DC level at the reads. The run took 7.4 min of CPU. `model/bt_vco_tt.params` is its parameter file, and the counter bench passed on it (0 failures, 0 unknown outputs).

The same bench at half the step (trap at 5 ps) gave freq_error_pct 0.034%, and with gear at 5 ps 0.023% (`doc/ci-budget.md`).

## Revised varactor clamps

With the gate clamps behind their rppd and the new precharge, the model frequencies of the former fit lay up to 0.212% from a fresh fit at tt, against the 0.1% of its row, so the file was refitted. The fit at tt (`signoff sim signoff/berg_tank.toml model --corner tt`, commit dbabcaf) is c_fixed 1.718 pF, c_unit 0.1114 pF and a tanh of 0.0958 pF centred at 0.425 V with a width of 0.211 V, with freq_error_pct 0.034% and freq_error_04_pct 0.017%. Start-up in the fit fell from 34.5 to 9.8 ns at code 0 and 13.2 ns at code 7, because the tank now reaches 90% of its amplitude while the clamps are still on, and the current with EN low is 4.38 uA.

## Committed parameters

The counter bench runs the model on `model/bt_vco_tt.params`. At tt the model bench also runs the model on that file and prints the largest difference from its own fresh fit at the 11 compared points, which the own row `model_params_current` holds to 0.1% in frequency. A change to the tank that moves the fit therefore fails CI until the file is refitted. We chose a row printed by the bench over a rebuilt view, because the fit's file carries the commit it was run on and can't be equal byte for byte. Before the refit the row read 0.549% (frequency), 0.93% (amplitude) and 0.04% (current).

## Limits of the model

- The frequency is what the band bench reads 4 ns after the one-shot ends, so the model carries that bench's reading: trap at 10 ps reads about 0.13% low, and the varactor gates are still relaxing from the clamps' release at the read.
- Amplitude, current and start-up time are straight lines in the code through codes 0 and 7 at 0.6 V. The control's effect on them is not modelled.

## Planted fault

`tests/faults/bank_unit_bit_slip.patch` switches the last B2 unit from the B1 line, in `circuits/bt_bank.spice` and `layout/bt_tank.tcl` alike. B2 then switches three units and B1 three, while codes 0 and 7 keep their capacitance, so the fit is unchanged and codes 2 to 5 move by one unit. The fault's first form changed the layout alone, and `make extract` then refused it at LVS, so the row was never reached. With both views changed LVS matches and the fault reaches the model rows.

The fault now fails `model_agreement_tt`, an own row with the same 1% limit at tt alone, so signoff reruns the model bench at one corner and not five. In a scratch copy of commit 6789c07 with the patch applied (`patch -p1 --batch --forward`, `make extract`, then `signoff sim signoff/berg_tank.toml model --corner tt`), freq_error_pct was 2.61% and freq_error_04_pct 2.55%. Codes 2 to 5 at 0.6 V were off by 2.3 to 2.6%, and codes 0, 1, 6 and 7 stayed within 0.02%.
