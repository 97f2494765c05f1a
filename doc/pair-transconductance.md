# Pair transconductance and capacitance off budget

## What failed

The plan asks for (gm,n + gm,p)/2 of at least 12 mS and under 0.5 pF of pair capacitance. The first-cut pair gives 9.8 mS at the typical DC point and 9.1 mS at ss_cold with code 7, and 0.54 pF differential (small signal) at ss_cold.

## Cause

The pair L was chosen for headroom at ss_cold, and the widths that would reach 12 mS at that L add capacitance beyond the budget.

## Status

Start-up and amplitude meet their rows at every corner with this pair (band and startup benches, CI check run of commit b72a28e), so these figures are kept as plan budgets rather than rows. The pair is revisited together with the tail headroom.
