# Corners, crossings and the extracted band

The locked corners pair slow MOS with slow passives and fast with fast, so their spreads partly cancel. We also run the tank at four crossings that the specification's ranges allow, defined in `signoff/crossings.toml`:

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_slow_passives | ff | 1.32 | 27 | wcs |
| ss_fast_passives | ss | 1.08 | 27 | bcs |
| ss_cold_high_supply | ss | 1.32 | -40 | wcs |
| ff_hot_low_supply | ff | 1.08 | 105 | bcs |

CI holds the two band edges (code 0 at 0.2 V and code 7 at 1.0 V, `edges` bench) at all four, and the divide ratio at ss_fast_passives, where the divider chain once stopped (see the divider chain note). `make crossings` runs the edges, main, startup and varactor benches at all four, once, outside CI.

## Re-centring the coarse range

The first cut reached 2241 to 2680 MHz at tt on the schematic. At the passive crossings the top of code 0 was 2560.6 MHz (ff_slow_passives) and the bottom of code 7 2349.8 MHz (ss_fast_passives), 1.5% and 0.4% inside the limits (edges bench, schematic).

The bank unit grew from 10.9 to 12.8 um MIMs with 55 um switches, the fixed MIMs shrank from 18 to 16.6 um, and the tail steps grew to 3, 6 and 12 units to keep the amplitude from falling with the code at ss_hot. On the schematic this gave 2652.0 and 2304.5 MHz at the two passive crossings (edges bench).

The drawn tank then moved the band up, not down, by about 2% at code 0, because the schematic's devices carry the kit's pre-layout allowance for overlap and fringe, which is larger than the wiring that Magic extracts (see the layout note). The fixed MIMs were therefore grown back to 17.2 um (0.06 pF more) and the tail base cut from 40 to 36 units.

## Band edges and amplitude, extracted

Edges bench on the extracted tank, final design (`signoff sim signoff/crossings.toml edges` and the same bench on the locked corners, gear, 5 ps). Code 0 at 0.2 V is the highest frequency and code 7 at 1.0 V the lowest.

| Corner | Code 0, 0.2 V (MHz) | Code 7, 1.0 V (MHz) | Amplitude code 0 (V) | Amplitude code 7 (V) |
|---|---|---|---|---|
| tt | 2786.6 | 2210.9 | 0.698 | 0.681 |
| ss_cold | 2747.8 | 2158.0 | 0.741 | 0.707 |
| ff_hot | 2805.1 | 2256.4 | 0.632 | 0.644 |
| ss_hot | 2741.2 | 2143.5 | 0.526 | 0.401 |
| ff_cold | 2792.6 | 2247.8 | 0.808 | 0.851 |
| ff_slow_passives | 2669.1 | 2112.8 | 0.703 | 0.702 |
| ss_fast_passives | 2911.2 | 2317.3 | 0.674 | 0.634 |
| ss_cold_high_supply | 2727.8 | 2147.1 | 0.827 | 0.810 |
| ff_hot_low_supply | 2823.2 | 2268.8 | 0.566 | 0.560 |

The least margins are at the crossings: 1.8% below 2360 MHz at ss_fast_passives and 5.8% above 2523.5 MHz at ff_slow_passives. At the locked corners they are 4.4% (ff_hot) and 8.6% (ss_hot). The plan asked for 2% at each edge of the worst crossing after extraction; the bottom edge at ss_fast_passives has 1.8%.

## Time step

Gear at 5 ps reads a frequency slightly low, and converges about in proportion to the step. The edges bench at half the step (2.5 ps) moved the figures as below, each by less than a tenth of its margin:

| Corner and edge | 5 ps (MHz) | 2.5 ps (MHz) | Change | Margin |
|---|---|---|---|---|
| ss_fast_passives, code 7 at 1.0 V | 2317.5 | 2320.6 | +0.13% | 1.80% |
| ff_hot, code 7 at 1.0 V | 2256.4 | 2259.2 | +0.12% | 4.39% |
| ss_hot, code 0 at 0.2 V | 2741.2 | 2746.2 | +0.18% | 8.63% |

