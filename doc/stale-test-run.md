# Stale-test bench stopped before its second frame

## What failed

The stale-test bench runs a good test on code 4, drops EN at 650 ns so that the tank dies, and raises TEST again at 672.5 ns without RST_N. At the project's reltol of 1e-4 the transient stopped at 1.0103 us with "timestep too small" (ngspice named the VCTRL source branch), which is the moment the counter's SVALID rises for the second frame. The frame that carries the case was never read, so the three `staletest` rows had no figure.

## What was tried

- A 1 GOhm shunt on every node (`rshunt`), and slower bridge edges (200 ps) with 20 fF on SOUT and SVALID: the same stop at the same time.
- Trapezoidal integration at reltol 1e-4: the same stop.
- Gear integration at reltol 1e-3: the run went through.

## Fix

The stale-test deck sets reltol to 1e-3. Its figures are counts and a pass bit, which that tolerance cannot move. The run then gives count 30 with PASS 1 for the good test and count 0 with PASS 0 for the test on the dead tank (signoff sim of the stale-test bench at tt, after commit b72a28e). Every other bench keeps 1e-4.
