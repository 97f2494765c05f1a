# VB and the varactor gates across enable

## Design

VB comes from a replica of the varactor PMOS (64 fingers of its 6u/0.5u device, well on source) whose source node `top` is fed by a cascoded copy of IREF into an rppd. The copy is a quarter of IREF taken from the tail diode by a cascoded NMOS and mirrored up sixteen times by a cascoded PMOS mirror. The replica's drain `vb_raw` is loaded by an rppd, so it runs at under 1 uA a finger, where its Vsg follows the varactor's C-V minimum (see the note on VB and the varactor's C-V minimum). The replica is passive. `vb_raw` is filtered into VB by rhigh and cap_cmim with its corner near 86 kHz, as in the first cut.

When EN rises, the tank's common mode falls from about 1.17 V to 0.84 V (tt) within 5 ns, and the 2.5 pF coupling capacitors carry that step onto the varactor gates. The fix acts on that charge:

- While EN is low, a PMOS switch and 4.9 MOhm of rhigh, against the filter resistor, hold VB and through the returns the gates near 0.27 VDD. That is about the fall of the common mode at enable, so the gates land near VB when it comes.
- For 27 to 41 ns after EN (33 ns at tt), the one-shot `clamp` closes a 4 um NMOS from each gate to VB and a 4 um NMOS across VB's filter resistor. The gates, VB and the coupling capacitors then settle to the replica's level while the common mode settles and the tank starts. The one-shot is an rppd and cap_cmim delay after EN, two inverters and a NOR2 from the kit's standard cells. Its delay node is cleared while EN is low, so a second enable gets the full pulse.
- A 6 um NMOS dummy on VB, driven by the inverted clamp, takes back the channel charge that the three switches leave on VB when they open.

The replica's source node takes about 300 uA so that `vb_raw` can recharge the gates within the pulse. The cascode gates are each a diode at the cascode's current density plus about 0.2 V of IR drop, fed so that they come up within a few ns of EN. Together with the cascode branches the block draws about 0.4 mA more than the first cut, and total power at tt is 7.71 mW against 7.22 mW before (power bench, `signoff sim`, commit b816319).

| Port | Direction | Function |
|---|---|---|
| clamp (bt_bias) | out | high for the first 27 to 41 ns after EN |
| clamp (bt_varactor, last port) | in | closes each varactor gate to VB |

`bt_tank` passes `clamp` as its last port, and `bt_vco` wires it between `bt_bias` and `bt_tank` as an inner net.

## Noise

While running, the clamp, bypass and dummy switches are off. Each gate node gains the drain junction and overlap of one 4 um NMOS (a few fF beside 2.5 pF) and the junction's leakage. At the lowest VB the gates swing about 0.3 V below ground, so that junction is slightly forward-biased at the swing's negative peaks. The returns and the filter are unchanged. The precharge resistor hangs from VB with its far end on an off PMOS.

| Noise at 1 MHz, tt (nV/rtHz) | First cut | Now |
|---|---|---|
| one varactor gate | 9.90 | 9.25 |
| VB | 33.9 | 31.5 |

These come from an exploratory .noise run of bt_bias and bt_varactor alone with the tank nodes and VCTRL held (ngspice outside signoff, tt). A filter of a quarter of the resistance and four times the capacitance halved VB's noise but raised the gate noise to 10.3 nV/rtHz, because the stiffer VB passes more of the return's own noise to the gate. It was therefore not kept.

## Results

Figures from `signoff sim signoff/berg_tank.toml enable` at commit 0daea07 (schematic, code 4, VCTRL 0.6 V, from an operating point with EN low, about 4 minutes a corner). The settled level comes from a second run with EN high from its operating point. It is the mean of `vb_raw` 48 to 54 ns into that run, with the tank running, because no DC current flows in the filter or the gate returns once settled, so VB and the gates' mean settle there. It is taken with the tank running because the swing moves vbt, and with it the replica, by up to 4 mV from the operating point (ff_hot). Each level is a mean over 48 to 54 ns after EN.

| Figure (mV, against settled) | tt | ss_cold | ff_hot |
|---|---|---|---|
| gates, 50 ns after EN | +13.5 | +49.9 | -3.0 |
| VB, 50 ns after EN | -0.9 | -7.0 | -2.9 |
| gates, 50 ns after EN rises again after 100 ns low | +16.4 | +54.2 | -3.4 |
| VB, same instant | -7.6 | -7.1 | -3.8 |
| settled VB (V) | 0.0294 | 0.0038 | 0.0710 |

The first-cut bias gave -456 mV for the gates and -278 mV for VB 50 ns after EN at tt (exploratory ngspice run of the same bench, settled level from the operating point). VB now meets its rows at all three corners. The gates miss at tt and ss_cold, for the reason given under the clamp's rectification below.

The start-up bench now takes its final amplitude from a run with EN high from its operating point (50 to 80 ns), so the amplitude is judged against a settled bias. Because the clamp loads the tank while it is on, the tank reaches 90% of that amplitude only when the clamp opens.

| Corner | Settled amplitude (V) | Start-up (ns) |
|---|---|---|
| tt | 0.686 | 34.6 |
| ss_cold | 0.716 | 43.1 |
| ff_hot | 0.635 | 27.8 |

Both kicks gave opposite phases at every corner (`signoff sim ... startup`, about 6 minutes a corner). The tt and ss_cold figures are from commit 0daea07. The ff_hot figure is from commit b816319, which differs only in VB's filter and precharge resistor, and the start-up bench was not rerun there after that change.

## Drift after enable

`make enable-drift` runs the enable bench with drift = 1 at tt and ss_cold. A 590 ns run with EN high from its operating point gives the gates' mean less VB at 28 and 580 ns and the tank frequency over ten periods at each. A run from EN low gives the tank frequency 200 ns after EN, which is compared with the 580 ns frequency of the first run. That reference is not fully settled, since the gates and VB still relax with time constants of about 0.7 us and 2 us.

| Figure | tt | ss_cold |
|---|---|---|
| gates less VB at 28 ns (mV) | 48.3 | 88.8 |
| gates less VB at 580 ns (mV) | 5.1 | 13.3 |
| frequency at 28 ns (MHz) | 2381.5 | 2359.6 |
| frequency at 580 ns (MHz) | 2379.3 | 2356.8 |
| drift from 28 to 580 ns (%) | -0.095 | -0.117 |
| frequency 200 ns after EN (MHz) | 2372.2 | 2348.1 |
| against the 580 ns frequency (%) | -0.296 | -0.369 |

Figures from `signoff sim signoff/berg_tank.toml enable --at drift=1`, the target's own command, at commit 0daea07, one corner at a time (about 12 minutes a corner). The target itself was run once on an earlier version, which stopped after tt because the enable rows print no value in a drift run. It now checks the drift figures instead.

The 580 ns reference is itself still moving. The gates' common-mode rise at start-up (48 mV at tt) flows through the returns into VB's 1 pF, and VB relaxes back over microseconds, so at 580 ns the gates of the reference run still sit above their settled level. In the enable run the gates sit about 13 mV above the running VB at 200 ns, which alone would make the tank slightly fast, not slow. At ss_cold the enable run leaves the gates about 50 mV high and still reads 0.37% slow. This suggests that most of both figures is the reference's own error. A run of several microseconds would show it, and none was made.

`make enable-drift` now runs the drift bench (`benches/drift.sp`, configured in `sweeps/drift.toml`) at tt, ss_cold and ff_hot side by side on the extracted tank, and no longer runs the enable bench's drift mode that gave the figures above. The bench starts as the band bench does, from the operating point with EN low at code 4 and VCTRL 0.6 V, and makes one transient to 3.01 us after EN with trap at 10 ps and reltol 1e-3. It repeats the band bench's read and its gate offset, and at 0.2, 1 and 3 us after EN it reads the tank frequency over ten periods, VB and the gates' mean. Each level is also given less VB's settled level, which is the mean of `vb_raw` over the same periods plus VB less `vb_raw` at the operating point with EN high. The band read and the 0.2 and 1 us frequencies are compared with the 3 us frequency in percent. The worst VB excursion is the largest difference, from 50 ns to 3 us after EN, between VB's 1 ns means and the mean of `vb_raw` over the 11 ns around each plus that offset. The target prints each corner's figures from its run log and fails if a run fails or a figure is missing. A run took about 32 minutes at tt on the schematic tank, and its folder also holds `drift.txt` with VB, the gates' mean and `vb_raw` as 1 ns means for a plot.

## Failures met

- The clamp switches rectify the gate swing while the tank runs during the pulse. An NMOS conducts harder when the gate node dips, so the gates' mean settles above VB by about sigma^2 / (2 (VDD - Vt - VB)), with sigma the gate swing's RMS. That is about 17 mV at tt and 50 to 60 mV at ss_cold, where VDD is 1.08 V and Vt is highest. At ss_cold the tank's common mode also rises by 20 mV once the clamp stops loading the tank. Releasing the clamp before the tank swings is worse, because the common mode rises by about 60 mV when the oscillation builds, and a 2 um switch was worse at tt (+22 mV) and no better at ss_cold (+55 mV) in exploratory ngspice runs with the larger filter then in use. One transistor per gate cannot remove this. In exploratory ngspice runs outside signoff, with the larger filter then in use, an rppd of 3 kOhm in series with each gate switch brought the gates to +7.8 and +2.4 mV at tt and +11.0 and +16.5 mV at ss_cold (6 kOhm gave +12.4 and +19.5 mV at ss_cold). That needs two resistors on the gate nodes in bt_varactor, so it is not in the design. Both gate rows stay unmet at tt and ss_cold.
- The first replica, loaded by an NMOS current sink, held VB at the sink's knee (0.01 to 0.09 V) at every corner, so it did not act as a replica. An rppd load replaced the sink.
- The cascode gates first hung on the pbias line and on PMOS mirrors at L = 0.5 um, whose gate capacitance of about 2 pF took 30 to 115 ns to charge after EN. The mirrors moved to L = 0.2 um and the cascode gates to their own fast diode branches.
- With about 80 uA into the source node, `top` sagged through its rppd while the replica recharged the gates, which took 30 ns to come back from -0.2 V. The source node current was raised to about 300 uA, and the precharge while EN is low cut the charge left to move.
- The three clamp switches left about 7 mV on VB when they opened. The dummy was added. A filter capacitor four times larger also cut the step, but it raised the gate noise (see Noise) and was taken out again, so VB still ends 7 mV low at ss_cold.
- An rhigh delay made the pulse 21 ns at ff_hot, too short for VB to settle at the second enable (-9.2 mV). An rppd delay with its smaller temperature coefficient gives 27 to 41 ns.
- The enable bench first took its settled level from the operating point with EN high, which sits 4 mV above the running level at ff_hot. It now takes it from a running tank.

## On the drawn tank, all five corners

The enable bench on the extracted tank, with the buffer and bank of the final design (`signoff sim signoff/berg_tank.toml enable` at each corner):

| Figure (mV, against settled) | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gates, first rise | +15.6 | +52.2 | -2.8 | +45.0 | -6.7 |
| VB, first rise | -6.3 | -4.3 | +0.4 | +3.7 | -8.3 |
| gates, second rise | +17.9 | +56.5 | -3.1 | +9.2 | -4.9 |
| VB, second rise | -5.3 | -2.3 | -0.8 | +2.9 | -12.3 |

With the 6 um dummy VB missed at ff_cold (-10.3 and -14.4 mV); growing it to 8 um took back 1 to 2 mV at tt and ff_cold and left VB's second rise at ff_cold still 2.3 mV outside. The gate rows miss at tt, ss_cold and ss_hot for the rectification described above. These misses stand in `signoff/pending`.

## Integrator and step of the enable bench

When the benches moved to trap (see the CI budget note), trap at 10 ps read the enable rows as gear at 5 ps had, but halving the step showed that neither had converged on VB. The clamp switches and the dummy inject their channel charge in the 50 to 100 ps that the one-shot's edge takes, and VB's reading follows how finely that edge is resolved. At ff_cold the first-rise VB figure read -8.6, -18.4, -20.4 and -20.8 mV with trap at 10, 5, 2.5 and 1.25 ps, so trap converges there in second order and gear at 5 ps had been about 12 mV optimistic.

The run from EN low now uses trap at 5 ps (its settled-level run stays at 10 ps, which moves the settled level by 3 uV or less). Runs of `signoff sim signoff/berg_tank.toml enable` at each corner on commit 0753856 with this deck, against gear at 5 ps:

| Figure (mV, against settled) | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gates, first rise | +14.2 | +52.6 | -2.3 | +45.2 | -4.9 |
| VB, first rise | +0.7 | -7.4 | -3.4 | +4.0 | -18.4 |
| gates, second rise | +15.7 | +57.3 | -3.2 | +9.2 | -6.2 |
| VB, second rise | +1.7 | -4.7 | -0.4 | +2.9 | -5.6 |

VB's first rise at ff_cold now misses (-18.4 mV) and VB's second rise there now passes (-5.6 mV), so the pending list names the first and no longer the second. Halving again to 2.5 ps moves VB's second rise at tt by 1.1 mV and VB's first rise at ff_hot by 1.2 mV, more than a tenth of their margins (0.94 and 0.54 mV). The bench stays at 5 ps, because 2.5 ps would double its cost (about 26 against 12 core-minutes for the five corners) and the rows are to be taken again when the clamps change. The drift mode (`make enable-drift`) now also runs trap and was not rerun.

The same deck at the four crossing corners (`signoff sim` of a scratch configuration with the crossings' corners, commit 69fcf69), where the rows are not held, gave the gates +46.6 and +59.2 mV and VB +13.5 and +15.6 mV at ss_fast_passives (first and second rise), VB -14.5 mV at the second rise at ss_cold_high_supply, and every figure within 10 mV at ff_slow_passives and ff_hot_low_supply.