The band bench keeps gear at 5 ps. Trap at 10 ps read the same as gear at 5 ps and trap at 5 ps the same as gear at 2.5 ps (edges bench at tt, schematic), but trap was not taken, because the kit's models can stop it with a timestep error. The benches have since moved to trap at 10 ps and start from the operating point with EN low, as the edges bench now does too. The tables of this note are the earlier runs, gear at 5 ps from the operating point with EN high, and the halving check of the present method is in the CI budget note.

## Amplitude spread and mismatch

The tail was sized from the extracted extremes of the edges bench: 0.401 V (ss_hot, code 7 at 1.0 V) and 0.851 V (ff_cold, code 7 at 1.0 V). Over every code and control the band bench of the CI run of commit f347ebd gives 0.400 V (ss_hot) and 0.867 V (ff_cold), whose geometric centre is 0.589 V against the 0.56 V aimed at. The spread of 2.17 leaves 14% above 0.35 V and 3.7% below 0.9 V.

The spread is set by two things that a tail current cannot trim apart. At ss_hot the bank switches and the varactor channel add loss with each code, so code 7 falls 24% below code 0 (at ss_cold the fall is 5%). At ff_cold the pair approaches its voltage limit, so the amplitude grows less than the current. Raising the code steps lifts ss_hot but raises ff_cold as well: with a base of 40 units the extremes were 0.452 and 0.881 V.

Mismatch at tt (amplitude bench, 10 fixed-seed samples, extracted tank): the code-7 amplitude has a sigma of 9.3 mV (1.36%) and the code-0 amplitude 7.5 mV (1.07%). At the larger of the two relative sigmas the extremes keep 0.400 V - 2 x 5.4 mV = 0.389 V and 0.867 V + 2 x 11.8 mV = 0.891 V, both inside 0.35 to 0.9 V, the upper one only just.

## Main, start-up and varactor at the crossings

`make crossings` on the final design (16 runs, about 66 core-minutes, extracted tank):

| Crossing | Divide ratio | DIV duty (%) | Start-up (ns) | C-V minimum, VCTRL (V) | Least 0.1 V step (fF) |
|---|---|---|---|---|---|
| ff_slow_passives | 16.000 | 49.8 | 40.2 | 0.05 | 1.68 |
| ss_fast_passives | 16.000 | 49.2 | 29.6 | 0.05 | 1.61 |
| ss_cold_high_supply | 16.000 | 49.6 | 40.8 | 0.10 | 1.56 |
| ff_hot_low_supply | 16.000 | 49.8 | 28.8 | 0 | 1.50 |

Both start-up kicks gave opposite phases at every crossing, and the sign of every 0.1 V step of the varactor's capacitance is positive. The first run found no DIV edge at ss_fast_passives. The buffer tail was raised to mend it (see the divider chain note), and that case is now a row in `signoff/crossings.toml`.

The frequency 200 ns after EN against its settled value, and the gates' slow relaxation once the tank swings, are recorded in the enable settling note (`make enable-drift`).

## After the clamp revision

With the varactor gate clamps behind their rppd and the new precharge, `make crossings` was run again (commit 5d9717a, extracted tank, trap at 10 ps, started from EN low as the product is). Start-up fell with the lighter clamp, which no longer holds the amplitude down until the one-shot ends.

| Crossing | Code 0, 0.2 V (MHz) | Code 7, 1.0 V (MHz) | Divide ratio | DIV duty (%) | Start-up (ns) | C-V minimum, VCTRL (V) | Least 0.1 V step (fF) |
|---|---|---|---|---|---|---|---|
| ff_slow_passives | 2661.6 | 2111.5 | 16.000 | 49.8 | 9.7 | 0.05 | 1.64 |
| ss_fast_passives | 2901.2 | 2316.4 | 16.000 | 49.2 | 16.6 | 0.05 | 1.60 |
| ss_cold_high_supply | 2717.4 | 2145.5 | 16.000 | 49.6 | 12.1 | 0.10 | 1.56 |
| ff_hot_low_supply | 2813.6 | 2268.1 | 16.000 | 49.8 | 11.6 | 0 | 1.41 |

