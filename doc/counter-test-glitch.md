# Counter: short TEST pulses and the counter bench

The production-test counter (`rtl/bt_counter.sv`) counts DIVG edges over a window of 8 REFCLK cycles (0.2 us at 40 MHz). The window opens once TEST has passed a two-flop synchroniser, and the frame (8 count bits MSB first, then PASS, while SVALID is high) ends 22 REFCLK cycles after the first edge that sees TEST high. DIVG is DIV through the kit's sg13g2_lgcp_1 clock gate, which TEST enables directly. The REFCLK flop `test_sync[1]` holds the whole DIV domain in reset until TEST is synchronised, so a dead DIV cannot leave a stale count.

## What failed

A TEST low pulse shorter than a REFCLK period could frame a wrong count as valid. The gate's latch follows TEST while DIV is low, so the pulse drops every DIVG edge that falls inside it. The synchroniser only sampled TEST on REFCLK edges, and a pulse between two edges never reached `test_sync`. The window went on, and the frame carried the short count with SVALID and PASS as for a good test.

The counter bench below shows it on the previous RTL (commit a762362). Both pulses start 2 ns after a REFCLK edge in the fifth cycle of the window, code 4 at VCTRL 0.6 V:

| TEST low pulse | Count without the pulse | Framed count | PASS |
|---|---|---|---|
| 20 ns | 30 | 27 | 1 |
| 2 ns, over one rising DIV edge | 30 | 29 | 1 |

Note that 29 is still within the window's rounding of the expected 29.96 counts, so a check against the tank frequency alone does not catch the 2 ns case.

## Fix

TEST low now clears both synchroniser flops asynchronously (with RST_N), and only their release is clocked, through the two flops as before. `test_sync[1]` therefore falls as soon as TEST does, which resets the DIV domain at once and the REFCLK sequencer at the next REFCLK edge. A pulse anywhere in a test aborts it, and since TEST is high again, a new test starts and frames a right count. With TEST high and steady at the REFCLK edges the flops see the same values as before, so a normal test keeps its frame timing exactly. TEST falling mid-window or mid-frame now ends the test one REFCLK edge sooner than before.

We reran the transistor benches on the new RTL (commit e066e55, `make cosim`, then `signoff sim` at tt, tank extracted):

| Bench | Figures | Run time |
|---|---|---|
| testmode | tank 2393.7 MHz, expected 29.921, count 30, count error 0.079, PASS 1, first frame from 410.34 ns, stale count 0, stale PASS 0, second frame from 1010.3 ns | 17.6 min (12.8 min CPU) |
| deadtank | count 0, PASS 0, frame from 410.35 to 635.34 ns | 1.2 min |

The count error equals the 0.079 recorded with abstol 1 nA in the stale-test note, and both frames start where the deck's plan puts them (E14 at 410 ns and 1010 ns).

## Counter bench

`tclsh scripts/counter_bench.tcl` compiles `benches/counter_tb.sv` with `model/bt_vco.sv` and the RTL in Icarus (`-g2012`), and runs it twice. The main run reads the model's parameter file (`-params FILE`, by default `model/bt_vco_tt.params`). The overflow run reads `tests/cases/bt_vco_overflow.params`, a 20 fF tank (about 25 GHz, 315 counts). It runs on its own because the model's `+bt_vco_params` applies to every instance. The script then runs the reset test, and prints `failures` and `unknown_outputs`. A compile error, a crash, a missing summary or any line it does not parse makes it exit 1 without figures.

REFCLK is 40 MHz with ramped edges of 0.5 ns through mid-supply. DIVG comes from the model. The tester samples SOUT on the falling REFCLK edge, and a frame is valid when SVALID stays high for exactly nine samples. A count is right when it is the floor or the ceiling of f_tank x 0.2 us / 16, with f_tank read from the model. Before each test the model is stopped with DIV low and enabled 5 ns after a REFCLK edge, so every test of one code and control sees the same DIV phase and gives the same count. The limit cases use the counts of the first two tests for that reason.

| Case | Checks | Expected |
|---|---|---|
| Two frequencies | code 7 and code 0 at 0.6 V, LO 0, HI 255 | counts right, at least 2 apart, PASS 1 |
| Both limits on one count | LO = HI = the code-7 count, then the code-0 count, each code tried | PASS 1 on its own count, 0 on the other |
| LO and HI in both orders | LO < HI spanning both counts, then swapped | PASS 1 for both, then 0 for both |
| One count inside and outside | LO or HI at count - 1 and count + 1, both codes | PASS 1 inside, 0 outside |
| Control ends | code 4 at VCTRL 0.2 and 1.0 V | counts right, PASS 1 |
| TEST falls mid-window | falls in the fourth window cycle | no SVALID |
| TEST falls mid-frame | falls in the fourth frame bit | frame aborted, none valid |
| TEST low pulse, 20 ns and 2 ns | as in the table above | no frame in the test's own slot, or exactly its count; a restarted test's count right |
| Dead DIV after a good test | EN falls with DIV low, then with DIV high (DIVG held high), TEST low and high again without RST_N | no frame, or count 0 and PASS 0 |
| Overflow | 20 fF tank, LO 0, HI 255 | count 255, PASS 0 |
| Frame shape | every frame of the run | none longer than nine bits |

The reset test (`benches/counter_reset_tb.sv`) holds RST_N low with REFCLK, TEST, DIV, LO and HI all unknown, then drives them to their idle levels (low, LO 28, HI 32) and raises RST_N. From then on SOUT and SVALID are sampled at every input and output event, through idle REFCLK cycles and one whole test with DIV running, and each output that is ever X or Z is counted.

The bench was first run with a parameter file of typical figures (`-params build/counter/bt_vco_tt.params` at commit 485b265), before the model fit wrote `model/bt_vco_tt.params`. With the fitted file (`tclsh scripts/counter_bench.tcl` at commit 2c553b0, start-up 34.5 ns from EN) it gave the same result:

| Run | Checks | Failed | Unknown outputs |
|---|---|---|---|
| main | 30 | 0 | |
| overflow | 2 | 0 | |
| reset | | | 0 |

The whole script takes about 0.2 s, and the `counter` bench about 0.9 s through `signoff sim`. The planted fault `tests/faults/counter_window_slip.patch` makes the window nine cycles long, and the bench then reports 24 failed checks. The previous RTL fails the two TEST-pulse checks, as above.
