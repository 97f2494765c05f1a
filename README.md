# Berg-Tank

Berg-Tank is a 2.4 GHz LC voltage-controlled oscillator, hard IP for the local-oscillator path of an IHP SG13G2 short-range transceiver. It covers 2.360 to 2.5235 GHz from 1.08 to 1.32 V and -40 to 105 C. A complementary cross-coupled pair drives a 2 nH spiral tank, which a 3-bit MIM bank tunes coarsely and inversion-mode PMOS varactors tune finely on VCTRL (0.2 to 1.0 V, frequency falls as it rises). The core tail is switched with the bank code, so the amplitude stays flat across codes. A CML buffer drives a divide-by-16 that loads the tank as the radio's prescaler would, and a peak rectifier reports the amplitude. In test mode a counter measures the divided clock over a window of reference cycles and shifts the count and a pass bit out.

Every block is drawn from the kit's devices (sg13_lv MOS, cap_cmim, rppd, rhigh and sg13g2 standard cells). Only the inductor is a model.

```
            VCTRL   B2..B0                      EN  IREF
              |       |                           |   |
   +----------+-------+-----------+         +-----+---+-----+
   |  bt_varactor   bt_bank        |  VB,VBT |    bt_bias    |
   |        tank nodes TP / TN     |<--------+ (tail diode,  |
   |  bt_ind       bt_core         |         |  VB replica,  |
   +---------------+---------------+         |  block biases)|
                   |                         +---------------+
        +----------+-----------+
        |                      |
     bt_buf                 bt_rect ---> AMPP, AMPN
   LOP, LON <---+
        |
     bt_div2 (/2) -> bt_div2 (/4) -> bt_c2c -> bt_div4 (/16) ---> DIV
                                                   |  TEST gate
                                                   +---> DIVG -> bt_counter (SystemVerilog)
                                                                 REFCLK, RST_N, LO, HI
                                                                 -> SOUT, SVALID
```

## Results

Figures from the CI check run of commit b72a28e (`bash .ci/run` on a clean clone, 2026-12-25), on schematic netlists with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, although the specification holds the band, amplitude and pushing rows to extracted netlists. Five corners run: tt, ss_cold, ff_hot, ss_hot and ff_cold. That run ended SIGNOFF FAIL, because the own-row misses named below were not yet on the pending list, the stale-test bench stopped with a timestep error (since fixed, see doc/stale-test-run.md) and one inductor row lacked its reason. The misses are listed now, so the verdict expected from the same figures is SIGNOFF OPEN.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Lowest frequency reached | at most 2360 MHz | 2278.3 MHz | ff_hot | met, schematic |
| Highest frequency reached | at least 2523.5 MHz | 2643.5 MHz | ss_hot | met, schematic |
| Uncovered part of 2360 to 2523.5 MHz | 0 MHz | 0 MHz | every corner | met, schematic |
| Tank amplitude, least | at least 0.35 V | 0.406 V | ss_hot | met, schematic |
| Tank amplitude, greatest | at most 0.9 V | 0.880 V | ff_cold | met, schematic |
| Tank amplitude, 10 mismatch samples | 0.35 to 0.9 V | 0.644 to 0.721 V | tt | met, schematic |
| Start-up to 90% of final amplitude | at most 150 ns | 22.4 ns | ss_hot | met, schematic |
| Supply pushing, 1.08 to 1.32 V | at most 120 MHz/V | 86.6 MHz/V | tt | met, schematic |
| Test-mode count error, counter in d_cosim | at most 1 count | 0.75 | ss_cold | met, schematic |
| Total power | at most 10.5 mW | 7.22 mW | tt | met, schematic |
| Tank frequency over DIV frequency | 15.99 to 16.01 | 16.000 | every corner | met, schematic |
| Model agreement, counter bench and reset, flow | | | | not built yet |
| Phase noise at 1 MHz (stretch) | at most -110 dBc/Hz | | | not built yet |

Own rows of the configuration (not locked) were met in the same run for the dead tank (count 0, PASS 0, every corner), the test after a good one on a dead tank without RST_N (count 0, PASS 0, tt, from a later run of that bench alone), the still dividers with a static tank (every corner), the amplitude output slope (0.30 V/V or more) and the inductor (Q 9.994 at 2.44 GHz, 19.7 GHz self-resonance). They missed for the varactor's sign of dC/dVCTRL at ff_hot, the core tail headroom at ss_cold and the amplitude output's rise at small amplitude at ff_hot. Every miss is listed with their best figures in `signoff/pending`, and the notes in `doc/` give their causes.

The CI check took about 80 minutes on 8 cores, against an aim of 30. The longest runs are the band bench (24 transients of the whole circuit at each corner) and the test-mode and stale-test runs.

## Commands

```
make          # builds the counter's d_cosim library and runs the typical main bench
make test     # script tests, then signoff run on each configuration in signoff/, then the pending list
```

`signoff` is the project's sign-off tool and must be installed (`signoff help`). It runs the benches at every corner, holds each figure to the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which `make test` prints. The tools used besides it are ngspice 45 with the kit's OSDI models, Verilator (through `ngspice vlnggen`) and Tcl 8.6, with the IHP SG13G2 kit under `$PDK_ROOT`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | 100 uA reference current sunk into the IP |
| EN | in | enable, CMOS; low turns every tail and bias off |
| VCTRL | in | fine tuning, 0.2 to 1.0 V |
| B2, B1, B0 | in | bank code; 7 is the most capacitance and the most tail current |
| LOP, LON | out | CML buffer output |
| DIV | out | divided clock, f/16, CMOS |
| DIVG | out | DIV gated by TEST, the counter's clock |
| AMPP, AMPN | out | DC amplitude output; AMPP - AMPN rises with the tank's peak |
| TEST, REFCLK, RST_N | in | counter start, 40 MHz reference, counter reset |
| LO[7:0], HI[7:0] | in | count limits |
| SOUT, SVALID | out | serial count, MSB first, then PASS, with frame strobe |

The counter (`rtl/bt_counter.sv`) is not part of the `bt_vco` subcircuit. The benches run it beside the transistors through d_cosim.

## Files

circuits/ holds one subcircuit a cell, benches/ one ngspice deck a bench, rtl/ the counter and its d_cosim wrapper, scripts/ the Tcl measurements that the benches call, tests/ their tests and the planted faults, signoff/ the configuration, the locked limits copy and the pending list, and doc/ the design review and notes on design failures.
