# VB and the varactor gates across enable

## Design

VB comes from a replica of the varactor PMOS (64 fingers of its 6u/0.5u device, well tied to source) whose source node `top` is fed by a cascoded copy of IREF into an rppd. A quarter of IREF is copied by a cascoded NMOS from the tail diode and mirrored up eight times by a cascoded PMOS mirror. The replica's drain `vb_raw` is loaded by an rppd, so it runs at under 1 uA a finger. At that density the replica's Vsg follows the varactor's C-V minimum over process and temperature to within about 30 mV, so VB - VCTRL at VCTRL = 0.2 V stays on the inversion side of the minimum. The replica is passive, and `vb_raw` is filtered into VB by rhigh and cap_cmim with the corner near 80 kHz as before.

At ss_cold the C-V minimum sits at a gate-to-well voltage of about -0.1 V, so VB would have to go below ground to follow it. VB then settles near 0 V and the minimum sits at VCTRL = 0.1 V. At every other corner it sits at or below 0.05 V.

| Corner | top (V) | VB (V) | C-V minimum, VCTRL (V) |
|---|---|---|---|
| tt | 0.380 | 0.029 | 0.05 (varactor bench) |
| ss_cold | 0.383 | 0.004 | |
| ff_hot | 0.361 | 0.071 | |
| ss_hot | 0.378 | 0.037 | |
| ff_cold | 0.373 | 0.027 | |

The operating points come from `op` on bt_bias alone at each corner. The C-V minimum column is from `signoff sim ... varactor`, and blank cells were not run.

## Enable

When EN rises, the tank's common mode falls from about 1.17 V to 0.84 V within 5 ns, and the 2.5 pF coupling capacitors carry that step onto the varactor gates. We remove the charge error at its cause. For about 35 ns after EN a one-shot (`clamp`) closes one 4 um NMOS from each gate to VB and a 2 um NMOS across VB's filter resistor, so the gates, VB and the coupling capacitors settle to the replica level while the common mode settles and the tank starts. The one-shot is an rhigh and cap_cmim delay after EN, two inverters and a NOR2 from the kit's standard cells. Its delay node is cleared while EN is low, so a second enable after a short low gets the full pulse.

Recharging the gates takes about 2 pC after the common-mode step. The replica therefore runs at about 200 uA, so that `vb_raw` can source that charge within the pulse. That adds about 0.3 mW at 1.2 V. The cascode gates are each made from a diode at the cascode's own current density plus an IR drop of about 0.2 V, and both come up within a few ns of EN, because none of them hangs on the slow pbias line.

## Noise

While running, the clamp switches are off, so each gate node gains only the drain junction and overlap of one 4 um NMOS (a few fF beside 2.5 pF), and VB gains those of the two gate switches and the bypass switch. The gates swing about 0.3 V below ground at the lowest VB, which can forward-bias the added n+ junctions slightly at the peaks. The returns are unchanged at 272 kOhm. The VB filter keeps its 80 kHz corner, but with a quarter of the resistance and four times the capacitance, so the filter resistor's noise density at VB is half of what it was. The replica now runs at a far higher current, so its own noise at `vb_raw` is lower as well. This was not checked in .noise.

## Results

Figures from `signoff sim signoff/berg_tank.toml enable` on the schematic, code 4, VCTRL 0.6 V, from an operating point with EN low. The settled levels come from the operating point with EN high, where no DC current flows in the gate returns, so the gates' mean settles exactly at VB.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gates 50 ns after EN less settled (mV) | 8.4 | | |
| VB 50 ns after EN less settled (mV) | -12.7 | | |
| gates 50 ns after the second EN less settled (mV) | 14.8 | | |
| VB 50 ns after the second EN less settled (mV) | -4.2 | | |

The first-cut bias gave -456 mV and -278 mV for the first pair of figures at tt (same bench, before the change).

## Failures met

- The first replica, loaded by an NMOS current sink, held VB at the sink's knee (0.01 to 0.09 V) at every corner, so it did not act as a replica. An rppd load replaced the sink.
- The cascode gate biases first hung on the pbias line and on PMOS mirrors at L = 0.5 um, whose gate capacitance of about 2 pF took 30 to 115 ns to charge after EN. The mirrors moved to L = 0.2 um and the cascode gates to their own fast diode branches.
- With the replica at about 20 uA, the source node `top` sagged through its rppd while the replica recharged the gates, which then took 30 ns to come within 30 mV. The replica current was raised to about 200 uA.
- The gate switches rectify the gate swing while the tank runs during the pulse. An NMOS switch conducts harder when the gate node dips, so the gates' mean sits above VB by about sigma^2 / (2 (VDD - Vt - VB)), 15 to 25 mV at full amplitude. One transistor per gate cannot cancel this (a complementary pair would), and releasing the clamp before the tank swings leaves the swing-induced common-mode shift of about +60 mV instead. This sets the residual error of the gates, which then relaxes through the returns.
- The clamp switches inject their channel charge into VB when they open, a step of a few mV. The filter capacitor was quadrupled (with a quarter of the resistance) to reduce it, and the bypass switch was cut from 4 um to 2 um.
