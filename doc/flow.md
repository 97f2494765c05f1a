# Counter through the OpenROAD flow

The test-mode counter (rtl/bt_counter.sv, top `bt_counter`) is taken from RTL to GDS by the stock OpenROAD-flow-scripts flow of the IHP SG13G2 platform. `make flow` runs flow/flow.tcl from the project root. The script copies flow/config.mk, flow/bt_counter.sdc and the RTL into build/flow, writes the track and global-route settings there, and runs the flow to 6_final.gds with NUM_CORES from `nproc`, capped at 4 (a NUM_CORES in the environment can only lower it). Nothing is written into the repository or into $FLOW_HOME.

The routed design is then timed in one OpenROAD session for each corner, so that no clock latency of one corner leaks into the other. Each session reads 6_final.odb, the corner's Liberty, 6_final.sdc and the OpenRCX parasitics (6_final.spef), propagates the clocks and applies a 5% derate (`set_timing_derate -early 0.95 -late 1.05`, cells, nets and clocks). The script prints `setup_slack_ns`, `hold_slack_ns` (worst of the two corners) and `violations`, and exits non-zero when a step fails, a figure can't be read or a clock is not bound (see Clock check below).

## Constraints

| Port | Constraint | Reason |
|---|---|---|
| refclk | REFCLK, 25.0 ns (40 MHz) | |
| div_clk | DIVG, 5.4 ns (185 MHz) | see below |
| lo[7:0], hi[7:0] | input delay 5.0 ns max, 0 min, against REFCLK | tester inputs, static during a frame |
| sout, svalid | output delay 5.0 ns max, 0 min, against REFCLK, 20 fF | read by the tester |
| test, rst_n | false path | asynchronous, see below |

