# VB and the varactor's C-V minimum

## What failed

The plan put the varactor gate return VB near 0.1 V at every corner. The first-cut PMOS replica in `bt_bias` gave 0.08 V at ss_cold, 0.22 V at tt and 0.37 V at ff_hot, because its source node was fed by an uncascoded mirror and sat at 0.44 to 0.59 V.

At ff_hot the large-signal capacitance then fell by 1.8 fF (from 129.5 to 127.7 fF) between VCTRL 0.2 and 0.3 V before it rose, so Kvco changed sign at the low end and the `varactor_slope` row missed at ff_hot (varactor bench, CI check run of commit b72a28e).

## Cause

Two things were wrong. The replica's source node followed the mirror's channel-length modulation over process, supply and temperature. More important, VB itself was too high. With VB forced by an ideal source, the C-V minimum sits at a gate-to-well voltage (VB - VCTRL) of -0.1 V at ss_cold, 0 V at tt, ss_hot and ff_cold, and +0.1 V at ff_hot (0.57 V differential drive, 2.44 GHz). Holding the minimum 50 mV below VCTRL = 0.2 V therefore needs VB at or below 0.05 V at ss_cold and about 0.15 V at tt, so the first cut also missed the new `varactor_cv_min` row at tt (0.22 V puts the minimum at 0.2 V).

## Fix

The replica now has 64 fingers of the varactor's 6u/0.5u device, with its well on its source, loaded by an rppd so that it runs at under 1 uA a finger. Its source node is fed by a cascoded copy of IREF into an rppd. At that density Vsg(replica) + (VB - VCTRL at the minimum) stays within about 30 mV over the five corners and the fs and sf crossings, so the minimum's VCTRL is the source node voltage less a constant (operating points of bt_bias alone). At ss_cold VB settles near 0 V, where a passive replica must stop. The C-V minimum there sits at VCTRL = 0.1 V.

| Corner | VB (V) | C-V minimum, VCTRL (V) | Least 0.1 V step of C (fF) |
|---|---|---|---|
| tt | 0.029 | 0.05 | 1.48 |
| ss_cold | 0.004 | 0.10 | 1.44 |
| ff_hot | 0.071 | 0 | 1.49 |

VB is the enable bench's settled level (the replica's running level with the tank running), and the rest comes from `signoff sim signoff/berg_tank.toml varactor` at each corner on the schematic, commit 4fc07cd (the replica has not changed since), about 4.5 minutes a corner. The varactor now saturates in inversion above about 0.7 V, so the least step is at the top of the range, where C rises by about 1.5 fF in 0.1 V. `varactor_slope` is met at all three corners, ff_hot included. ss_hot and ff_cold were not run on the varactor bench.

Because VB is lower than in the first cut at every corner, each code's tuning curve moves towards more capacitance by 0.15 to 0.3 V of VCTRL. At tt the band bench now reads 2237.8 to 2672.4 MHz with no gap (first cut 2241 to 2680 MHz), amplitude 0.675 to 0.710 V (`signoff sim ... band`, commit 0daea07, 13 minutes). The other corners were not rerun.
