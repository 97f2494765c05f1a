# Late start at the slow corners

The tank must be swinging well before the enable one-shot opens the gate clamps, so that the swing's charge shift on the varactor gates leaves through the clamps and not through the 270 kOhm returns.

## What failed

After the clamp revision the band bench still read the gates' mean 10 to 14 mV above its settled level at codes 5 to 7 at ss_hot and 6 to 7 at ss_cold (signoff run of commit 98be7ee), and the enable bench's second rise read +33.5 mV at ss_hot and +22.4 mV at ss_cold. A copy of the band bench cut to code 7 at 0.6 V (extracted tank, ss_hot, commit f09810e) shows why. The bench's 1 mV start dies in the unpumped tank within 5 ns of EN, and the core has gain only from about 7 ns, so the tank grows from about 30 uV. It reaches its amplitude 33 ns after EN, 3 ns before the gate clamps open. Meanwhile the tank's common mode rises by 47 mV with the swing, and the clamp path lags it, so the gates were already 9 mV high at the release and 14 mV high at the read.

After 100 ns low the second enable has no start at all, so there the tank grows from the microvolts of EN's own edges.

## Cause

Nothing in the circuit set the start. A silicon tank would start from its thermal noise, about 50 uV on a few pF, which is no better than the simulation.

## Fix

`bt_kick` gives the tank a start of its own. An rppd and cap_cmim delay after the buffered EN (6.5 ns at tt, 5.1 ns at the fast corners and 8.8 ns at ss_cold) drives an inverter chain, and two 10 fF cap_cmim step TP up and TN down by about 2 mV each at code 7 and 1.08 V. The delay puts the step after the core has gain. Into 4.4 pF a side, about the tank at code 4, the step is 5.1 mV differential at the slow corners, 5.7 mV at tt and 6.3 mV at the fast ones, and it comes 5.1 to 8.8 ns after EN (`signoff sim` of a scratch deck of `bt_kick` alone at each locked corner, not committed). The step on TP comes one inverter after the step on TN, 60 ps later at ff_hot, 91 ps at tt and 158 ps at ss_cold. Two equal steps that far apart excite the tank by 2 cos(pi f t) times one step, so at 2.34 GHz at ss_cold the kick is about 40% of one made at a single instant, and 78% at tt. Matched paths to the two drivers would recover it. Two dummy capacitors give each tank node 10 fF to both rails, so supply noise reaches TP and TN alike. The four capacitors add about 5 fF to the differential tank, which lowers the frequency by about 0.2%.

In the same cut-down band bench (first version of the kick, without the dummies) the tank reached its amplitude at 22 ns, and the gates read 0.55 mV above their settled level against 13.9 mV.

The kick is lost if EN is already high while the supply ramps. The `startup_free` bench wires the blocks without `bt_kick` and holds start-up from the bench's 1 mV start to the same 150 ns as the product.
