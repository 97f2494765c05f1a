# First divider rang with a static tank at ss_cold

## What failed

With the tank held still (TP = TN, EN and TEST high), the first `bt_div2` settled after about 30 ns into a small ring, about 50 mV differential at 1.85 GHz, at ss, 1.08 V and -40 C. DIV showed no edge in that run, but a ring that grows with a little more gain would count a dead tank as a live one, which is the failure that the holding offset exists to stop.

## Cause

The clock devices idle at a multiple of the bias diode current, and in a static hold both latches conduct. The ring starts when the product of the two hold pairs' gm and load exceeds about 2. The 40 mV holding offset moves only a little current from one latch to the other, so a larger offset mostly adds gain and makes the ring worse. A lower idle current stopped the ring but left the second divider unable to divide at 2.7 GHz and 0.35 V at ff_hot and ss_hot.

## Fix

The hold pairs were cut from 12 um to 8 um, which takes the static loop gain at ss_cold from 2.25 to 1.98. The buffer loads were raised from 2.82 um to 4.2 um long for more clock swing, so that the dividers still divide at 2.7 GHz and 0.35 V at every corner. The margin to the ring is only a few percent, so the `divdead` rows run at every corner. Both dividers held still and DIV showed no edge at all five corners, and the main bench divided by 16 at all five (CI check run of commit b72a28e).
