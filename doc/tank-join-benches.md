# Benches broken by the joined tank cell

Core, bank and varactors now sit inside `bt_tank`, which `bt_vco` instantiates as `xtank`. The sign-off library lists `bt_tank` as a leaf, with the three cells' files as its schematic, and no longer lists `bt_core`, `bt_bank` or `bt_varactor` on their own.

## What failed

Two benches stopped at the first line that touched the old hierarchy (`signoff sim`, tt and ss_cold):

- `headroom` read `v(xdut.xcore.tail)` and the core devices under `xdut.xcore`, and ngspice reported "no such device or model name n.xdut.xcore.xtail_base.nsg13_lv_nmos";
- `varactor` instantiates `bt_varactor` alone, and ngspice reported "unknown subckt" because signoff no longer supplies that cell.

## Fix

The headroom bench now reads the tail node and the core devices under `xdut.xtank.xcore`. At ss_cold it gives the figures it gave before the join (tail node 0.1016 V, least margin -0.022 V), both still listed in `signoff/pending`. Note that `@n` device reads need the schematic, so this bench must change again once the tank is extracted.

The varactor bench is not fixed yet. A copy with `.include circuits/bt_varactor.spice` ahead of its parameters ran at tt in 83 s and gave `dc_dv_sign` 1 (least step 1.35 fF, swing 204.7 fF), so that one line is enough. Until then the `varactor_slope` row has no figure.