The main bench now starts from EN low and reads DIV from 100 ns after EN, so its divide ratio and duty cycle are those of the settled biases. The lowest edge is still at ss_fast_passives (2316.4 MHz, 1.85% below 2360 MHz, against 2316.5 MHz in the CI run of commit 2e49131).

The enable bench at the four crossings (a scratch configuration holding it with the crossings' corners, commit 5d9717a), where its rows are not held, in mV against the settled level, with the figures before the revision (commit 69fcf69) in brackets:

| Crossing | Gates, first rise | VB, first rise | Gates, second rise | VB, second rise |
|---|---|---|---|---|
| ff_slow_passives | -9.7 (-2.0) | -6.7 (-1.7) | -9.9 (-0.9) | -6.7 (-6.6) |
| ss_fast_passives | +12.1 (+46.6) | +1.3 (+13.5) | +33.4 (+59.2) | +5.1 (+15.6) |
| ss_cold_high_supply | -2.7 (+25.0) | -1.5 (-1.6) | +3.6 (+29.8) | -1.2 (-14.5) |
| ff_hot_low_supply | -7.3 (+6.3) | -6.0 (+1.3) | -6.7 (+6.8) | -6.0 (+2.1) |

Slow MOS with fast MIM behaves as ss_hot does at the locked corners: the second start comes up late and the gates read high (see the enable note). The before figures took the settled level from `vb_raw` alone, so the fast crossings read a few mV lower now for the filter drop alone.

## After the start-up kick

With `bt_kick` the crossings were run again (`make crossings`, now with the start-up bench without the kick as well, on the circuits of commit b1c1358, extracted tank). The four kick and dummy capacitors lower the band by about 0.2%. The enable bench ran there too, from a scratch configuration holding it with the crossings' corners.

| Crossing | Code 0, 0.2 V (MHz) | Code 7, 1.0 V (MHz) | Divide ratio | DIV duty (%) | Start-up (ns) | Start-up without the kick (ns) |
|---|---|---|---|---|---|---|
| ff_slow_passives | 2654.5 | 2107.6 | 16.000 | 49.8 | 9.7 | 9.7 |
| ss_fast_passives | 2893.8 | 2312.1 | 16.000 | 49.2 | 14.5 | 16.6 |
| ss_cold_high_supply | 2710.3 | 2141.5 | 16.000 | 49.6 | 12.2 | 12.1 |
| ff_hot_low_supply | 2806.4 | 2263.9 | 16.000 | 49.8 | 11.3 | 11.6 |

| Crossing | Gates, first rise | VB, first rise | Gates, second rise | VB, second rise |
|---|---|---|---|---|
| ff_slow_passives | -9.97 | -6.7 | -9.3 | -6.7 |
| ss_fast_passives | +6.5 | +0.4 | +14.3 | +1.8 |
| ss_cold_high_supply | -2.6 | -1.5 | +1.6 | -1.3 |
| ff_hot_low_supply | -7.2 | -6.0 | -9.4 | -6.6 |

The lowest edge is at ss_fast_passives (2312.1 MHz, 2.03% below 2360 MHz, as in the CI run of commit b1c1358). Without the kick the starts of +1 and -1 mV gave opposite phases at every crossing, the sign of every 0.1 V step of the varactor's capacitance is positive, and the C-V minimum and least step are as above. The kick cut the gates' second rise at ss_fast_passives from +33.4 to +14.3 mV, the same pattern as ss_cold and ss_hot at the locked corners. The gates' first rise at ff_slow_passives reads -9.97 mV, 0.03 mV inside the limit that the locked corners are held to. The enable rows are not held at the crossings.