The fastest tank frequency over every corner and crossing is 2911.2 MHz, so DIV runs at up to 181.95 MHz (5.50 ns). We constrain DIVG at 5.4 ns, about 2% faster, to cover tank spread that the simulated corners do not hold (mismatch and the passives' tolerance between their extremes) without timing the counter for a frequency the tank never reaches.

REFCLK and DIVG are asynchronous clock groups. The window enters the DIV domain through its two-flop synchroniser, and the count bus is captured on REFCLK only after DIV has been gated off for two REFCLK cycles, so neither crossing needs a timed path.

TEST enters through a two-flop synchroniser, which also covers an asynchronous clear of that synchroniser from TEST. RST_N is released while TEST is low, when every REFCLK flop already loads its reset value, so its release has no recovery hazard. Both have a false path, and the STA reports them as inputs without an input delay (test_sync[0]/D unconstrained), which is expected.

## Flow settings

- `SYNTH_HDL_FRONTEND = slang` reads the SystemVerilog with Yosys's built-in read_slang. `ABC_CLOCK_PERIOD_IN_PS = 5400` because the platform would take the first period in the SDC, which is REFCLK's.
- `CORNERS = slow fast` with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, so that placement and clock-tree repair see both corners. `HOLD_SLACK_MARGIN = 0.1` ns leaves room for the derate at the fast corner.
- Die 140 x 140 um with the core at 20 um inside it, because the platform's power ring needs a core of about 100 um. `PLACE_DENSITY = 0.5`.
- `CTS_CLUSTER_SIZE = 8` and `CTS_BUF_DISTANCE = 100`, because the Liberty fanout limit of 8 binds the clock tree as well.
- Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (the platform's tracks miss the cells' grid), and a global-route layer adjustment of 0.3.
- `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2`, because the decap cells break rule M1.b. `USE_FILL = 1` adds the flow's metal fill.

## Checks counted in `violations`

| Source | Count |
|---|---|
| Detailed routing | last "Number of violations" of 5_2_route.log |
| Antenna | `check_antennas` net violations on 6_final.odb |
| KLayout DRC | items in the kit's run_drc.py result (6_final_bt_counter_full.lyrdb) on 6_final.gds, every table except density |

The density rules (Mn.j, AFil.g, GFil.g) are global and are met on the assembled die with its fill, so the block is checked without them (`--no_density`).

## Clock check

OpenSTA turns a `create_clock` on a port that does not exist into a virtual clock with no more than a warning, and the worst slack of whatever is still timed comes out as a number. With no clock at all, the worst slack is OpenSTA's infinity, which also reads as a pass. Each timing session therefore lists, for REFCLK and DIVG, whether the clock exists, the pins it is created on and the number of setup and hold endpoints it captures. The endpoints are counted from `find_timing_paths -path_delay max` and `-path_delay min` (`-group_path_count 100000 -endpoint_path_count 1`, one path end for each constrained endpoint) by each path end's `endpoint_clock`. The script stops at the first corner where a clock is missing, has no source pin, or captures no setup or no hold endpoint. It then names the faults and prints no slack.

We ran the script on commit 12895f9 with local changes (this check), with NUM_CORES = 1, once on the real constraints through `signoff sim signoff/berg_tank.toml flow --corner tt`, and once each on two copies of the project whose flow/bt_counter.sdc was replaced by a file from tests/cases:

- bt_counter_port_typo.sdc creates REFCLK on `ref_clk` instead of `refclk`.
- bt_counter_no_clock.sdc keeps only the false path, the load and the driving cell, with no clock.

| Constraints | Exit | Printed | CPU time |
|---|---|---|---|
| flow/bt_counter.sdc | 0 | `setup_slack_ns = 3.7245`, `hold_slack_ns = 0.1245`, `violations = 0` | 129 s |
| bt_counter_port_typo.sdc | 1 | `flow: slow corner: clock REFCLK is bound to no port or pin, no setup endpoint is clocked by REFCLK, no hold endpoint is clocked by REFCLK, so no slack is reported` | 68 s |
| bt_counter_no_clock.sdc | 1 | `flow: slow corner: no clock REFCLK, no clock DIVG, so no slack is reported` | 62 s |

On the real constraints both corners found REFCLK on refclk with 28 setup and 28 hold endpoints and DIVG on div_clk with 10 of each. The figures are the same as those of the unchanged script on the same commit. CPU time is the user and system time of the whole command, and each failure message ends with the path of the session log. In both broken copies the OpenROAD flow itself finished with warnings only (STA-0366 "port 'ref_clk' not found" in synthesis for the misspelled port, CTS-0083 "No clock nets have been found" with no clock). Their slow sessions still printed a worst slack of 3.730 ns setup and 0.294 ns hold for the misspelled port, and 1e39 ns for both with no clock, which the script would formerly have reported.

## Results

Run of commit 57fb917 through `signoff sim signoff/berg_tank.toml flow`, NUM_CORES = 2:

| Figure | slow | fast | Printed |
|---|---|---|---|
| Setup slack (ns) | 3.736 | 4.711 | setup_slack_ns = 3.7356 |
| Hold slack (ns) | 0.222 | 0.084 | hold_slack_ns = 0.0840 |
| Violations | | | violations = 0 (routing 0, antenna 0, KLayout 0) |

After TEST was made to clear the counter's synchroniser asynchronously (doc/counter-test-glitch.md), the same bench on commit e09021d printed `setup_slack_ns = 3.7245`, `hold_slack_ns = 0.1245` and `violations = 0`.

The worst setup path is the DIV counter's increment (count[0] to count[6]). The worst hold path is hi[7] to frame[0] at the fast corner, from its zero minimum input delay. The slow corner shows no slew, capacitance or fanout violators.

The routed counter has 242 cells (38 flip-flops, 8 clock buffers and 2 clock inverters, 29 repair buffers) with 3799 um2 of cell area, 40% of the 100 x 100 um core, plus 1593 filler cells. In that run the script took 151 s on 2 cores: 38 s in the flow (23 s of it detailed routing), about 10 s in each timing session and 84 s in the KLayout DRC.

## Failures met

- **KLayout DRC stopped the script.** The first run's deck found 7 errors, all global density rules: Metal1 to Metal5 under 35% (M1.j to M5.j) and too little Activ and GatPoly (AFil.g, GFil.g). The flow's metal fill alone does not raise a 140 um block to the die's density, and the block has no Activ or GatPoly fill. run_drc.py also exits with 1 on any violation, which the script took as a failed step. The density tables are now left out, as they are judged on the die, and the script judges the deck by its log ("Total DRC Run time") and by its result database, never by its exit code.
