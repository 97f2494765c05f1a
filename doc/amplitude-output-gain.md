# Amplitude output rises too little at small amplitude at ff_hot

## What failed

With a 0.3 V peak tank and 1 pF loads, AMPP - AMPN rises by 45.5 mV above its quiet value at ff_hot, against the 50 mV of the `ampout_rise` row. The other corners give 50.6 to 58.7 mV, and the slope from 0.3 to 0.6 V is 0.30 to 0.33 V/V at every corner (ampout bench, CI check run of commit b72a28e).

## Cause

The source followers charge the hold node only on the peaks, and below about 0.3 V peak much of each swing is spent below the follower's turn-on. The hot, fast corner moves that knee further up.

## Fix to come

A larger follower bias relative to the sink current, or followers at lower threshold, to move the knee down. The row stays in `signoff/pending` until then.
