# Second divider stopped at ss with fast passives

## What failed

At the crossing of slow MOS with fast passives (ss, 1.08 V, 27 C, rppd and MIM bcs), the main bench found no DIV edge (`make crossings`, main at ss_fast_passives). The tank ran at 1.30 V peak to peak differential, the LO buffer gave 0.77 V and the first divider 0.59 V, but the second divider only passed a 0.09 V ripple, so the divide-by-4 never toggled. At the opposite crossing (ff with slow passives) the same chain gave 1.31, 1.70 and 2.33 V.

## Cause

Every CML stage takes a fixed current from the bias mirror and drops it across rppd loads. Fast rppd lowers each load, and slow MOS with 1.08 V lowers the clock devices' drive, so the swing shrinks from stage to stage until the second divider's clock devices no longer switch. The locked corners pair slow MOS with slow rppd, which hides this.

## Fix

The buffer tail was raised from 1.2 to 1.5 mA (xtail from 24 to 30 diode units). At ss_fast_passives the buffer then gives 0.93 V, the first divider 0.72 V and the second 0.72 V, and DIV toggles (debug run of the main bench with the chain's nodes saved). Longer buffer loads (5.2 um instead of 4.2 um) also restored the division, with 0.66 V out of the first divider, but lower the buffer's output common mode, so the tail was chosen. The supply current rises by 0.3 mA.

A bias whose current follows 1/R of the rppd would keep every swing constant over the passive corners, and is the better fix for a later revision.
