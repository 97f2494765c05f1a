# Core tail below saturation at ss_cold

## What failed

At ss, 1.08 V and -40 C the DC operating point leaves the core tail node at 0.103 V with code 0 and about 0.074 V with code 7, while the tail's saturation voltage is 0.103 V. The tail is 29 mV into triode at code 7, and the tail node is 3 mV above the 100 mV budget at code 0. The `headroom_tail` and `headroom_margin` rows miss (headroom bench, ss_cold, after the tail was re-proportioned to the wider bank).

## Cause

The two rows pull against each other. The tail node is set by the pair, VDD - (Vsg + Vgs), and it falls as the code adds tail current: 26 mV between codes 0 and 7 here, and at least about 19 mV even with both pairs in weak inversion, since each pair's Vgs moves by n Ut ln(57.5/40). The tail's saturation voltage does not fall below about 0.09 V at -40 C however wide the tail is made, because it approaches a few Ut in weak inversion: a DC sweep of one tail unit at 33 uA gave 0.103, 0.096 and 0.092 V for 12, 24 and 48 um at L = 0.2 um (ss, -40 C). Both rows would need the code-7 node above about 0.09 V and the code-0 node below 0.1 V, a window of about 10 mV for a spread of 19 mV or more.

## Attempts

Each attempt was run with `signoff sim signoff/berg_tank.toml headroom --corner ss_cold`.

| Attempt | Change | tail_v (code 0) | margin_min_v (code 7) |
|---|---|---|---|
| 0 | first cut | 0.1016 V | -0.022 V |
| 1 | tail re-proportioned to the wider bank (base 40 units, sections 2.5, 5 and 10) | 0.1033 V | -0.0252 V |
| 2 | as 1, NMOS pair 110 um to 220 um | 0.1265 V | -0.0015 V |
| 3 | as 2, tail units and the bias diode twice as wide | 0.1302 V | +0.0098 V |
| 4 | as 1, tail sections of 3, 6 and 12 units, kept for the amplitude spread (see below) | 0.1034 V | -0.0293 V |

Attempt 3 saturates the tail but raises the node further, and it doubles the NMOS pair's capacitance on the tank (about 0.15 pF, which the band plan cannot carry) and the tail's gate line (past its 2 pF budget). Attempt 4 is kept in the design, because the larger sections narrow the amplitude spread over codes at ss_hot (code 7 at 1.0 V: 0.390 V with sections of 2.5, 5 and 10 units, 0.421 V with 3, 6 and 12, edges bench at ss_hot), which matters more than a few mV of DC tail headroom that the oscillating tank does not use.

## Status

While the tank oscillates the tail node averages 0.28 to 0.31 V, so the tail current recovers, and amplitude and start-up meet their rows at ss_cold. Both rows carry `out_of_reach` in `signoff/berg_tank.toml` with the four attempts above, and stay printed as unmet in `signoff/pending`. With a code-switched tail on one pair the two rows exclude each other. A design that could meet both would keep the pair's current density constant across codes, for example NMOS pair slices switched with their own tail sections, so that only the PMOS pair's Vsg moves with the code. It has not been tried.

## Why CI reads 0.1107 V

The clean-clone CI runs since commit f347ebd give 0.1107 V and -0.0246 V, against 0.1034 V and -0.0293 V for attempt 4. The difference is the tail base, which was cut from 40 to 36 units when the fixed MIMs were grown for the extracted tank (commit f61d02e). Less tail current lowers both pairs' Vgs, so the tail node rises and the tail moves a little further from triode. A copy of the present design with the base at 40 units (160 fingers in the schematic and the layout, `signoff sim signoff/berg_tank.toml headroom --corner ss_cold` on its extraction) reads 0.1033 V and -0.0293 V, as attempt 4 did, and the design at commit eceb3ef reads 0.1107 V and -0.0246 V the same way. The VB replica and the drawn tank moved neither figure (0.1033 V at commit 62ac727, after both).
