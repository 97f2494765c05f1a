# Berg-Tank datasheet

Berg-Tank is a 2.4 GHz LC voltage-controlled oscillator for the local-oscillator path of a short-range transceiver on IHP SG13G2. A complementary cross-coupled pair drives a 2 nH spiral tank. A 3-bit MIM bank tunes it coarsely and inversion-mode PMOS varactors, AC-coupled to the tank, tune it finely on VCTRL (0.2 to 1.0 V, frequency falls as VCTRL rises). The core tail is switched with the bank code, which keeps the amplitude flat across codes. A CML buffer drives a divide-by-16 that loads the tank as the radio's prescaler would, a peak rectifier reports the amplitude, and in test mode a counter measures the divided clock over eight 40 MHz reference cycles and shifts the count and a PASS bit out.

The IP runs from 1.08 to 1.32 V and -40 to 105 C and takes 8.9 mW at 1.2 V and 27 C with code 7. Its figures below come from the clean-clone CI run of commit 332e534 (`bash .ci/run`, 2026-12-26), in which `signoff run` of each configuration ran whole, unless a figure names another run.

## Block diagram

```
            VCTRL   B2..B0                        EN  IREF
              |       |                             |   |
   +----------+-------+-------------+         +-----+---+-----+
   |  bt_tank, drawn: bt_varactor,  |  VB,VBT |    bt_bias    |
   |  bt_bank, bt_core; TP / TN     |<--------+ (tail diode,  |
   |  bt_ind (model, not drawn)     |  clamp  |  VB replica,  |
   +---------------+----------------+         |  block biases)|
                   |      ^                   +---------------+
                   |      +---- bt_kick (start-up kick from EN)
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

| Block | Cell | Function |
|---|---|---|
| Tank | bt_tank (drawn): bt_core, bt_bank, bt_varactor | cross-coupled pair and switched tail, 3-bit MIM bank, varactors with gate clamps |
| Inductor | bt_ind | 2 nH differential spiral on TopMetal2, Q 10 at 2.44 GHz (model, not drawn) |
| Bias | bt_bias | tail diode from IREF, VB replica of the varactor, block currents, enable clamp one-shot |
| Buffer | bt_buf | CML buffer, about 1.2 mA tail at tt |
| Dividers | bt_div2 (x2), bt_c2c, bt_div4 | two CML divide-by-2 stages, CML-to-CMOS, CMOS divide-by-4 with the TEST clock gate |
| Rectifier | bt_rect | peak detector for AMPP and AMPN |
| Start-up kick | bt_kick | a differential step of about 5 mV onto TP and TN, 5 to 9 ns after EN |
| Counter | rtl/bt_counter.sv | test-mode counter, SystemVerilog |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | 100 uA reference current sunk into the IP |
| EN | in | enable, CMOS; low turns every tail and bias off, leaving leakage, the core's well divider and the VB precharge: 2.6 uA at ss_cold, 4.4 uA at tt, 4.8 uA at ss_hot, 5.4 uA at ff_cold and 25.3 uA at ff_hot (model bench, CI run of commit 332e534) |
| VCTRL | in | fine tuning, 0.2 to 1.0 V |
| B2, B1, B0 | in | bank code; 7 is the most capacitance and the most tail current |
| LOP, LON | out | CML buffer output |
| DIV | out | divided clock, f/16, CMOS |
| DIVG | out | DIV gated by TEST, the counter's clock |
| AMPP, AMPN | out | DC amplitude output; AMPP - AMPN rises with the tank's peak |
| TEST, REFCLK, RST_N | in | counter start, 40 MHz reference, counter reset |
| LO[7:0], HI[7:0] | in | count limits |
| SOUT, SVALID | out | serial count, MSB first, then PASS, with frame strobe |

## Electrical characteristics

The electrical table covers the five locked corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 105 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C), each with the kit's matching MOS, resistor and MIM corner. The least and greatest figures name their corner, and typical is tt. Frequencies are read as the enabled product runs: from an operating point with EN low, EN rising with the enable one-shot acting, over 10 periods from 4 ns after the one-shot ends, with trap at a 10 ps ceiling. Halving the step raised the band edges by 0.12 to 0.21% (`doc/ci-budget.md`), so the true frequencies sit slightly above the figures. The band and model benches read the amplitude where it has settled: where it still moves at the read, the run goes on in 10 ns steps (code 7 at the slow corners). The amplitude rows hold over both benches' runs: every code at 0.2 and 1.0 V (band) and at 0.6 V (model).

"Transistors, tank extracted" means the circuit in ngspice with the tank cell from its C-only extraction (Magic's netlist with its parallel fingers merged) and every other block as a schematic with estimated wire loads. The benches that read the tank, VB and the gates simulate every analog block with the divide-by-4 replaced by its clock pin (`benches/bt_vco_analog.spice`), and the benches that read DIV, the count or the supply current the whole bt_vco with its loads. signoff's own table prints such rows as "met on the schematic", because the configuration also holds schematic blocks. Three rows use a block and the bias alone, as named.

The table was typed out by `tclsh scripts/datasheet_table.tcl` from that run's `spec/values.csv`.

| Parameter | Limit | Least | Typical (tt) | Greatest | Unit | Runs | Source |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached, any code, control 0.2 to 1.0 V | at most 2360 | 2138.5 (ss_hot) | 2205.4 | 2251.4 (ff_hot) | MHz | 5 | transistors, tank extracted |
| Highest frequency reached, any code, control 0.2 to 1.0 V | at least 2523.5 | 2725.9 (ss_hot) | 2768.8 | 2790.2 (ff_hot) | MHz | 5 | transistors, tank extracted |
| Part of 2360 to 2523.5 MHz that no code reaches with control 0.2 to 1.0 V | at most 0 | 0 (tt) | 0 | 0 (tt) | MHz | 5 | transistors, tank extracted |
| Differential tank amplitude (peak), least over codes and control | at least 0.35 | 0.40041 (ss_hot) | 0.65982 | 0.78022 (ff_cold) | V | 5 | transistors, tank extracted |
| Differential tank amplitude (peak), greatest over codes and control | at most 0.9 | 0.51439 (ss_hot) | 0.69973 | 0.86053 (ff_cold) | V | 5 | transistors, tank extracted |
| Differential tank amplitude (peak), least over the model bench's runs (every code at 0.6 V, codes 0 and 7 at 0.2 to 1.0 V, code 3 at 0.4 V) | at least 0.35 | 0.40041 (ss_hot) | 0.65982 | 0.78022 (ff_cold) | V | 5 | transistors, tank extracted |
| Differential tank amplitude (peak), greatest over the model bench's runs (every code at 0.6 V, codes 0 and 7 at 0.2 to 1.0 V, code 3 at 0.4 V) | at most 0.9 | 0.51439 (ss_hot) | 0.69973 | 0.86053 (ff_cold) | V | 5 | transistors, tank extracted |
| Differential tank amplitude (peak), least, mismatch samples | at least 0.35 | 0.66252 (tt sample 10) | - | 0.69733 (tt sample 5) | V | 10 | transistors, tank extracted, 10 samples |
| Differential tank amplitude (peak), greatest, mismatch samples | at most 0.9 | 0.6786 (tt sample 10) | - | 0.70931 (tt sample 4) | V | 10 | transistors, tank extracted, 10 samples |
| Enable to 90% of final amplitude, from a 1 mV differential start | at most 150 | 8.2859 (ff_cold) | 12.114 | 22.876 (ss_hot) | ns | 5 | transistors, tank extracted |
| Enable to 90% of final amplitude without the start-up kick, as when EN is high while the supply ramps, from a 1 mV differential start | at most 150 | 8.3215 (ff_cold) | 11.824 | 27.072 (ss_hot) | ns | 5 | transistors, tank extracted, without bt_kick |
| Supply pushing, magnitude, worst over the control range | at most 120 | 77.25 (tt) | 77.25 | 77.25 (tt) | MHz/V | 1 | transistors, tank extracted |
| Total supply power, enabled, test mode off | at most 10.5 | 8.8854 (tt) | 8.8854 | 8.8854 (tt) | mW | 1 | transistors, tank extracted, code 7 |
| Varactor gates' mean level 50 ns after EN, from an operating point with EN low, less its settled level | at least -10, at most 10 | -9.0936 (ff_cold) | -2.9205 | 7.1836 (ss_cold) | mV | 5 | transistors, tank extracted |
| VB 50 ns after EN, from an operating point with EN low, less its settled level | at least -10, at most 10 | -7.7545 (ff_cold) | -2.4805 | -0.5103 (ss_hot) | mV | 5 | transistors, tank extracted |
| VB 50 ns after EN rises again after 100 ns low, less its settled level | at least -10, at most 10 | -8.9967 (ff_hot) | -2.3359 | -0.29751 (ss_hot) | mV | 5 | transistors, tank extracted |
| AMPP - AMPN at 0.3 V tank peak less that of a quiet tank, 1 pF loads | at least 0.05 | 0.059934 (ff_hot) | 0.066833 | 0.07442 (ss_cold) | V | 5 | schematic: rectifier and bias, tank driven |
| AMPP - AMPN from 0.3 to 0.6 V tank peak, over the amplitude step, 1 pF loads | at least 0.2 | 0.34266 (ff_hot) | 0.35528 | 0.36838 (ss_cold) | V/V | 5 | schematic: rectifier and bias, tank driven |
| VCTRL of the varactor's large-signal C-V minimum, 0.05 V steps from 0 to 0.4 V | at most 0.15 | 0 (ff_hot) | 0.05 | 0.1 (ss_cold) | V | 5 | schematic: varactor and bias |
| Phase noise at 1 MHz offset, estimate from .noise and the tank Q | at most -110 | -116.51 (tt) | -116.51 | -116.51 (tt) | dBc/Hz | 1 | estimate from .noise, tank extracted |

The main bench, started from EN low and read 100 ns after EN (same run, every corner), gives a tank frequency over DIV frequency of 15.9987 (ss_cold) to 16.0000 against 15.99 to 16.01, and a DIV duty cycle of 49.29% (ss_cold) to 49.83% (ff_hot) against 45 to 55% (49.54% at tt).

The tank's frequency against VCTRL at tt (band bench at 0.2 and 1.0 V, model bench between), with each corner's band edges, and the amplitude against code at 0.6 V at every corner (model bench):

![Frequency against VCTRL](plots/frequency.png)

![Amplitude against code](plots/amplitude.png)

### Kvco

Kvco is negative: the frequency falls as VCTRL rises. Because the varactor gates are AC-coupled and return to VB through 270 kOhm, a fast VCTRL step couples partly onto the gates, and above the gate-return corner (near 150 kHz) Kvco is lower than at DC. A PLL whose loop bandwidth sits near that corner sees its VCO gain change within the bandwidth.

| Figure (tt, code 4, VCTRL 0.55 to 0.65 V through 1 kOhm, no pin capacitor) | Value |
|---|---|
| Kvco at DC, two runs from EN low | -153.1 MHz/V |
| Kvco 30 ns after a 0.1 V step | -130.8 MHz/V (85% of DC) |

These come from `make kvco` on commit d48d296 (transistors, tank extracted, trap at 10 ps, `doc/kvco.md`), whose 1 kOhm source is the one every bench here uses. A stiffer VCTRL source gives a smaller slope: with 1 mOhm in place of the 1 kOhm, a copy of the bench on the same commit gave -134.6 MHz/V at DC and -112.8 MHz/V after the step. The model with `model/bt_vco_tt.params` (in Icarus) gives -182.9, -131.0 and -106.3 MHz/V at codes 0, 4 and 7 over the same 0.1 V.

### Phase noise

The phase noise at 1 MHz offset is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. `benches/phasenoise.sp` takes the noise current at the tank nodes from .noise at the DC operating point (default solver), turns it into phase noise with the loaded tank Q (|Z| = Rp f0 / (2 Q df) and L = Si |Z|^2 / A^2), and adds Kvco squared times the varactor gates' noise, which carries the gate returns and VB, as narrow-band FM. The tail's noise, which a switching pair upconverts, and flicker noise are not in a DC .noise estimate. The kit's poly resistors do make noise in .noise: an rhigh of 100 um gave 1.0017 times 4kTR in the same run, and an rppd of 40 um, checked later in the same bench (`signoff sim` at tt on commit f36ce7b), 1.00 times.

| Figure (tt, code 4, VCTRL 0.6 V) | Value |
|---|---|
| Tank frequency | 2396.3 MHz |
| Amplitude (differential peak) | 0.686 V |
| Loaded tank Q, core off | 9.67 (Rp 306 Ohm) |
| Noise current at the tank | 16.0 pA/rtHz (4.7 times that of Rp alone) |
| Varactor gate noise, at 1 MHz | 7.9 nV/rtHz (VB 33.0 nV/rtHz) |
| Tank term at 1 MHz | -121.1 dBc/Hz |
| Gate term at 1 MHz | -118.4 dBc/Hz |
| Phase noise at 1 MHz, estimate | -116.5 dBc/Hz (stretch limit -110) |

### Substrate current of the PMOS pair's well

The PMOS pair's n-well sits at 0.72 VDD, so each p+ source is forward-biased against its well by 0.28 VDD (0.30 V at 1.08 V, 0.37 V at 1.32 V), and the drains by up to about 0.3 V at the swing's peaks. The source, the well and the substrate form a vertical PNP, which the kit's MOS model does not contain: the model returns the junction current through the well, not into the substrate. We estimate it by hand from the kit's PMOS junction parameters (saturation current 2.67e-8 A/m2 of area and 1.11e-15 A/m of perimeter at 21 C, band gap 1.204 eV, ideality 1), over the two pair sources (94 um2 and 538 um of perimeter), and take every injected hole as collected by the substrate, which bounds the PNP's current from above.

| Corner | Source forward bias | Injected current, both sources |
|---|---|---|
| tt (1.2 V, 27 C) | 0.34 V | about 4 pA |
| ff_hot (1.32 V, 105 C) | 0.37 V | about 21 nA |
| ss_cold (1.08 V, -40 C) | 0.30 V | under 1 fA |

The drains add at most as much again at the swing's peaks. Against the core's 5 to 7 mA this is negligible, and the substrate ties beside the pair rows collect it.

### Rows not met

These own rows of the project miss in the same run and stand in `signoff/pending` with their causes (`doc/tail-headroom.md`, `doc/enable-settling.md`). The two headroom rows carry `out_of_reach` with four recorded attempts: with a code-switched tail on one pair they exclude each other. The gates' level after the second enable misses at ss_cold, where the swing's charge lifts `vb_raw` and drains from the gates too slowly for the read, and at ff_hot, where VB's filter drop and the off clamps pull the gates low. The core still starts and holds its amplitude at ss_cold.

| Parameter | Limit | Least | Typical (tt) | Greatest | Unit | Runs | Source |
|---|---|---|---|---|---|---|---|
| Varactor gates' mean level 50 ns after EN rises again after 100 ns low, less its settled level | at least -10, at most 10 | -13.104 (ff_hot) | -1.1552 | 14.878 (ss_cold) | mV | 5 | transistors, tank extracted |
| Core tail node at DC, highest of codes 0 and 7 | at most 0.1 | 0.11073 (ss_cold) | - | 0.11073 (ss_cold) | V | 1 | transistors, tank extracted |
| Least Vds - Vdsat of every tail, pair and clock device | at least 0 | -0.024597 (ss_cold) | - | -0.024597 (ss_cold) | V | 1 | transistors, tank extracted |


## Start-up

EN rises and the bias comes up within a few ns. A one-shot then closes each varactor gate to the VB replica through 1 kOhm for 23 to 37 ns (29 ns at tt), and bypasses VB's filter for 27 to 42 ns (34 ns at tt), while the tank's common mode falls to its running level, so that the coupling capacitors take their running charge. About 6.5 ns after EN at tt (5.1 to 8.8 ns over the corners), once the core has gain, `bt_kick` steps TP up and TN down by a few mV through 10 fF each, so the tank starts from a defined kick rather than from noise. It reaches its amplitude while the clamps are on.

Start-up runs from an operating point with EN low, EN rising at 1 ns and a 1 mV differential start, to 90% of the amplitude that each run settles to in its own last 10 ns (code 4, VCTRL 0.6 V): 12.1 ns at tt, 8.3 to 22.9 ns over the corners against the specification's 150 ns. If EN is already high while the supply ramps, the kick never fires. The same blocks without `bt_kick` start in 11.8 ns at tt and 8.3 to 27.1 ns over the corners, and starts of +1 and -1 mV leave the tank in opposite phases, so it starts from the bench's start and not from a numerical offset.

![Start-up at tt](plots/startup.png)

The small step near 30 ns is the gate clamps opening.

### Frequency settling after enable

`make enable-drift` follows the tank for 3 us after EN at code 4 and VCTRL 0.6 V, from the operating point with EN low (transistors, tank extracted, reltol 1e-4, circuits of commit 365b5b4, `doc/enable-settling.md`):

| Code 4, 0.6 V | tt | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|
| Band's read, 10 ns after the one-shot (MHz) | 2377.97 | 2338.52 | 2414.44 | 2407.80 |
| 0.2 us after EN (MHz) | 2378.29 | 2338.85 | 2414.93 | 2408.77 |
| 1 us after EN (MHz) | 2378.12 | 2338.63 | 2415.46 | 2409.06 |
| 3 us after EN (MHz) | 2378.69 | 2338.63 | 2415.46 | 2409.64 |
| Band's read against 3 us | -0.030% | -0.005% | -0.042% | -0.076% |

The frequency benches now read 4 ns after the one-shot ends, which a survey puts within 0.013% of the read at 10 ns in this table (`doc/ci-budget.md`).

At tt and the fast corners VB is still 6 to 18 mV below its level at 3 us and approaches it with a time constant near 15 us. The varactor gates follow it, so there the tank settles slightly above the 3 us figure, by an estimated 0.15% at ff_cold.

## Test mode

With TEST high, DIVG (DIV through the kit's clock gate) clocks the counter. The window opens once TEST has passed a two-flop synchroniser on REFCLK and lasts 8 REFCLK cycles (0.2 us at 40 MHz), so a 2.4 GHz tank gives about 30 counts. The count saturates at 255 with a sticky fail. The frame starts 13 REFCLK cycles after the first edge that sees TEST high: SOUT carries the 8 count bits, MSB first, then PASS (LO <= count <= HI, no overflow), while SVALID is high for nine cycles. TEST low clears the synchroniser at once and holds the DIV domain in reset, so TEST falling at any time, even for less than a REFCLK period, aborts the test, and a dead tank after a good test frames count 0 and, with LO of 1 or more, PASS 0.

| Pin | Timing |
|---|---|
| REFCLK | 40 MHz |
| TEST | raise for a test, hold high until SVALID falls; low at any time aborts |
| LO, HI | static from TEST rising to the end of the frame |
| SOUT, SVALID | change on the rising REFCLK edge, sample on the falling edge |
| RST_N | low clears the counter; release while TEST is low |

DIVG must run faster than REFCLK. The counter's DIV domain sees the window's end two DIVG rising edges late, and the count is captured two REFCLK cycles after the window closes, so two DIVG edges must fall within those 50 ns. A DIVG below 40 MHz undercounts. The product's DIV is 133 MHz or more (the lowest band edge, 2138.5 MHz at ss_hot, over 16).

The test-mode bench runs the whole circuit with the counter in d_cosim (Verilator) at tt and ss_cold, tank extracted (CI run of commit 332e534). The run starts from an operating point with EN low, as the product does. At tt the tank ran at 2377.9 MHz, 29.72 counts were expected and 29 were framed (error 0.72, PASS 1). At ss_cold it ran at 2336.5 MHz, 29.21 counts were expected and 29 framed (error 0.21). A second test on a dead tank without RST_N framed count 0 and PASS 0 at both corners.

The counter's own verification runs in Icarus (`iverilog -g2012`) around the model (`doc/counter-test-glitch.md`): the self-checking bench (both limits at two frequencies in both orders, one count inside and outside each, overflow at 255 with a sticky fail, TEST falling mid-window and mid-frame, TEST low pulses of 20 ns and 2 ns, a dead DIV after a good test) and the reset test, which counts every output that is X or Z after RST_N rises. The counter goes through the kit's stock OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, REFCLK at 40 MHz and DIVG at 5.4 ns, as asynchronous clock groups (`doc/flow.md`). Its routed block is 140 x 140 um with 244 cells (38 flip-flops, 3790 um2 of cell area) in that run.

| Figure | Result | Source |
|---|---|---|
| Failed checks of the counter bench | 0 of 32 | RTL and model, Icarus |
| Outputs unknown after reset | 0 | RTL, Icarus |
| Worst setup slack, slow and fast | 3.72 ns | routed counter, OpenSTA |
| Worst hold slack, slow and fast | 0.12 ns | routed counter, OpenSTA |
| Routing, antenna and KLayout DRC violations | 0 | routed counter; density rules are left to the die |

## Model

`model/bt_vco.sv` is a real-number SystemVerilog model of the VCO for Icarus (`-g2012`, time precision 1 fs). Its tank frequency is f = 1 / (2 pi sqrt(L C)) with C = C0 + code Cu + Cv tanh((VCTRL - Vc) / Vw), L held at 2 nH. Amplitude, start-up delay from EN and VDD current are a base value plus a step per code. DIV toggles every 8 tank periods once the start-up delay has passed, and DIVG follows the kit's clock gate. The model bench fits C0, Cu and the tanh from transistor runs of codes 0 and 7 at five controls at each corner, then compares the model's DIV frequency with transistor runs of all eight codes at 0.6 V and of codes 0, 3 and 7 at 0.4 V (`doc/model.md`). Codes 1 to 6 are never fitted.

The model's error against the transistors, the model in Icarus and the transistors with the tank extracted, from the model bench of the same run:

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Model against transistors, 8 codes at 0.6 V, worst code (%) | 0.029 | 0.040 | 0.053 | 0.059 | 0.055 | 1 |
| Model against transistors, codes 0, 3 and 7 at 0.4 V, worst code (%) | 0.012 | 0.041 | 0.029 | 0.024 | 0.075 | 1 |

| Parameter (tt) | Value |
|---|---|
| C0 (c_fixed) | 1.727 pF |
| Cu (c_unit) | 0.1115 pF a code |
| Cv, Vc, Vw | 0.0957 pF, 0.426 V, 0.210 V |
| Amplitude | 0.667 V at code 0, 0.683 V at code 7 |
| Start-up from EN | 9.9 ns at code 0, 12.0 ns at code 7 |
| VDD current (IREF not included) | 6.36 mA at code 0, 7.29 mA at code 7, 4.4 uA with EN low |

These are `model/bt_vco_tt.params`, which the fit wrote in a model bench run at tt on the circuits of commit 30a4bd8 with the bench as committed in b03aa2e (`signoff sim signoff/berg_tank.toml model --corner tt`). The CI run's own fit at tt gave the same figures, and the row that holds the file to a fresh fit read 0% difference (0% in amplitude and current as well). The current is that of the whole circuit started with EN high, read from 50 to 60 ns, and the amplitude and start-up time come from the frequency runs with the amplitude read where it has settled. The kick's capacitors raised C0 by 9 fF. Each corner's file is written in its own run folder. The model's amplitude, current and start-up time are straight lines in the code, and the control's effect on them is not modelled. Start-up in the model is the time from EN to 90% of the settled amplitude, with the kick.

## Layout

The tank cell (core, bank and varactors) is drawn by `layout/bt_tank.tcl` in Magic on the kit's device generators and is 95.4 x 335.4 um (0.032 mm2). It is mirror-symmetric about the TP/TN axis, with the pairs in common-centroid order, the tail sections and bank units in arrays with dummies, and TP and TN as 12 um TopMetal2 straps (`doc/layout.md`). signoff's `bt_tank` configuration finds no DRC error and an LVS match, and holds the code-0 capacitance at VCTRL 0.2 V to the schematic plus 0.10 pF at tt, ss_cold, ff_hot and ss_hot (1.492 to 1.624 pF against limits of 1.676 to 1.778 pF, CI run of commit b1c1358). The inductor, the bias, the LO chain and the rectifier are not drawn yet, and their wiring is an estimate in the schematic.

![Drawn tank cell](plots/bt_tank.png)

The plots are generated by `make plots` (scripts/plots.tcl with gnuplot and KLayout) from the CI run of commit 332e534.
