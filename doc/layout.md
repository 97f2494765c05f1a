# Tank cell layout (bt_tank)

bt_tank is drawn by `layout/bt_tank.tcl`, a Magic script on the kit's device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rhigh, rppd) with every wire placed by hand. `make layout` runs it in batch with the kit's magicrc and writes `build/layout/bt_tank.mag` and `build/layout/bt_tank.gds`, the file that `signoff/bt_tank.toml` judges. The script flattens the cell, so every port is a label on metal in the top cell.

The sizes that the bank may still change (bank unit MIM, fixed MIM, coupling MIM, switch and tail fingers, resistor lengths) are variables at the top of the script, typed from `circuits/` (bank unit MIM 12.8 um, fixed MIM 17.2 um, tail sections of 144, 12, 24 and 48 fingers). Positions that depend on them are derived, so a new bank size needs only those lines.

## Floorplan

The cell is 95.4 um wide and 335.4 um tall (32011 um2). It is mirror-symmetric about the vertical TP/TN axis, TP on the left and TN on the right. From the bottom:

| Block | Height (um) | Contents |
|---|---|---|
| Code logic | -4 to 9 | the kit's sg13g2_inv_1 and sg13g2_inv_2 cells on shared rails, tail section switches, code lines |
| Tail array | 10 to 21 | two rows of 3 um fingers, substrate tie rows between them |
| NMOS pair | 21 to 30 | 5 um fingers, L 0.25 um |
| PMOS pair | 31 to 41 | 5 um fingers, L 0.15 um, in the pair's own well |
| Well bias | 42 to 66 | decoupling MIM on the left, rhigh divider on the right |
| Bank | 66 to 206 | seven units and a dummy row at each end |
| Fixed MIMs | 208 to 258 | fixed_p under TP, fixed_n under TN |
| Varactors | 258 to 331 | coupling MIMs, varactor PMOS, gate clamps and their series rppd, gate returns, clamp_gates and VB lines |

TP and TN run as TopMetal2 straps, 12 um wide, at x = -12 and +12 um, from the NMOS pair to the coupling MIMs (19.9 to 259.6 um). Every MIM with a tank top plate sits under its strap and is tied to it by a TopVia2 array. Bottom plates reach their strap through a Metal5 tab, TopVia1 and TopVia2. The pins tp and tn are labelled halfway along the straps (y = 139.75 um), which is where the inductor must land.

## Matching

- Cross-coupled pairs: the NMOS pair is 22 segments of two fingers plus a dummy at each end. The right half is the left half with the two devices swapped, and the left half places pair_np at positions 1, 3, 5, 7, 8 and 9 from the axis, whose sum equals that of pair_nn's positions, so both centroids lie on the axis. The PMOS pair is 12 segments of eight fingers in ABBAAB from the axis on both sides, with a two-finger dummy at each end.
- Drains take the inner stripes of each segment, so the tank sees no outer diffusion and the junction areas equal the schematic's as/ad. Each gate is strapped only at the end that lies under its own track, and the five tracks of a row run tp, tp, source, tn, tn, so the two tank nets never run side by side.
- Tail: the four sections form one array of two rows, each section split in halves mirrored about the axis, b0 to b2 from the centre outwards and the base section outside them, with a dummy at each row end tied to vss.
- Bank: the units are one column of rows in the order b2, b1, b2, b0, b2, b1, b2, so b2 and b1 sit around the b0 unit, with a dummy row at each end. The dummy MIMs have both plates on their strap, so they add no device.
- Substrate ties: tie rows run above and below every NMOS row, each bank switch has tie rows of its own, each varactor clamp has a ptap strip beside it, and the rhigh resistors keep their generator guard rings. The standard cells carry their own rail ties.

The std-cell inverters of bt_core and bt_bank are the kit's cells, read from the kit's GDS after `gds readonly true` and flattened with the rest. The schematic keeps them unchanged.

The varactor gate clamps (xclamp_p and xclamp_n, 2 um by 0.13 um, one finger) stand in the space between each varactor well and the TopMetal2 jumper that lifts the coupling MIM's top plate to its gate track, at x = -39.2 and +39.2 um and y = 309.7 to 311.7 um. Each reaches its gate through its series rppd (xseries_p and xseries_n, 0.5 um by 1.7 um, about 1 kOhm), drawn straight by the kit's generator without a guard ring and standing under the inner edge of the jumper's Metal3 at x = -40.45 and +40.45 um, body y = 311.0 to 312.7 um. The outer stripe reaches the rppd's lower head (y = 310.7 um) through a short Metal2 stub, and the upper head (y = 313.0 um) climbs by Via2 into the jumper's Metal3. The inner stripe climbs on Metal2 over the clamp's own ptap strip to the VB line at the top of the cell. Both gates join the clamp_gates line, Metal3 at y = 316.2 um between the varactor well tie and the return resistors, and the clamp_gates pin is labelled on it at the axis. Magic writes rppd without EXTBlock and rhigh without nSD and EXTBlock, so the script's last step adds EXTBlock over every resistor body and nSD over the rhigh bodies only. Magic writes pSD over both, so the script passes the step the rppd bodies' positions.

