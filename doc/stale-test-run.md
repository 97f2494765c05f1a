# Stale-test run stopped before its second frame

The stale test is the second frame of the test-mode run. One test on code 4 gives the live frame that `test_count` judges. EN then falls at 650 ns so that the tank dies, and TEST rises again at 672.5 ns without RST_N. The second frame must carry count 0 and PASS 0.

## What failed

The case first ran as a bench of its own. At the project's reltol of 1e-4 the transient stopped at 1.0103 us with "timestep too small" (ngspice named the VCTRL source branch), which is the moment the counter's SVALID rises for the second frame. The frame that carries the case was never read, so the stale-test rows had no figure.

We tried:

- a 1 GOhm shunt on every node (`rshunt`), and slower bridge edges (200 ps) with 20 fF on SOUT and SVALID, which gave the same stop at the same time;
- trapezoidal integration at reltol 1e-4, with the same stop;
- gear integration at reltol 1e-3, which went through.

## Fix

The test-mode deck sets reltol to 1e-3 for the whole run, because the second frame needs it and the first frame cannot run apart from it. A copy of the joined deck at reltol 1e-4 and a 5 ps ceiling stopped exactly as the separate bench had (1.0103 us, VCTRL source branch, `signoff sim` at tt). Its first frame had been read by then, so the two tolerances can be compared on it:

| Reltol | Tank (MHz) | Expected count | Count | Count error |
|---|---|---|---|---|
| 1e-4 | 2427.7 | 30.346 | 30 | 0.346 |
| 1e-3 | 2424.9 | 30.312 | 30 | 0.312 |

The count error moves by 0.034, under a tenth of its one-count margin.

## Step ceiling

The dead frame needs no 2.4 GHz step, but ngspice keeps one step ceiling for a whole transient, so the live frame sets it. We checked a 10 ps ceiling against 5 ps at tt, both at reltol 1e-3, with `signoff sim` of copies of the deck that differ only in the ceiling. The count moved by a whole count:

| Ceiling | Tank (MHz) | Expected count | Count | Count error |
|---|---|---|---|---|
| 10 ps | 2417.7 | 30.221 | 31 | 0.779 |
| 5 ps | 2424.9 | 30.312 | 30 | 0.312 |

Gear reads the tank 0.3% slow at 10 ps. Over the 335 ns up to the end of the window that is about 2.4 tank periods, or 0.15 of a DIVG period, enough to move one edge across its end. The count error then changed by 0.47, far more than a tenth of the one-count margin, so the run keeps the 5 ps ceiling. Both runs gave count 0 and PASS 0 in the second frame.

The joined run takes 10.4 min at tt and 10.3 min at ss_cold on one core, against 18 min a corner for the old test-mode run and 13 min for the separate stale-test run in the previous clean-clone CI run. It gave these figures (`signoff sim` of the test-mode bench at each corner, with the deck as committed):

| Corner | Tank (MHz) | Count | Count error | First PASS | Stale count | Stale PASS |
|---|---|---|---|---|---|---|
| tt | 2424.9 | 30 | 0.312 | 1 | 0 | 0 |
| ss_cold | 2376.2 | 29 | 0.703 | 1 | 0 | 0 |

With the drawn tank and the new bias the run stopped again at reltol 1e-3, with a timestep too small on the vss branch at 1.0103 us, the instant the second frame's SVALID rises. Three copies of the deck, each with one more option, all ran through at tt: rshunt of 1 GOhm, abstol of 1 nA, and gmin of 1e-10 S (count 30, error 0.085, 0.079 and 0.079, stale count 0 and PASS 0 in each, 14 min each). The bench takes abstol 1 nA, because it changes only the tolerance on branch currents of milliamperes and adds nothing to the circuit.

In the clean-clone CI run that followed, with the VB dummy grown to 8 um, the tt run stopped the same way at 1.2353 us, the second frame's SVALID fall. A copy with 1 GOhm from every node to ground (rshunt) and 200 ps bridge edges stopped at the same instant (tt, 16 min). The run therefore ends at 1234 ns, after the second frame's PASS bit has been sampled and just before SVALID falls. The first frame is still checked to end after its ninth bit, and the second to stay valid through it, but the second frame's fall is not seen.

## Trap at 10 ps

The test-mode run now starts from the operating point with EN low and uses trap at a 10 ps ceiling, still at reltol 1e-3, which reads the tank as gear at 5 ps did (see the CI budget note). The 10 ps rows are the CI run of commit 2e49131, the 5 ps rows `signoff sim` of a copy of the deck at 5 ps on commit 13c8796:

| Corner, ceiling | Tank (MHz) | Expected count | Count | Count error | Stale count and PASS |
|---|---|---|---|---|---|
| tt, 10 ps | 2385.3 | 29.816 | 29 | 0.816 | 0, 0 |
| tt, 5 ps | 2389.0 | 29.862 | 30 | 0.138 | 0, 0 |
| ss_cold, 10 ps | 2350.1 | 29.377 | 29 | 0.377 | 0, 0 |
| ss_cold, 5 ps | | | | | stopped at 1010 ns |

Halving the step again moved the count at tt by one, across the window's end, as it did with gear. The count error is the distance from a real expected count to an integer count, so any step leaves it under one count for a counter that works, and which side of the expected count the integer falls on depends on where a DIVG edge lands against the window's end. We keep 10 ps and do not hold this figure to the tenth-of-margin rule. At 5 ps trap stopped at ss_cold with a timestep too small on the vss branch at the dead frame's SVALID fall, the stop that this note began with, and gear at 5 ps would double the bench's cost. A run at 20 ps took as long as at 10 ps (404 against 430 s at tt), so the ceiling does not set this bench's cost. The counter's own window and count are checked exactly by the counter bench around the model.
