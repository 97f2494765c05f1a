# VB and the varactor gates across enable

## Design

VB comes from a replica of the varactor PMOS (64 fingers of its 6u/0.5u device, well on source) whose source node `top` is fed by a cascoded copy of IREF into an rppd. The copy is a quarter of IREF taken from the tail diode by a cascoded NMOS and mirrored up sixteen times by a cascoded PMOS mirror, so the source node takes 400 uA. The replica's drain `vb_raw` is loaded by an rppd, so it runs at under 1 uA a finger, where its Vsg follows the varactor's C-V minimum (see the note on VB and the varactor's C-V minimum). The feed sets that level as well as how fast `vb_raw` recharges the gates after EN, so it cannot be cut to save power without moving VB off the minimum. The replica is passive. `vb_raw` is filtered into VB by 1.85 MOhm of rhigh and 1 pF of cap_cmim, with its corner near 86 kHz.

When EN rises, the tank's common mode falls from about 1.17 V to 0.84 V (tt) within 5 ns, and the 2.5 pF coupling capacitors carry that step onto the varactor gates. The enable circuit acts on that charge:

- While EN is low, 4.9 MOhm of rhigh from VDD and a PMOS T-switch, against the filter resistor, hold VB and through the returns the gates near 0.27 VDD. That is about the fall of the common mode at enable, so the gates land near VB when it comes.
- For the first 23 to 37 ns after EN (29 ns at tt), the one-shot `clamp_gates` closes a 2 um NMOS from each gate to VB, each behind 1 kOhm of rppd on the gate side. For 27 to 42 ns (34 ns at tt), the one-shot `clamp` closes a 4 um NMOS across VB's filter resistor. The gates, VB and the coupling capacitors then settle to the replica's level while the common mode settles and the tank starts.
- The gate clamps open 4 to 6 ns before the bypass, so the bypass returns their channel charge to `vb_raw`. A 2 um NMOS dummy on VB, driven by the inverted `clamp`, takes back the bypass's own charge.
- About 6.5 ns after EN at tt (5.1 to 8.8 ns over the corners), once the core has gain, `bt_kick` steps TP up and TN down through 10 fF each, so the tank starts from a few mV and swings well before the clamps open (see the note on the late start).

The one-shot is an rppd and cap_cmim delay after EN, with two inverters and a NOR2 from the kit's standard cells for each output. `clamp_gates` comes from a tap at nine tenths of the delay resistor, so both outputs track over the corners. The delay node is cleared while EN is low, so a second enable gets the full pulses.

| Port | Direction | Function |
|---|---|---|
| clamp (bt_bias) | out | high for the first 27 to 42 ns after EN, drives the filter bypass |
| clamp_gates (bt_bias) | out | high for the first 23 to 37 ns after EN |
| clamp_gates (bt_varactor and bt_tank, last port) | in | closes each varactor gate to VB through its rppd |

`bt_vco` wires `clamp_gates` between `bt_bias` and `bt_tank` as an inner net. `clamp` stays inside the bias block's port list because the benches read the one-shot's end from it.

### Why the gate clamps have a series resistor

An NMOS clamp conducts harder when the gate node dips, so while the tank swings it rectifies the gate swing and pumps the gates' mean above VB. Without the resistor that left the gates 52 to 57 mV above their settled level at ss_cold, where VDD is 1.08 V and the switch's overdrive least. The 1 kOhm rppd leaves the switch about a third of the swing at ss_cold, and the rectified offset goes as the square of the switch's share. A CMOS transmission gate does not help, because with VB at 4 to 71 mV its PMOS half stays off.

The resistor also lightens the clamp's load on the tank. Before, the clamp held the amplitude near 0.5 V until it opened, so start-up ended when the one-shot did. Now the tank reaches its amplitude while the clamps are on (see Start-up).

### Why the precharge rhigh hangs from VDD

In the first cut the precharge rhigh ran from the switch to VB. While EN is low its switch end sits at VDD, and after enable that node fell from 1.32 V to 1.11 V in the first 60 ns at ff_hot (scratch run of the enable bench, schematic tank), which puts about 70 fF of the resistor's body at that end. Its charge, about 90 fC, drained into VB and the gates over about 0.4 us after every enable. With the rhigh hung from VDD above the T-switch, that charge stays on the supply side. While enabled the T-switch's shunt NMOS holds the middle node at VSS, so the first PMOS's leakage goes to ground and the second PMOS, with both ends near ground, passes none to VB.

## VB's settled level

VB's settled level is `vb_raw`'s running mean plus VB minus `vb_raw` at the operating point with EN high, as the band bench takes it. The difference is the DC current into VB's filter times its 1.85 MOhm. The enable bench prints it and splits it into the gates' share (the drop on the two 270 kOhm returns, scaled to the filter) and the rest (the precharge switch and the other switches on VB). Code 4, VCTRL 0.6 V, extracted tank:

| Corner | VB - vb_raw (mV) | gates' share | precharge and switches |
|---|---|---|---|
| tt | 1.54 | 1.42 | 0.12 |
| ss_cold | 0.55 | 0.54 | 0.02 |
| ff_hot | 4.12 | 3.51 | 0.61 |
| ss_hot | 0.66 | 0.58 | 0.07 |
| ff_cold | 3.08 | 2.58 | 0.50 |

Before the T-switch the same figure was 15.9 mV at ff_hot, about 10 mV of it the off precharge PMOS leaking through its rhigh. The gates' share is the varactors' gate leakage, which grows with VCTRL.

These are from the enable bench at each corner, from the same runs as the table below. The drift runs (see Drift after enable) show how close the gates and VB come to that level over microseconds.

## Results

The enable bench runs the circuit with the extracted tank from the operating point with EN low (code 4, VCTRL 0.6 V, trap at 5 ps) and reads each level as a mean over 48 to 54 ns after each rise of EN. Figures in mV against the settled level, clean-clone CI run of commit b1c1358 (with the start-up kick, whole circuit), with the clamp revision's figures before the kick (signoff run of commit 98be7ee) in brackets. The bench now simulates the analog top without the divide-by-4, and the CI run of commit b03aa2e gave every figure of the table to 0.01 mV:

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gates, first rise | -2.9 (-3.5) | +7.2 (+7.3) | -8.5 (-8.4) | +4.2 (+9.4) | -9.1 (-9.0) |
| VB, first rise | -2.5 (-2.5) | -0.7 (-0.7) | -7.6 (-7.7) | -0.5 (-0.4) | -7.8 (-7.9) |
| gates, second rise | -1.1 (+1.2) | +14.9 (+22.4) | -13.1 (-12.2) | +8.3 (+33.5) | -8.2 (-7.7) |
| VB, second rise | -2.3 (-2.1) | -0.4 (-0.1) | -9.0 (-8.8) | -0.3 (+1.8) | -7.7 (-7.8) |

Before the clamp revision (runs of commit 0753856, settled level from `vb_raw` alone, see Integrator and step) the gates read up to +52.6 mV after the first rise and +57.3 mV after the second at ss_cold, and VB -18.4 mV after the first rise at ff_cold.

Three of the four rows are met at every corner: the gates' first rise, and VB after both rises. The gates' second rise is now met at ss_hot and still misses at ss_cold and ff_hot (below). The fast corners read lower than before the clamp revision for two reasons that the old bench could not see. The settled level now holds VB's filter drop (4.1 mV at ff_hot, 3.1 mV at ff_cold), which is still missing at 50 ns. And the precharge rhigh's charge, which used to push VB up after enable, is gone. The thinnest margins are the gates' first rise at ff_cold (0.9 mV) and VB's second rise at ff_hot (1.0 mV).

## The second rise

After 100 ns with EN low the tank has decayed, and before the start-up kick the second start grew from a few microvolts (the disturbance of EN's edges in the simulation) instead of the 1 mV of the first. At ss_hot its swing then came up 33 to 40 ns after EN, at the end of the one-shot, and the gates read +33.5 mV. With the kick both starts grow from a few mV, and at ss_hot the row is met (+8.3 mV).

At ss_cold the kick brings the swing up 13 ns after EN at both rises, but the second rise still reads +14.9 mV. When the swing comes up, the tank's common mode rises by about 90 mV and the coupling capacitors push that charge through the clamps and the bypass onto `vb_raw`. At the first rise `vb_raw` is still climbing from its own start, about 30 mV low, and takes the charge in its stride. At the second rise it has stayed near its level through the 100 ns low, so the charge lifts it about 20 mV above that level. The gates' 8 pF then drain through the clamp path and `vb_raw`'s output resistance with a time constant near 16 ns, and they are still about 14 mV above the settled level when the clamps open 20 ns later. Under that, the clamps' rectification holds the gates about 5 mV above `vb_raw` while they are on at ss_cold, as the first rise shows. These levels come from a probe copy of the enable bench at ss_cold with the first version of the kick, which had no dummy capacitors.

At ff_hot three things add up. VB's filter drop (4.1 mV) is still missing at 50 ns, because the bypass held VB at `vb_raw`. The off clamps conduct on the swing's negative peaks and draw VB down (at ff_cold by about 0.14 mV/ns with the 2 um clamps and 0.29 mV/ns with 4 um ones, and 0.57 mV/ns with 2 um at L 0.2 um, which leaks more than the minimum length does in this kit). And the tank's common mode drifts down by about 3 mV after the release, which the AC-coupled gates follow. The kick changes none of these.

We tried the resistor's value, the clamp's width and the release timing, one structure each for the clamp's source and stack, and then the start-up kick. Exploratory runs of the enable bench on the schematic tank (scratch copies of the circuits, code 4, VCTRL 0.6 V, trap at 5 ps), in mV against the settled level, first and second rise, and the kick on the extracted tank (`signoff sim` of the enable bench on the circuits of commit 365b5b4, the same figures as the table above):

| Attempt | ss_cold gates | ss_hot gates | ff_hot gates | ff_hot VB | ff_cold VB |
|---|---|---|---|---|---|
| 1 kOhm, 4 um, gates 5.6 ns early, precharge rhigh on VB | +9.4, +19.4 | +10.9, +28.3 | -7.9, -12.1 | -3.2, -4.4 | -5.5, -5.9 |
| as above, 8 um clamp | +8.7, +17.5 | +11.2, +31.1 | -8.0, -11.8 | -6.2, -7.7 | |
| as above, gates released with the bypass | +6.4, +13.3 | +7.5, +24.2 | -8.5, -11.3 | -12.4, -14.3 | |
| as above, one-shot 12% longer | +6.8, +13.7 | +8.7, +25.2 | -7.9, -10.8 | -3.5, -4.2 | |
| as above, 2 kOhm | +7.0, +17.1 | +6.2, +26.8 | -5.9, -12.1 | -2.8, -4.4 | |
| 1 kOhm, 4 um, clamp sources on `vb_raw` | +8.2, +17.8 | +10.4, +29.6 | | | |
| 1 kOhm, 4 um, precharge rhigh from VDD | +6.0, +19.0 | +8.7, +30.0 | -9.5, -12.5 | -9.9, -11.0 | -11.8, -11.5 |
| as above, gate clamps on until after the read | +3.3, +11.1 | +1.8, +12.9 | | | |
| 1 kOhm, 2 um (kept) | +7.7, +23.1 | +8.0, +32.4 | -8.8, -12.5 | -7.7, -8.8 | -8.2, -7.9 |
| 500 Ohm, 2 um, L 0.2 um | +13.6, +25.3 | +11.8, +34.0 | -7.4, -9.7 | -11.3, -12.4 | -18.5, -17.8 |
| 500 Ohm, 1 um | +26.0, +45.2 | +11.0, +32.5 | -5.5, -9.3 | -6.1, -7.1 | -5.7, -5.4 |
| 1 kOhm, two 4 um in series | +6.9, +28.2 | +7.0, +29.3 | -9.7, -12.9 | -7.9, -8.9 | -7.6, -7.4 |
| 1 kOhm, two 8 um in series | +4.6, +20.3 | +7.4, +31.5 | -11.3, -14.3 | -9.7, -10.8 | -9.5, -9.2 |
| 1 kOhm, 2 um, with the start-up kick (kept), extracted tank | +7.2, +14.9 | +4.2, +8.3 | -8.5, -13.1 | -7.6, -9.0 | -7.8, -7.7 |

With the gate clamps held on through the read, the gates and VB still read +11 to +13 mV at the slow corners' second rise, because the swing's charge is still draining through `vb_raw` then. A smaller clamp cuts the off-state drain at the fast corners (1 um: -5.5 and -9.3 mV at ff_hot) but raises the on-state rectification at ss_cold (+26 and +45 mV), where the switch's share of the swing grows. Bringing the swing up early with the kick met the row at ss_hot and cut ss_cold from +22.4 to +14.9 mV. What is left at ss_cold is the time constant of the gates' 8 pF through the clamp path and `vb_raw`, which only a lower `vb_raw` impedance (more replica current, which also moves VB's level) or a clamp released on the amplitude could shorten. The 2 um clamp behind 1 kOhm, with the kick, is kept: every first-rise row and both VB rows are met at every corner.

## Start-up

Start-up runs from the operating point with EN low, EN rising at 1 ns and a 1 mV differential start, to 90% of the amplitude that each run settles to in its own last 10 ns (code 4, VCTRL 0.6 V, extracted tank). The `startup` bench runs the product with its kick, and `startup_free` the same blocks without `bt_kick`, as when EN is high while the supply ramps and the kick never fires. Before the clamps' series resistor the clamp held the amplitude near 0.5 V until it opened, so start-up ended with the one-shot. Now the tank reaches 90% of its amplitude while the clamps are still on.

| Corner | Before the resistor (ns) | Without the kick (ns) | With the kick (ns) | Settled amplitude (V) |
|---|---|---|---|---|
| tt | 34.4 | 11.8 | 12.1 | 0.678 |
| ss_cold | 42.9 | 18.2 | 18.1 | 0.703 |
| ff_hot | 27.8 | 9.7 | 9.6 | 0.629 |
| ss_hot | 46.2 | 27.1 | 22.9 | 0.430 |
| ff_cold | 27.6 | 8.3 | 8.3 | 0.826 |

Before the resistor is `signoff sim signoff/berg_tank.toml startup` on commit 8d84f25, the other columns the clean-clone CI run of commit b1c1358. At code 4 the bench's 1 mV start has not yet died when the kick comes, except at ss_hot, so the kick shortens start-up only there. Both benches run starts of +1 and -1 mV and give the later one. Without the kick the two starts leave the tank in opposite phases at every corner, so the tank starts from the bench's start and not from a numerical offset. With the kick the two starts add to the kick with their own phases.

## Noise

While running, the clamp, bypass and dummy switches are off. Each gate node gains its 1 kOhm rppd, behind which sit the drain junction and wiring of one 2 um NMOS (about 1.1 fF with the wiring, see the layout note). At the lowest VB the gates swing about 0.3 V below ground, so that junction is slightly forward-biased at the swing's negative peaks. The returns and the filter are unchanged, and the precharge switch now meets VB through an off PMOS alone.

The phase-noise bench (tt, code 4, VCTRL 0.6 V, extracted tank) gives the noise of the varactor gates' mean and of VB at 1 MHz, in the same .noise run as its estimate. Its check resistors read 1.00 times 4kTR for an rppd and 1.0017 times for an rhigh, so the kit's rppd, the new series resistor's model, does make noise in .noise.

| Figure at 1 MHz, tt | Before | Now |
|---|---|---|
| varactor gates' mean (nV/rtHz) | 8.08 | 7.93 |
| VB (nV/rtHz) | 31.4 | 33.0 |
| loaded tank Q, core off | 9.75 (Rp 312 Ohm) | 9.67 (Rp 306 Ohm) |
| phase noise, estimate (dBc/Hz) | -116.35 | -116.49 |

Before is the same bench on commit 8d84f25, now signoff run of commit 98be7ee. VB's noise rose by 5%, but the gates' fell by 2%, and the estimate improved by 0.14 dB. The clamp branch costs 2% of the tank's parallel resistance.

## The band bench's read

The band bench read 10 periods from 10 ns after the bypass opens and printed the gates' mean over that read less VB's settled level, for every code at 0.2, 0.6 and 1.0 V. Before the clamp revision is the CI run of commit 8d84f25, the clamp revision alone the signoff run of commit 98be7ee, and with the kick the clean-clone CI run of commit b1c1358:

| Corner | Before (mV) | Clamp revision (mV) | With the kick (mV) | Read at 4 ns (mV) |
|---|---|---|---|---|
| tt | -3.5 to +19.8 | -12.6 to -3.2 | -13.3 to -2.9 | -13.1 to -2.1 |
| ss_cold | +39.5 to +67.2 | -3.5 to +11.5 | -3.6 to +8.2 | -3.4 to +8.4 |
| ff_hot | -40.2 to -13.5 | -28.4 to -7.0 | -28.4 to -6.8 | -28.3 to -6.3 |
| ss_hot | +27.7 to +57.3 | +1.2 to +14.0 | -2.6 to +6.9 | -1.9 to +8.1 |
| ff_cold | -34.0 to -4.0 | -26.0 to -8.3 | -26.0 to -7.7 | -25.7 to -7.2 |

The band bench now runs every code at 0.2 and 1.0 V and reads from 4 ns after the bypass opens, and the model bench runs every code at 0.6 V with the same read. The last column takes both benches' reads in the clean-clone CI run of commit b03aa2e.

After the clamp revision alone the offset grew with the code at the slow corners, because the tank started later with more capacitance, and it passed 10 mV at codes 6 and 7 at ss_cold and codes 5 to 7 at ss_hot (up to +14.0 mV). With the kick the tank swings before the clamps open at every code, and the offsets at the slow corners lie within 10 mV. At code 7 at ss_hot the gates read +5.0, +2.0 and -2.6 mV at 0.2, 0.6 and 1.0 V.

The negative offsets at tt and the fast corners, largest at 1.0 V, are VB's filter drop, which the bypass hid during the one-shot and which returns over microseconds. The varactors' gate leakage, and with it the drop, grows with VCTRL (4.1 mV at ff_hot at 0.6 V, enable bench). At 1.0 V the tank's Kvco is under about 30 MHz/V, so -28 mV moves the read by under 1 MHz (0.03%) at ff_hot. At 0.6 V the drift runs below give the effect directly.

## Drift after enable

`make enable-drift` runs the drift bench (`benches/drift.sp`, configured in `sweeps/drift.toml`) at tt, ss_cold, ff_hot and ff_cold side by side on the extracted tank. The bench starts as the band bench does, from the operating point with EN low at code 4 and VCTRL 0.6 V, and makes one transient to 3.01 us after EN with trap at 10 ps and reltol 1e-4. It repeats the band bench's read and its gate offset, and at 0.2, 1 and 3 us after EN it reads the tank frequency over ten periods, VB and the gates' mean. Each level is also given less VB's settled level (the mean of `vb_raw` over the same periods plus VB less `vb_raw` at the EN-high operating point). The worst VB excursion is the largest difference, from 50 ns to 3 us after EN, between VB's 1 ns means and the mean of `vb_raw` over the 11 ns around each plus that offset.

Results of `make enable-drift` on the circuits of commit 365b5b4 (with the start-up kick), the four corners side by side, 41 minutes and 135 core-minutes in all, with the whole circuit and the band's read at 10 ns after the one-shot as the benches then ran. The drift bench now simulates the analog top and reads at 4 ns, as the band bench does (see the CI budget note), and was not run again. Frequencies in MHz, levels in mV against the settled level:

| Figure | tt | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|
| one-shot end after EN (ns) | 34.0 | 42.2 | 27.6 | 27.2 |
| frequency at the band's read | 2377.97 | 2338.52 | 2414.44 | 2407.80 |
| frequency 0.2 us after EN | 2378.29 | 2338.85 | 2414.93 | 2408.77 |
| frequency 1 us after EN | 2378.12 | 2338.63 | 2415.46 | 2409.06 |
| frequency 3 us after EN | 2378.69 | 2338.63 | 2415.46 | 2409.64 |
| band's read against 3 us | -0.030% | -0.005% | -0.042% | -0.076% |
| gates at the band's read | -2.9 | +7.2 | -8.2 | -8.5 |
| gates at 0.2, 1 and 3 us | -4.9, -4.8, -4.8 | +4.8, +3.5, +2.0 | -8.0, -6.5, -3.6 | -8.7, -7.0, -4.5 |
| VB at 0.2, 1 and 3 us | -4.7, -6.5, -6.4 | +2.0, +3.3, +2.0 | -14.8, -14.5, -11.3 | -19.1, -21.3, -17.9 |
| worst VB after 50 ns | -6.5 at 1.40 us | +3.3 at 0.73 us | -15.6 at 0.37 us | -22.1 at 0.50 us |

The band's read lies within 0.1% of the frequency 3 us after EN at every corner, and the gates come within 5 mV of their settled level by 3 us. At ss_cold the tank has settled by 1 us.

At the fast corners and at tt, VB falls below its settled level after the one-shot and is still 6 to 18 mV low at 3 us, while the gates sit above VB: by 1.6 mV at tt, 7.7 mV at ff_hot and 13.4 mV at ff_cold at 3 us, and by about as much at 1 us. This is the off clamps. On the swing's negative peaks their switch-side node dips about 0.3 V below ground, so the off NMOS conducts in subthreshold and carries charge from VB onto the gates, and it returns through the 270 kOhm returns. The gates' DC paths are only the returns and the clamps, so in steady state the circulating current leaves VB's filter without current and VB at its settled level, and it holds the gates above VB by its drop on the returns (about 0.1 uA at ff_cold). VB's last approach runs with the slow mode near 15 us (R27), beyond the run. The gates will follow it up, so at the fast corners the tank settles above the 3 us figure. By Kvco at 0.6 V (about 215 MHz/V at tt, phase-noise bench) the rest of VB's rise at ff_cold (about 18 mV) would raise the tank by about 0.15%.

### The drift bench at reltol 1e-3

The drift bench first ran at reltol 1e-3, as the band bench does (commit 5d9717a, about 50 minutes a corner on a loaded machine). From about 0.5 us on, VB and the gates' mean fell together, almost linearly, at about 5 mV/us at tt and ff_cold and 7 mV/us at ss_cold, while `vb_raw` held within 0.1 mV, and VB passed below ground at ss_cold and ff_cold before 3 us. The band's read then lay +0.080% (tt), +0.173% (ss_cold), -0.038% (ff_hot) and +0.017% (ff_cold) from the 3 us frequency, and at ff_cold the gates sat about 19 mV above VB at 3 us. A fall of 7 mV/us in about 8 pF is about 55 nA at -40 C, which no leakage of these devices reaches there. The same run to 1 us at reltol 1e-4 at ss_cold (scratch copy of the deck) held VB at +2.2, +3.5 and +3.6 mV and the gates at +5.3, +4.3 and +3.8 mV against the settled level at 0.2, 0.5 and 1 us, with the frequency at 2344.12 MHz at 0.2 us and at 1 us. So the fall was the solver's: each step's current balance at the floating gate nodes holds only to reltol of a gate current of several mA, and at 1e-3 the error accumulates on a node whose only DC paths are 270 kOhm and 1.85 MOhm. The drift bench now runs at 1e-4. The band bench's own reads come 10 to 15 ns after the one-shot, where the same error amounts to well under 1 mV, and reltol 1e-3 moved its edges by 0.075% or less (CI budget note).

In the first cut the precharge rhigh's charge pushed VB up by up to 21 mV over the first microsecond (review run).

The datasheet gives these figures, with their caveat, as the frequency settling after enable.

## Failures met

- The first replica, loaded by an NMOS current sink, held VB at the sink's knee (0.01 to 0.09 V) at every corner, so it did not act as a replica. An rppd load replaced the sink.
- The cascode gates first hung on the pbias line and on PMOS mirrors at L = 0.5 um, whose gate capacitance of about 2 pF took 30 to 115 ns to charge after EN. The mirrors moved to L = 0.2 um and the cascode gates to their own fast diode branches.
- With about 80 uA into the source node, `top` sagged through its rppd while the replica recharged the gates, which took 30 ns to come back from -0.2 V. The feed was raised, and the precharge while EN is low cut the charge left to move.
- An rhigh delay made the pulse 21 ns at ff_hot, too short for VB to settle at the second enable (-9.2 mV). An rppd delay with its smaller temperature coefficient gives 27 to 42 ns.
- The enable bench first took its settled level from the operating point with EN high, and then from `vb_raw`'s running mean alone. During the one-shot the bypass ties VB to `vb_raw`, so neither could see the leakage's drop across the filter, and the fast corners passed whether or not the precharge leaked. It now adds VB minus `vb_raw` at the EN-high operating point, as the band bench does.
- With one `clamp` line for the gate clamps and the bypass, and no series resistor, the gates read +52.6 mV (first rise) and +57.3 mV (second) at ss_cold, and VB -18.4 mV at ff_cold after its first rise, where three switches' charge fell on VB as they opened together and the dummy (6 um, then 8 um) could not take all of it back at every corner. The series rppd, the early gate release and a dummy sized for the bypass alone replaced it.
- The precharge rhigh's own capacitance drained into VB for about 0.4 us after every enable (see Design). Hung from VDD, it no longer does. Note that it had hidden part of the fast corners' miss at 50 ns: at ff_cold VB read -5.5 mV with it and -11.8 mV without it and the 4 um clamps (scratch runs of the enable bench on the schematic tank), because its charge pushed VB up while the off clamps drew it down (see below). The 2 um clamps take the second part away.

- Until the start-up kick, nothing set the tank's start. The bench's 1 mV died before the core had gain, so at the slow corners the swing came up at the end of the one-shot, and the gates read up to 14 mV high at the band's read and 22 to 34 mV high after the second enable (see the note on the late start).
- The varactor, amplitude-output and still-divider benches instantiate the bias block and the varactor themselves, and after the second clamp port was added they gave ngspice's "too few parameters" in a sign-off run. They now pass `clamp_gates`.
- The drift bench first probed the gates by their schematic names (`xvaractor.gate_p`), which the extracted tank does not have, so its first four 3 us runs gave no gate figures. It now uses the extracted names, as the other benches do.

## Integrator and step of the enable bench

When the benches moved to trap (see the CI budget note), halving the step showed that neither trap nor gear had converged on VB with the switches then in use. The three clamp switches and the dummy injected their channel charge within the 50 to 100 ps of the one-shot's edge, and at ff_cold VB's first-rise figure read -8.6, -18.4, -20.4 and -20.8 mV with trap at 10, 5, 2.5 and 1.25 ps. The run from EN low therefore uses trap at 5 ps. Runs of `signoff sim signoff/berg_tank.toml enable` at each corner on commit 0753856, before the revision, with that deck (settled level from `vb_raw` alone):

| Figure (mV, against settled) | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gates, first rise | +14.2 | +52.6 | -2.3 | +45.2 | -4.9 |
| VB, first rise | +0.7 | -7.4 | -3.4 | +4.0 | -18.4 |
| gates, second rise | +15.7 | +57.3 | -3.2 | +9.2 | -6.2 |
| VB, second rise | +1.7 | -4.7 | -0.4 | +2.9 | -5.6 |

With the revised clamps only the bypass and its dummy switch at VB's node, and the figures converge at 5 ps. Halving the step to 2.5 ps at each row's worst corner, with the start-up kick (scratch copy of the deck with only the step changed, `signoff sim` on the circuits of commit b1c1358, extracted tank):

| Row, worst corner | 5 ps | 2.5 ps | Change | Margin at 5 ps |
|---|---|---|---|---|
| gates, first rise, ff_cold | -9.092 | -9.044 | +0.049 | 0.91 |
| VB, first rise, ff_cold | -7.754 | -7.754 | +0.000 | 2.25 |
| gates, second rise, ss_hot | +8.322 | +8.301 | -0.021 | 1.68 |
| VB, second rise, ff_hot | -8.997 | -8.994 | +0.002 | 1.00 |

Every change is under a tenth of its row's margin, so the bench keeps 5 ps. The same check before the kick (commit dbabcaf) moved every met row by 0.05 mV or less, and at 10 ps the gates' first rise at ss_hot then read 9.26 mV against 9.41 mV at 5 ps, a quarter of its margin, so 10 ps would not do.
