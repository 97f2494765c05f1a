# Benches broken by the joined tank cell

Core, bank and varactors now sit inside `bt_tank`, which `bt_vco` instantiates as `xtank`. The sign-off library lists `bt_tank` as a leaf, with the three cells' files as its schematic, and no longer lists `bt_core`, `bt_bank` or `bt_varactor` on their own.

## What failed

Two benches stopped at the first line that touched the old hierarchy (`signoff sim`, tt and ss_cold):

- `headroom` read `v(xdut.xcore.tail)` and the core devices under `xdut.xcore`, and ngspice reported "no such device or model name n.xdut.xcore.xtail_base.nsg13_lv_nmos";
- `varactor` instantiates `bt_varactor` alone, and ngspice reported "unknown subckt" because signoff no longer supplies that cell.

## Fix

The varactor bench includes `circuits/bt_varactor.spice` itself, since the block is no longer a listed cell, and so judges the varactor on its schematic.

Once the tank was drawn, the benches simulate its extracted netlist, in which the core's nets are flat (`xcore_tail`) and its devices carry extracted names. The headroom bench therefore copies the extracted tail, tank and well voltages onto one probe finger of each tail and pair device and reads their Vds - Vdsat (dividers still read directly, as they are schematics). At ss_cold it gives tail node 0.1033 V and least margin -0.0293 V, the same as the schematic with the same sizes, and both rows stay in `signoff/pending`. The enable bench reads the varactor gates as `xtank.xvaractor_gate_p` and `xtank.xvaractor_gate_n`.
