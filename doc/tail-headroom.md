# Core tail below saturation at ss_cold

## What failed

At ss, 1.08 V and -40 C the DC operating point leaves the core tail node at 0.081 V with code 7 and 0.102 V with code 0, while the tail needs a Vdsat of about 0.103 V. The tail is therefore 22 mV into triode at code 7, and the tail node exceeds the 100 mV budget by 1.6 mV at code 0. The `headroom_tail` and `headroom_margin` rows miss (headroom bench, ss_cold).

## Cause

The pair takes Vsg + Vgs of about 1.0 V at that corner even with the PMOS well forward-biased by 0.3 V. A unit near IC 0.5 with L = 0.2 um cannot saturate below about 0.1 V at -40 C, and a lower inversion level would widen the tail past the 2 pF budget of the VBT line.

## Status

While the tank oscillates the tail node averages 0.28 to 0.31 V, so the tail current recovers, and amplitude and start-up meet their rows at ss_cold (band and startup benches, CI check run of commit b72a28e). The node voltage while oscillating is from a block-level run. Both rows stay in `signoff/pending` with their best figures. The next attempt is a wider NMOS pair, which lowers Vgs at the cost of pair capacitance, together with a tail unit at lower inversion.
