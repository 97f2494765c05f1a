# Amplitude output rises too little at small amplitude at ff_hot

## What failed

With a 0.3 V peak tank and 1 pF loads, AMPP - AMPN rose by 45.5 mV above its quiet value at ff_hot, against the 50 mV of the `ampout_rise` row. The other corners gave 50.6 to 58.7 mV (ampout bench, CI check run of commit b72a28e).

## Cause

The 6 x 6 um coupling capacitors (54 fF) formed a divider with the follower gate and the 4 um followers ran near moderate inversion, so much of each small swing was lost before the followers conducted. The hot, fast corner moves that knee further up.

## Attempts

Each attempt was run with `signoff sim signoff/berg_tank.toml ampout --corner ff_hot`.

| Attempt | Change | rise_v at ff_hot | slope |
|---|---|---|---|
| 0 | first cut | 45.5 mV | 0.297 V/V |
| 1 | followers and replicas 4 um to 10 um (weaker inversion) | 46.9 mV | 0.285 V/V |
| 2 | as 1, coupling capacitors 6 um to 12 um (216 fF) | 59.9 mV | 0.342 V/V |

## Fix

Attempt 2 is kept. The rise is 59.9 mV at ff_hot and 63.9 to 74.3 mV at the other four corners, with slopes of 0.34 to 0.37 V/V (the same bench at tt, ss_cold, ss_hot and ff_cold). The larger coupling capacitors load each tank node with about 14 fF through the follower gate instead of about 7 fF, which the band figures include.
