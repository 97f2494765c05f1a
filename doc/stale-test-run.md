# Stale-test bench stops before its second frame

## What failed

The stale-test bench runs a good test on code 4, drops EN at 650 ns so that the tank dies, and raises TEST again at 672.5 ns without RST_N. The transient stops at 1.0103 us with "timestep too small" (ngspice names the VCTRL source branch), which is the moment the counter's SVALID rises for the second frame. The first frame was decoded before the stop (count 30, PASS 1), but the second frame, which carries the case, is never read. The three `staletest` rows therefore have no figure.

## What was tried

- A 1 GOhm shunt on every node (`rshunt`), which gave the same stop at the same time.
- Slower edges on the bridges that turn SOUT and SVALID into voltages (200 ps) with 20 fF on each, again the same stop.
- A short run with EN falling at 30 ns and a single frame at 410 ns, which ran through with gear and trapezoidal integration and with reltol 1e-3. The stop needs the long live run before EN falls.

## Status

The counter clears its count and its DIV-domain synchronisers from the REFCLK side while TEST is low, so a dead DIV clock leaves a count of 0 in the frame. That is the logic's answer to the case, but no run has shown it on the whole circuit yet, so the rows stay in `signoff/pending`.
