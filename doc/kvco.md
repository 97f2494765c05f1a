# Kvco at DC and its fast part

The varactor gates are AC-coupled to the tank and return to VB through 270 kOhm, so a fast VCTRL step is shared between the varactor's channel and its floating gate. Above the corner of the return resistor and the gate capacitance (about 150 kHz) part of the step couples onto the gate, and Kvco falls below its DC value. A PLL whose loop bandwidth sits near that corner sees a gain that changes within its bandwidth.

`make kvco` runs benches/kvco.sp at tt (code 4) through sweeps/datasheet.toml. VCTRL is driven through 1 kOhm with no capacitor at the pin, as in every bench of the project. Every run starts as the product does, from the operating point with EN low and EN rising at 1 ns. Two runs at VCTRL 0.55 V and 0.65 V give the DC slope, each read over 10 periods from 4 ns after the enable one-shot ends. A third starts at 0.55 V, steps VCTRL to 0.65 V at 60 ns through the same 1 kOhm with a 200 ps edge, and reads 10 periods from 90 ns, 30 ns after the step. Each run also prints the gates' mean less VB's DC level at its read.

| Figure | tt, code 4, 1 kOhm source |
|---|---|
| Frequency at 0.55 V | 2386.8 MHz |
| Frequency at 0.65 V | 2371.5 MHz |
| Frequency 30 ns after the step | 2373.7 MHz |
| Kvco at DC | -153.1 MHz/V |
| Kvco, fast part | -130.8 MHz/V (85% of DC) |
| Gates over VB's DC level, 0.55 V, 0.65 V and after the step | -2.8, -3.2 and +15.0 mV |

These figures come from `make kvco` on commit d48d296 (extracted tank, trap at 10 ps, reltol 1e-3), run once. The step couples onto the floating gates, which then sit 18 mV higher than in the settled run at 0.65 V, and this is the fast part's shortfall. The gates' own slow relaxation after enable is not removed from the fast figure.

The slope depends on VCTRL's source. A copy of the bench with the 1 kOhm replaced by 1 mOhm, run the same way on the same commit, read 2384.1 and 2370.6 MHz, so Kvco at DC is -134.6 MHz/V and the fast part -112.8 MHz/V (84% of DC). A loop whose filter drives VCTRL more stiffly than 1 kOhm gets less gain than the table gives, down to the 1 mOhm figure.

The model with `model/bt_vco_tt.params` (f_tank of `model/bt_vco.sv` in Icarus at 0.55 and 0.65 V, same commit) gives -182.9, -131.0 and -106.3 MHz/V at codes 0, 4 and 7. Its tanh is fitted to runs 0.2 V apart, and at code 4 it reads 14% below the transistors through 1 kOhm.
