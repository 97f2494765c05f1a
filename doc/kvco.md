# Kvco at DC and its fast part

The varactor gates are AC-coupled to the tank and return to VB through 270 kOhm, so a fast VCTRL step is shared between the varactor's channel and its floating gate. Above the corner of the return resistor and the gate capacitance (about 150 kHz) part of the step couples onto the gate, and Kvco falls below its DC value. A PLL whose loop bandwidth sits near that corner sees a gain that changes within its bandwidth.

`make kvco` runs benches/kvco.sp at tt (code 4) through sweeps/datasheet.toml. Two runs start settled at VCTRL 0.55 V and 0.65 V and give the DC slope. A third starts settled at 0.55 V, steps VCTRL to 0.65 V at 40 ns through the 1 kOhm source with a 200 ps edge, and reads the frequency 30 to 40 ns after the step.

| Figure | tt, code 4 |
|---|---|
| Frequency, settled at 0.55 V | 2406.5 MHz |
| Frequency, settled at 0.65 V | 2385.3 MHz |
| Frequency 30 ns after the step | 2388.8 MHz |
| Kvco at DC | -211.5 MHz/V |
| Kvco, fast part | -177.0 MHz/V (84% of DC) |

These figures come from `make kvco` on commit b136b22 (extracted tank, gear at 5 ps), run once. The gates' own slow relaxation once the tank swings (doc/enable-settling.md) moves the frequency by about 0.1% over the first 580 ns. Between the settled runs' window (28 to 40 ns) and the step run's window (70 to 80 ns) it is a small part of that, and it is not removed from the fast figure.