The gate nodes set Kvco, so the clamps' source and drain contacts come from opposite ends of the finger, the gate riser is drawn inboard, away from the jumper, and the rppd lies under the jumper, whose Metal3 its upper head meets directly. This holds the wiring added to each gate node to 0.54 fF, against 0.7 fF when the 4 um clamp drain met the jumper's Metal3 directly and 1.3 fF with full-length contacts and the riser beside the jumper (sums of the gate nodes' wiring capacitors in build/tank/bt_tank.spice from `make extract`, with and without the clamps). The node between each rppd and its clamp carries another 0.57 fF of wiring, 0.11 fF of it to the gate. The other 0.46 fF is over 100 kOhm at 2.44 GHz against the rppd's 1 kOhm, so the gate sees it almost whole.

## Series resistance of the tank wiring

The extraction is C-only, so the series resistance is estimated by hand from the kit's typical figures in its Magic extraction rules: TopMetal2 11 mOhm/sq, TopMetal1 18 mOhm/sq, Metal2 to Metal5 88 mOhm/sq, TopVia2 1.1 Ohm, TopVia1 2.2 Ohm and Via1 to Via4 9 Ohm a cut. Each path starts at the tank pin halfway along the strap.

| Path, one side | Parts | Resistance (Ohm) |
|---|---|---|
| Strap to either end | TopMetal2, 119 um by 12 um, 9.9 squares | 0.11 |
| Bank unit top plate, farthest unit | 48 um of strap, 36 TopVia2 cuts | 0.08 |
| Fixed MIM top plate | 78 um of strap, 32 TopVia2 cuts | 0.11 |
| Fixed MIM bottom plate | 90 um of strap, TopMetal2 arm, 20 TopVia2 and 92 TopVia1 cuts, Metal5 lane | 0.22 |
| Coupling MIM bottom plate | 116 um of strap, 18 TopVia2 and 78 TopVia1 cuts, plate spreading | 0.23 |

The strap and the bank feeds stay under 0.2 Ohm. The fixed and coupling bottom-plate paths are near 0.2 Ohm, behind 0.4 pF and about 0.5 pF, so their cost in amplitude is well under 1%.

Two further paths are in series with a device rather than with a tank capacitor, and are higher:

- Bank switch to its MIM, per side: 18 Via1 and 18 Via2 cuts on the six stripes, the Metal3 track over the switch, then Metal3 and Metal4 with 60 Via3 and 42 Via4 cuts under the plate, about 1.5 Ohm. This adds to the on-resistance of the 55 um switch.
- Pair row to its strap, per side: the Metal3 drain track along the row (about 1.1 Ohm for the distributed fingers) and an 8 um stack of Via3 to TopVia2 (about 0.5 Ohm). This degenerates the pair by a few percent of 1/gm.

Larger via arrays on these two paths were tried and cost capacitance that the tank row cannot spare (see below).

## Extraction

Magic writes every finger of a MOS as a device of its own, with ng = 1 and `pre_layout=0`. The kit's models scale the outer fringe capacitance of a device as 1/ng, so a row of single-finger devices carries that fringe once a finger instead of once a device. Forty-eight 5 um fingers of the PMOS pair at the tank's bias (tt, 0.84 V, 2.44 GHz, .ac) give 131.1 fF as separate devices and 107.5 fF as one device with ng = 48, which is the form the schematic uses. Over the whole cell at tt the finger-by-finger netlist gives 1.639 pF on the code-0 capacitance row and the merged one 1.490 pF, and merging the pair alone accounts for 0.111 pF of the difference.

The sign-off therefore simulates Magic's netlist with its parallel fingers merged (`scripts/merge_fingers.tcl`, built by `make extract` into build/tank/bt_tank.spice, and named by the `extracted` key of the tank cell). Fingers are merged only where model, length, finger width, gate, bulk and both channel nets agree, with their junction areas and perimeters summed. Every wiring capacitance of Magic's netlist is kept. The merged netlist also simulates about 3.5 times faster (edges bench at tt: 62 s against 218 s).

The merged netlist puts the band higher than the schematic, not lower, because the schematic's devices are simulated with `pre_layout=1`, whose overlap and fringe allowance is larger than the wiring that Magic extracts. On the code-0 row at tt the schematic gives 1.558 pF, the same schematic with `pre_layout=0` on every tank device 1.376 pF, and the merged extraction 1.490 pF, so the drawn wiring adds 0.114 pF to the devices while the allowance is 0.182 pF. The tank_cap rows compare the extraction with the schematic as it is simulated, so they hold, but the wiring alone is 14 fF over the 0.10 pF that the plan gave it. The band and amplitude rows on the extracted netlist are the judges. Edges bench at tt: code 0 at 0.2 V reads 2773.1 MHz on the schematic, 2716.6 MHz finger by finger and 2836.3 MHz merged.

## Checks

LU.b (every N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) are rules of the kit's KLayout deck, which signoff's drc check runs with the recommended rules enabled. No script of the project checks them a second time.

`signoff/bt_tank.toml` holds one row a corner on the code-0 differential capacitance between TP and TN (benches/tank_cap.sp, VCTRL 0.2 V, 2.44 GHz, tank held at 0.7 VDD by large inductors, VB at 0.27 V, VBT from a 36u/0.2u diode at 100 uA, codes through 1 kOhm). Each limit is the schematic's figure at that corner plus 0.10 pF.

| Corner | Schematic (pF) | Limit (pF) | Extracted (pF) | Margin (fF) |
|---|---|---|---|---|
| tt | 1.6179 | 1.7179 | 1.5503 | 168 |
| ss_cold | 1.6639 | 1.7639 | 1.6133 | 151 |
| ff_hot | 1.5762 | 1.6762 | 1.4917 | 185 |
| ss_hot | 1.6784 | 1.7784 | 1.6239 | 155 |

Schematic figures are from `signoff sim signoff/bt_tank.toml tank_cap --corner CORNER --schematic --out build/signoff/tankcap_sch_CORNER` and extracted figures from the same command without `--schematic`, both on the cell with the 17.2 um fixed MIMs, the 144-finger tail base and the 2 um gate clamps behind their rppd (commit 16be319). The rppd and the smaller clamps moved every schematic figure by -0.6 to -0.7 fF, and the limits were typed again. The extracted figures are from the merged netlist (see Extraction), so the margins are wide. The same cell finger by finger was within 1.6 fF of its limit at ss_cold before the clamps were added, and the drawn wiring alone adds 0.114 pF at tt against the plan's 0.10 pF.

After every bank change the schematic figures must be taken again and typed into the four rows:

```
make layout extract
for corner in tt ss_cold ff_hot ss_hot; do
    signoff sim signoff/bt_tank.toml tank_cap --corner $corner --schematic --out build/signoff/tankcap_sch_$corner
done
signoff run signoff/bt_tank.toml --only drc,lvs,pex,spec
```

The planted fault `tests/faults/bank_feed_via.patch` leaves out the Via4 arrays under the bank plates, which cuts every switch off from its MIMs. It fails lvs (faults check, 8 s).

## Failures met

- TP shorted to TN. The Metal5 lane of fixed_n ran under the TN feed of the coupling MIM. The lane was cut short of it.
- Tail shorted to vss. The tail dummies had their drain stripes on the tail track while their Metal1 shorted every terminal to vss. Dummies now reach only the source track.
- NMOS pair at 80 um instead of 110 um in LVS. The NMOS and PMOS rows gave their segments the same instance names, and `magic::gencell` with an existing name changes that instance, so the PMOS row re-drew three NMOS segments. Instance names now carry the device type.
- First DRC run: Metal3 and Metal4 pads under 0.144 um2 on the small switches and the bank gate stacks, a Via1 on the inverter link without Metal1 enclosure, code lines at 0.6 um pitch (Metal3 space 0.2 um), and the varactor's full-length source and drain vias 0.105 um from its gate strap (long gates switch the generator to longer vias). Pads were enlarged, the line pitch raised to 0.65 um and the varactor vias shortened.
- The first LVS-clean cell extracted 0.248 pF above the schematic at tt (limit 0.10 pF). Tank tracks ran side by side in the pair rows, the pair drains had outer diffusion, and full-length contacts and vias coupled drains to sources and gates. In steps, each checked at tt: inner drains and separated tank tracks (+0.133 pF), half-length contacts (+0.099 pF), one-sided gate straps (+0.088 pF), drain and source contacts from opposite finger ends (+0.075 pF), shorter varactor contacts (+0.070 pF).
- A gate strap moved to the other end left the TP via bar on the tn half of a row, which LVS caught as cross-wired pair gates. The via rows were fixed to the tank half of each row.
- After the bank grew to 12.8 um units and 55 um switches, the tail dummies came within 0.17 um of the tie bar (M1.b) and the top dummy row's TopMetal1 pad within 1.64 um of fixed_p (TM1.b). The tie bars and the fixed row are now placed from the row width and the bank size.
- The first pair and bank connections had one TopVia2 cut and six Via3 and Via4 cuts a level, several Ohm in series. Strap-wide stacks and Via4 arrays under the bank plates lowered this but added 10 fF at ss_cold and pushed the row over its limit. The pair stacks were narrowed to 8 um, the straps to 12 um, the pair source track and contacts shortened, and the fixed MIMs given a half-width top contact, which brought ss_cold back under its limit with the margin in the table.
