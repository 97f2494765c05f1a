# Kvco at DC and its fast part

The varactor gates are AC-coupled to the tank and return to VB through 270 kOhm, so a fast VCTRL step is shared between the varactor's channel and its floating gate. Above the corner of the return resistor and the gate capacitance (about 150 kHz) part of the step couples onto the gate, and Kvco falls below its DC value. A PLL whose loop bandwidth sits near that corner sees a gain that changes within its bandwidth.

`make kvco` runs benches/kvco.sp at tt (code 4) through sweeps/datasheet.toml. Every run starts as the product does, from the operating point with EN low and EN rising at 1 ns. Two runs at VCTRL 0.55 V and 0.65 V give the DC slope, each read over 10 periods from 10 ns after the enable one-shot ends. A third starts at 0.55 V, steps VCTRL to 0.65 V at 60 ns through the 1 kOhm source with a 200 ps edge, and reads 10 periods from 90 ns, 30 ns after the step. Each run also prints the gates' mean less VB's DC level at its read.

| Figure | tt, code 4 |
|---|---|
| Frequency at 0.55 V | 2395.5 MHz |
| Frequency at 0.65 V | 2378.1 MHz |
| Frequency 30 ns after the step | 2380.8 MHz |
| Kvco at DC | -174.2 MHz/V |
| Kvco, fast part | -146.6 MHz/V (84% of DC) |
| Gates over VB's DC level, 0.55 V, 0.65 V and after the step | 14.3, 11.5 and 31.5 mV |

These figures come from `make kvco` on commit 94fdc82 (extracted tank, trap at 10 ps, reltol 1e-3), run once. The same deck at reltol 1e-4 (commit 0de344a) gave -177.6 and -148.9 MHz/V, so the looser Newton tolerance moves a 0.1 V difference by about 0.3 MHz, 2% of this slope, while it moves each frequency by under 0.02%. The step couples onto the floating gates, which then sit 20 mV higher than in the settled run at 0.65 V, and this is the fast part's shortfall. The gates' own slow relaxation after enable is not removed from the fast figure.

Before the runs started from EN low, the same bench read -211.5 MHz/V at DC and -177.0 MHz/V for the fast part (commit b136b22, gear at 5 ps, from the operating point with EN high). The unclamped start left the gates up to 60 mV above VB, by an amount that changes with the control, and that made the DC slope about 20% steeper than the tank has once enabled.
