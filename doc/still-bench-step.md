# Divider ring lost at a coarse step ceiling

The `divdead` and `deadtank` benches hold the tank still, so they need no step fine enough to read a 2.4 GHz frequency. Their job is to see a divider that moves when it should not, and the step ceiling must still show that.

## What failed

We checked the ceiling by forcing the first divider to free-run. An extra bench current into IDIV1 (`iforce vdd idiv1`, in a copy of `divdead`) raises the idle current of its clock devices, which lets the latches ring through the holding offset. At ss_cold the copies gave (`signoff sim` of each copy, one run each):

| Forcing | 10 ps | 25 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|---|
| none | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| 20 uA | 0 / 0 / 0 | | 0 / 0 / 0 | | |
| 25 uA | 1370 / 0 / 0 | 1341 / 0 / 0 | | | |
| 30 uA | 1326 / 1325 / 0 | 1300 / 1299 / 0 | 1282 / 1280 / 0 | | |
| 40 uA | 1230 / 615 / 154 | | | | |
| 60 uA | 1036 / 518 / 129 | 1031 / 515 / 129 | 1033 / 516 / 129 | 0 / 0 / 0 | 0 / 0 / 0 |

Each entry is `div1_edges / div2_edges / div_edges` over 300 ns. At 100 ps and above, a divider that free-runs at 10 ps shows no edge at all, so `divdead` would have passed a free-running divider.

## Cause

The rings run at 1.7 to 2.2 GHz (periods of 450 to 580 ps). Gear integration damps a mode that is sampled only a few times a period, and it damps it faster than the latch loop gain grows it, so the ring never starts in the simulation. 25 uA is just above the point where the ring starts at 10 ps, so it is the hardest case to see.

## Fix

Both benches run with a 25 ps ceiling. It shows the marginal rings at 25 and 30 uA within 2% of the 10 ps edge counts, and is four times finer than the ceiling that lost a ring. A still run of `divdead` at ss_cold takes 22 s against 51 s at 10 ps (13 s at 50 ps, 7 s at 100 ps).

`deadtank` holds EN low, so the bias block cuts every divider current and EN holds the divide-by-4 flops in reset. A free-running CML divider cannot reach DIVG there, and the dividers' own check is `divdead`. We also ran a copy of `deadtank` with EN high at the 25 ps ceiling (tt), to show that a live chain is still counted. It gave count 30 and PASS 1. The still run of `deadtank` takes about 1 min a corner at 25 ps, against about 6 min at the old 5 ps ceiling.

## Trap at 100 ps

When trap became the configuration's default (see the CI budget note), the check above was repeated on trap. Trap does not damp the ring, so it shows it at every ceiling tried: forcing 25 and 30 uA into IDIV1 at ss_cold gave 1364, 1324 and 1310 first-divider edges at 25, 50 and 100 ps. Both benches now set `.options method=trap` themselves, so that a gear default cannot hide the ring again, and run at a 100 ps ceiling. With gear as the configuration's default and no such line, the same copy at 100 ps showed no edge, and with the line it showed 1310. The ring is running by 50 ns, so `divdead` now counts from 50 to 150 ns and reads the held levels at 140 ns, and `deadtank` keeps its 650 ns, which its 22 reference cycles need. A copy of `deadtank` with EN high at 100 ps still counted the live chain (count 30, PASS 1). Each `divdead` run now takes about 4 s and each `deadtank` run about 23 s.
