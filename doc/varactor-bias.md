# VB follows |Vtp| further than planned

## What failed

The plan puts the varactor gate return VB near 0.1 V at every corner. The PMOS replica in `bt_bias` gives 0.08 V at ss_cold, 0.22 V at tt and 0.37 V at ff_hot, because its source node sits at 0.44 to 0.59 V instead of 0.6 V.

At ff_hot the high VB pushes the bottom of the control range towards the varactor's depletion minimum. The large-signal capacitance then falls by 1.8 fF (from 129.5 to 127.7 fF) between VCTRL 0.2 and 0.3 V before it rises, so Kvco changes sign at the low end and the `varactor_slope` row misses at ff_hot. It is met at the other four corners (varactor bench, CI check run of commit b72a28e).

## Cause

The replica's source node is fed by a PMOS mirror output whose current follows the bias reference without a cascode, so the node moves with process and temperature together with |Vtp|.

## Fix to come

A regulated 0.6 V for the replica's source node, so that VB stays near 0.6 V - |Vtp| and the varactor stays in inversion down to VCTRL = 0.2 V. The row stays in `signoff/pending` until then.
