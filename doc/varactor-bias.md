# VB follows |Vtp| further than planned

## What failed

The plan puts the varactor gate return VB near 0.1 V at every corner. The PMOS replica in `bt_bias` gives 0.08 V at ss_cold, 0.22 V at tt and 0.37 V at ff_hot, because its source node sits at 0.44 to 0.59 V instead of 0.6 V.

## Cause

The replica's source node is fed by a PMOS mirror output whose current follows the bias reference without a cascode, so the node moves with process and temperature together with |Vtp|.

## Status

Capacitance still rises with VCTRL in every 0.1 V step at every corner (`varactor_slope`), and the band rows are met, so no row misses. The spread shifts where the varactor's steep region falls within 0.2 to 1.0 V, and a regulated 0.6 V for the replica is the planned fix.
