# CI budget

CI must fit a machine with two cores: the whole of `bash .ci/run` in 150 core-minutes of CPU, and under 30 minutes on eight cores. Before this work a clean-clone run of commit 12895f9 took about 345 core-minutes (benches about 270, planted faults about 75) and 70 minutes on eight cores. No row, corner, crossing, mismatch sample or planted fault was dropped to cut it, and no limit moved.

`.ci/run` now prints the duration and the CPU time of `make test`, which GNU time sums over every process that make waited for, simulator runs included. A run whose CPU time can't be read fails. `tclsh scripts/run_times.tcl build/signoff/berg_tank build/signoff/crossings build/signoff/bt_tank` prints the time of each bench's runs and each planted fault from the files of its run folders. Every simulator run is one thread and signoff runs no more of them than there are cores, so while one configuration runs alone a run's time from its first file to its last is its CPU time. GNU time's total also holds the build (layout, extraction, the counter's library), the Tcl tests, and DRC, LVS and extraction inside signoff, which the table leaves out.

## Starting as the product does

Every frequency bench (band, model, pushing, test mode, the crossings' edges and `make kvco`) now starts from the operating point with EN low, with EN rising at 1 ns, so the one-shot fires, clamps the varactor gates and bypasses VB's filter while the swing grows, and releases them 27.9 ns (ff_cold) to 43.0 ns (ss_hot) later. Before, every run started from the EN-high operating point, where the one-shot never fires and the gates take the growing swing's charge shift unclamped, and the tank read up to 0.46% high at tt.

Each run pauses when the one-shot has fired, again when it ends, and stops 15.5 ns later (`stop when` and `resume` in the deck). The read is 10 periods from 10 ns after the one-shot ends. Each run also prints the varactor gates' mean over the read less VB's DC level, taken as vb_raw's mean over the read plus VB minus vb_raw at the EN-high operating point of the same code and control.

We chose the 10 ns from a survey of runs of 100 ns at every locked corner and crossing, codes 0 (0.2 V) and 7 (1.0 V), trap at 10 ps, commit 12895f9's circuits. Ten ns after the one-shot ends the frequency is within 0.06% of its value 50 ns after it at every corner and code. At 6 ns code 7 at ss_hot is still 0.42% low, because the tank there is still starting when the gates are released. The amplitude settles more slowly. At 10 ns it reads within 0.33% of its later value except for code 7 at ss_hot (+2.7%), ss_cold (+2.4%) and ss_fast_passives (+0.3%), where it rings after the release. The band's least amplitude at ss_hot is therefore read at the top of that ring (0.414 V against about 0.403 V 50 ns after the release).

| Corner | One-shot ends (ns) | Frequency at +10 ns, code 7 / code 0 | Amplitude at +10 ns, code 7 / code 0 |
|---|---|---|---|
| tt | 34.7 | -0.012% / -0.003% | -0.10% / -0.24% |
| ss_cold | 42.9 | -0.059% / +0.001% | +2.39% / -0.14% |
| ff_hot | 28.3 | -0.012% / -0.033% | -0.21% / -0.32% |
| ss_hot | 43.0 | -0.009% / +0.003% | +2.72% / -0.09% |
| ff_cold | 27.9 | -0.015% / -0.049% | -0.24% / -0.33% |
| ff_slow_passives | 40.4 | -0.013% / -0.016% | -0.15% / -0.26% |
| ss_fast_passives | 29.7 | -0.008% / +0.007% | +0.28% / -0.09% |
| ss_cold_high_supply | 40.8 | -0.014% / -0.008% | -0.02% / -0.19% |
| ff_hot_low_supply | 29.3 | -0.011% / -0.007% | -0.16% / -0.28% |

The supply current settles over about 100 ns after EN, as the buffer, divider and rectifier biases come up (7.41 mA at 180 to 200 ns at tt with code 7, 6.24 mA at 45 to 51 ns). The model bench therefore lets its two start-up runs (codes 0 and 7 at 0.6 V) go on to 100 ns and reads the current from 80 to 100 ns.

The change moved these figures (before: CI run of commit b901c68, gear at 5 ps from the EN-high operating point; after: CI run of commit 2e49131, both on clean clones):

| Figure | Before | After | Change and cause |
|---|---|---|---|
| Lowest frequency reached, worst corner | 2256.2 MHz (ff_hot) | 2255.3 MHz (ff_hot) | -0.04%, gates clamped at the start |
| Highest frequency reached, worst corner | 2740.9 MHz (ss_hot) | 2738.7 MHz (ss_hot) | -0.08%, the same |
| Code 4 at 0.6 V, tt (model bench, before: its run of commit 7cf76a6) | 2395.2 MHz | 2385.6 MHz | -0.40%, the same, largest mid-band |
| Least amplitude | 0.400 V (ss_hot) | 0.414 V (ss_hot) | +3.4%, read on the ring after the release |
| Greatest amplitude | 0.867 V (ff_cold) | 0.863 V (ff_cold) | -0.5% |
| Start-up | 27.8 to 46.2 ns | 27.6 to 46.2 ns | own settled window instead of an EN-high run |
| Supply pushing, tt | 79.3 MHz/V | 86.6 MHz/V | +9%, read in the enabled state (limit 120) |
| Test-mode count error | 0.08 (tt), 0.52 (ss_cold) | 0.82 (tt), 0.38 (ss_cold) | tank 0.35% lower at tt, so the expected count moved against the integer count |
| Model error at 0.6 V | 0.017 to 0.112% | 0.023 to 0.092% | refitted |
| Model error at 0.4 V | 0.023 to 0.083% | 0.031 to 0.136% | refitted |
| Lowest edge at the crossings | 2317.3 MHz (ss_fast_passives) | 2316.5 MHz | -0.03% |
| Phase noise at 1 MHz, estimate | -116.45 dBc/Hz | -116.35 dBc/Hz | |

The gates' mean at the band's reads sat from -40.2 mV (ff_hot) to +67.2 mV (ss_cold) from VB's DC level. At the fast corners it sits below that level. There the varactors' gate leakage lifts VB 13 to 35 mV above vb_raw at the EN-high operating point (ff_hot, more at the higher control and the same at every code), and that offset is part of the level. The enable rows, which take another settled level, moved with the integrator and not with the start (see the enable note).

## Integrator and step

Trap with a 10 ps ceiling is now the default of `signoff/berg_tank.toml` and `signoff/crossings.toml` (`method=trap reltol=1e-4`). It reads the tank as gear at 5 ps does with half the time points. At tt (code 4, 0.6 V, 100 ns from EN low, one run each) gear at 5 ps took 75 s of CPU and trap at 10 ps 47 s. Both read 2385.8 MHz 15 ns after the one-shot, and trap at 5 ps read 2388.8 MHz.

Levers measured and not taken:
- KLU is about 10% faster than the default solver (42 against 47 s above), but its operating point with EN low failed at ss_cold (code 3, 0.6 V, singular matrix at node b0) where the default solver converged. The default solver is kept.
- A ceiling above 10 ps gains nothing, because trap's own error control keeps the step near 9 ps once the tank swings (7643 time points over 70 ns with a 30 ps ceiling, 7448 with 10 ps).
- reltol 1e-3 against 1e-4 saves about 10% at a 10 ps ceiling (19.2 against 21.3 s for 50 ns at tt) and moved the band edges by up to 0.075% (code 0 at 0.2 V, ff_cold), about half the halving error below. It is set in the decks of the band, model, pushing, edges and Kvco benches, and the test-mode bench had it already. On a difference of two runs it weighs more: Kvco at DC over 0.1 V at tt read -174.2 MHz/V against -177.6 at 1e-4 (2%), which is about 0.3 MHz between the two runs. With the ceiling raised as well it read 1.3% low, so the ceiling stays at 10 ps. The other benches keep the configuration's 1e-4, at which their figures were checked.
- The test-mode run at 20 ps took as long as at 10 ps (404 against 430 s at tt, 501 against 474 s at ss_cold), so its step is set by the dividers' and counter's edges, not the ceiling. It stays at 10 ps.

Each bench as it now runs, with its cost in the CI run of commit b901c68 (before) and of commit 2e49131 (after), from the run times of its folders:

| Bench | Method and ceiling | Runs a corner | Before (min) | After (min) |
|---|---|---|---|---|
| band | trap 10 ps, reltol 1e-3 | 24 from EN low, each stopped 15.5 ns after the one-shot ends | 68.6 | 42.2 |
| model | trap 10 ps, reltol 1e-3 | 17 from EN low, 2 of them to 100 ns for the current, and 5 ns with EN low | 59.4 | 32.6 |
| enable | trap, 10 ps (settled level) and 5 ps (from EN low) | 54 ns and 214 ns | 14.5 | 14.3 |
| testmode | trap 10 ps, reltol 1e-3 | 1234 ns from EN low | 26.4 | 14.2 |
| amplitude | trap 10 ps | 2 of 32 ns a sample, 10 samples at tt | 11.3 | 7.7 |
| main | trap 10 ps | 120 ns | 8.8 | 6.0 |
| startup | trap 10 ps | 2 from EN low, each to 30 ns after the one-shot ends | 31.8 | 4.8 |
| pushing | trap 10 ps, reltol 1e-3 | 9 from EN low, tt only | 4.9 | 3.0 |
| varactor | trap 10 ps | 15 of 27 ns, bias and varactors alone | 24.3 | 2.9 |
| deadtank | trap 100 ps, set in the deck | 650 ns | 6.5 | 1.9 |
| ampout | trap 10 ps | 2 of 60 ns | 2.2 | 1.2 |
| phasenoise | trap 10 ps, .ac and .noise | 2 of 40 ns, tt only | 1.3 | 0.9 |
| divdead | trap 100 ps, set in the deck | 150 ns, and 10 samples at ss_cold | 6.4 | 0.8 |
| power | trap 10 ps | 60 ns, tt only | 1.3 | 0.5 |
| crossings edges | trap 10 ps, reltol 1e-3 | 2 from EN low | (not listed) | 4.5 |

The startup bench now takes the final amplitude from its own two runs, whose last 10 ns are settled, instead of a separate run from the EN-high operating point, and its runs end 30 ns after the one-shot instead of at 200 ns. The varactor's capacitance settles within a few ns at both ends of the control range. Between 0.25 and 0.5 V the gates relax to VB over about 150 ns, which raises C by up to 0.7%, but neither the minimum's position nor the sign of any 0.1 V step moves (steps there are 21 to 54 fF). The still benches set trap themselves, because gear at their 100 ps ceiling damps a free-running divider's ring away (see the still-bench note). The enable bench's run from EN low keeps a 5 ps ceiling, because VB's reading after the clamps open is not converged at 10 ps (see the enable note).

### Trap at the crossings

Trap stopped nowhere. Besides the CI runs at the five locked corners, we ran the model, test-mode and enable benches as committed at the four crossing corners (`signoff sim` of a scratch configuration holding those benches with the crossings' corners, commit 69fcf69). The crossings' edges and main benches run in CI, and the start-up and varactor benches were run there by their trials.

| Crossing | Model error, 0.6 V / 0.4 V (%) | Count error, stale count and PASS | Enable: gates first, second; VB first, second (mV) |
|---|---|---|---|
| ff_slow_passives | 0.032 / 0.027 | 0.52, 0, 0 | -2.0, -0.9; -1.7, -6.6 |
| ss_fast_passives | 0.033 / 0.049 | 0.27, 0, 0 | +46.6, +59.2; +13.5, +15.6 |
| ss_cold_high_supply | 0.068 / 0.064 | 0.21, 0, 0 | +25.0, +29.8; -1.6, -14.5 |
| ff_hot_low_supply | 0.048 / 0.035 | 0.40, 0, 0 | +6.3, +6.8; +1.3, +2.1 |

The enable rows are not held at the crossings, but these figures go with the enable note's pending rows: the gates miss at slow MOS with fast MIM as they do at ss_cold, and VB misses there too.

## Halving check

For the band edges, amplitude_max at ff_cold and the model error at tt, the table gives the figure as the benches now run (trap at 10 ps, reltol 1e-3), at half the step (trap at 5 ps, reltol 1e-3) and with the former method (gear at 5 ps, reltol 1e-4), all started from EN low with the same read. The edges come from the edges bench, run at the locked corners through a scratch copy of the configuration, and the amplitude from the same deck cut to code 7 at 0.2 V, where the band bench finds its greatest amplitude at ff_cold. The change at half the step is below a tenth of each margin, and these differences are the tolerances that later runs are held to.

| Figure | Trap 10 ps | Trap 5 ps | Gear 5 ps | Halving | Margin |
|---|---|---|---|---|---|
| ss_fast_passives, code 7 at 1.0 V (MHz) | 2316.5 | 2319.6 | 2316.5 | +0.13% | 1.84% |
| ss_fast_passives, code 0 at 0.2 V (MHz) | 2907.2 | 2913.2 | 2907.6 | +0.21% | 15.2% |
| ff_hot, code 7 at 1.0 V (MHz) | 2255.3 | 2258.1 | 2255.4 | +0.12% | 4.44% |
| ff_hot, code 0 at 0.2 V (MHz) | 2796.2 | 2801.7 | 2796.6 | +0.20% | 10.8% |
| ff_cold, code 7 at 1.0 V (MHz) | 2246.2 | 2249.0 | 2246.4 | +0.12% | 4.82% |
| ff_cold, code 0 at 0.2 V (MHz) | 2781.0 | 2785.4 | 2782.0 | +0.16% | 10.2% |
| ff_cold, code 7 at 0.2 V, amplitude (V) | 0.8629 | 0.8631 | 0.8627 | +0.02% | 4.12% |
| tt, model error at 0.6 V (%) | 0.0242 | 0.0340 | 0.0235 | +0.010 | 0.976 |
| ss_cold, start-up from 1 mV (ns) | 42.920 | 42.864 | 42.922 | -0.056 ns | 107 ns |

The model error at tt comes from the model bench run whole with each method. The start-up at ss_cold comes from the start-up bench, which keeps reltol 1e-4. Gear's numerical damping would act as loss on the growth from 1 mV, but the figure is set by the one-shot's end, when the clamps release the gates and the amplitude steps up, so the two methods agree within 2 ps. Two benches do not meet the tenth-of-margin rule on halving. The enable rows' VB figures converge only near 2.5 ps (see the enable note). The test-mode count at tt moved from 29 to 30 at 5 ps (count error 0.82 to 0.14), because the count is an integer and its error only says on which side of the expected count it falls, and at 5 ps trap stopped at ss_cold at the dead frame's SVALID edge (see the stale-test note).

## Planted faults

A fault reruns its row at every corner of that row. The bank fault (`bank_unit_bit_slip`) was aimed at `model_agreement`, so it rebuilt the layout and extraction and reran the model bench at all five corners, about 60 core-minutes. It now fails `model_agreement_tt`, an own row with the same 1% limit at tt alone on the same bench, so it reruns one corner. The other faults were already on short rows: `tail_ratio_slip` on `power` (tt), `counter_window_slip` on the counter bench and `bank_feed_via` on LVS.

In the CI run of commit 2e49131 every fault was caught: `bank_unit_bit_slip` by `model_agreement_tt` (2.60% at tt, 6.6 min with its rebuild, against about 60 core-minutes before), `tail_ratio_slip` by `power` (18.54 mW, 0.8 min), `counter_window_slip` by `counter_bench` (24 failed checks) and `bank_feed_via` by LVS. `make signoff` runs signoff with `-v`, so the CI log prints each catch.

## Cost of each bench

The clean-clone CI run of commit 2e49131 (`bash .ci/run`, empty HOME, eight cores) passed in 25 min 10 s and took 142.8 core-minutes of CPU (user 8533 s, system 36 s), against 345 core-minutes and 70 minutes before. A second clean-clone run, of commit d1506ee (after it only comments, notes and the log's `-v` changed), gave the same figures in every row and took 24 min 02 s and 137.8 core-minutes. A third, of commit 1eb0137 (comments and notes changed), again gave the same figures, in 25 min 25 s and 146.9 core-minutes. The same work thus takes 138 to 147 core-minutes from run to run on this machine, so it keeps only 3 to 12 of the 150, and the next bench that is added needs a saving of its own. The three configurations now run side by side under `make signoff`, so that the short ones fill the cores that the main one leaves idle while its faults run. On two cores the same work would take about 75 minutes, inside CI's 120.

Run times of each bench and fault in that run, from `scripts/run_times.tcl`. They add up to a little more than GNU time's total, because the three configurations side by side briefly run more simulations than there are cores, and a run's time then exceeds its CPU time. Builds, extraction, DRC, LVS and the Tcl tests are in the total but not in the table.

| Configuration and bench | Runs | Minutes | Longest run (min) |
|---|---|---|---|
| berg_tank band | 5 | 42.2 | 9.9 (ss_cold) |
| berg_tank model | 5 | 32.6 | 7.5 (ss_cold) |
| berg_tank enable | 5 | 14.3 | 3.3 (ss_cold) |
| berg_tank testmode | 2 | 14.2 | 7.4 (ss_cold) |
| berg_tank amplitude | 10 | 7.7 | 1.1 (tt_sample_2) |
| berg_tank fault bank_unit_bit_slip | 1 | 6.6 | 6.6 |
| berg_tank main | 5 | 6.0 | 1.5 (ff_cold) |
| berg_tank startup | 5 | 4.8 | 1.2 (ss_cold) |
| crossings edges | 4 | 4.5 | 1.3 (ss_cold_high_supply) |
| berg_tank pushing | 1 | 3.0 | 3.0 (tt) |
| berg_tank varactor | 5 | 2.9 | 0.6 (ss_cold) |
| berg_tank flow | 1 | 2.0 | 2.0 (tt) |
| berg_tank deadtank | 5 | 1.9 | 0.4 (ff_cold) |
| crossings main | 1 | 1.5 | 1.5 (ss_fast_passives) |
| berg_tank ampout | 5 | 1.2 | 0.2 (ss_cold) |
| berg_tank phasenoise | 1 | 0.9 | 0.9 (tt) |
| berg_tank divdead | 15 | 0.8 | 0.1 (ff_cold) |
| berg_tank fault tail_ratio_slip | 1 | 0.8 | 0.8 |
| berg_tank power | 1 | 0.5 | 0.5 (tt) |
| bt_tank fault bank_feed_via | 1 | 0.2 | 0.2 |
| bt_tank tank_cap | 4 | 0.1 | 0.0 (ff_hot) |
| berg_tank headroom | 1 | 0.1 | 0.1 (ss_cold) |
| berg_tank inductor | 5 | 0.0 | 0.0 (ss_cold) |
| berg_tank fault counter_window_slip | 1 | 0.0 | 0.0 |
| berg_tank counter | 1 | 0.0 | 0.0 (tt) |
| all | 91 | 148.7 | |

The frequency benches (band, model with its fault, test mode, pushing and the crossings' edges) take 103 of the 143 core-minutes. Each run of the band and model benches spends about three quarters of its time before the one-shot ends, 28 to 43 ns that the product's start requires, so their cost now scales with the number of runs and corners.

## The clamp revision

The revised varactor clamps and bias changed four benches' cost:
- The enable bench no longer makes its own 54 ns run with EN high for the settled level. It takes `vb_raw`'s mean over each read from the run itself and adds VB minus `vb_raw` at the EN-high operating point, as the band bench does.
- The main bench starts from EN low and reads DIV from 100 ns after EN, once the buffer and divider biases have settled, so each run lasts about 165 ns instead of 120 ns (about 2.7 core-minutes more over the five corners, and 0.4 more for the crossings' main bench).
- The band bench reads the amplitude where it has settled. Where the two halves of its read differ by more than 0.15%, the run goes on in 10 ns steps until two reads 10 ns apart agree within 0.3%, at most six. In trial runs of codes 0 and 7 only code 7 at ss_cold needed it (two steps each at 0.2 and 1.0 V).
- The drift target, outside CI, now runs at reltol 1e-4 (see the enable note): at 1e-3 the floating gate nodes drift by several mV/us over microseconds from the solver's error, which the 15 ns reads of the frequency benches do not feel.

The machine of this revision ran the same work about 2.5 times slower than the one that measured the table above: a 50 ns run of the band deck at tt (code 4, 0.6 V, trap at 10 ps, reltol 1e-3, from EN low) took 52 s of CPU at commit 8d84f25's circuits, against 19.2 s recorded above. A trial `signoff run signoff/berg_tank.toml` at commit 98be7ee, beside other runs, timed out in the test-mode, main and dead-tank benches and the model's ss_cold run, and a clean-clone `bash .ci/run` of commit 1c775ae, beside four drift runs, timed out in many benches and took 58 min 27 s and 292.5 core-minutes. Each bench's `minutes` was set near twice its run on the faster machine, so the configurations now triple every time-out (`patience = 3`). At today's speed the whole run needs about 2.5 times its former 128 to 147 core-minutes, which no change of the benches can bring inside 150. A second clean-clone run, of commit 0ad30e3, ran alone and was stopped after 27 minutes, when its band run at ss_cold and its test-mode runs were reaching their time limits; on the machine that set the budget the revision adds about 2 core-minutes (main and crossings main +3.1, the adaptive amplitude read about +0.5 for the seven 10 ns steps that the CI run of commit 0ad30e3 took, six at ss_cold and one at ff_hot, and the enable bench's settled-level run -1.5).

## The start-up kick

The kick adds one bench, `startup_free`, which runs the start-up bench's two starts on the blocks without `bt_kick` at every corner. In the clean-clone CI run of commit b1c1358 it took 7.1 core-minutes, as much as `startup` (7.0). That run passed in 34 min 55 s and 206.7 core-minutes (user 12351 s, system 51 s), with 218.1 core-minutes in its benches and faults. The benches that did not change ran 1.4 to 1.5 times as long as in the CI run of commit 2e49131 (band 62.2 against 42.2 core-minutes, model 46.0 against 32.6, amplitude 11.7 against 7.7), so this machine was slower again than the one that set the budget, though faster than in the run of commit 1c775ae. On the machine that set the budget the work would now take about 155 core-minutes: 148.7 before, about 5 for `startup_free`, and about 3 for the main bench's start from EN low. A second clean-clone run, of commit 3dfbdb4 (documents, plots and two comments changed), gave the same figures in every row in 39 min 23 s and 235.0 core-minutes (247.5 in its benches and faults), so the same work varies by 14% from run to run on this machine. So the budget is missed on either machine, and a saving is needed before the next bench.

## The analog top, the band's controls and the read

Three changes bring the work back towards the budget without dropping a row, corner, crossing, sample or fault.

The benches that read the tank, VB, the gates or the tank's amplitude (band, model, pushing, enable, start-up with and without the kick, amplitude, phase noise, headroom, the crossings' edges, and outside CI the drift and Kvco targets) now simulate `bt_vco_analog` from `benches/bt_vco_analog.spice`. It holds every analog block of `bt_vco` as transistors, and the divide-by-4 (two sg13g2_dfrbp_1 and an sg13g2_lgcp_1, 88 of the circuit's 248 MOSFETs) is replaced by its clock pin, 3 fF (the kit's typical Liberty gives 2.8 fF for the first flop's CLK). The flops follow the last analog stage and the bench supplies are ideal, so nothing of theirs reaches the tank. `bt_vco_free` is the same without `bt_kick`, for the start-up bench without the kick, which used to wire the blocks itself. `scripts/bench_tops.tcl` writes both from `circuits/bt_vco.spice`, and `tests/test_bench_tops.tcl` fails when the committed file no longer matches. The main, test-mode, power, dead-tank and still-divider benches keep the whole circuit, and so do the model bench's two runs that read the supply current and its run with EN low. In a band run at tt (code 4, 0.6 V, scratch copies of the band deck on the circuits of commit 816cbb0, which later commits leave unchanged) the analog top took 26.6 s of CPU against 38.1 s and read the same frequency (2377.8 MHz), amplitude (0.677174 against 0.677155 V) and gate offset (-3.175 against -3.172 mV). Most of a run is the devices' evaluation (22.5 of 27.3 s of the whole circuit's transient), so the cost follows the device count.

The band and model benches both ran every code at 0.6 V, the same runs from the same deck. The band bench now runs every code at 0.2 and 1.0 V, which give the band edges and each code's reach, and the amplitude limits are held on both benches: the locked rows on the band bench's 16 runs a corner, and two own rows, `amplitude_min_model_runs` and `amplitude_max_model_runs`, on the model bench's 17 (every code at 0.6 V, codes 0 and 7 at 0.2 to 1.0 V, code 3 at 0.4 V). The model bench therefore reads the amplitude where it has settled, as the band bench does. The datasheet's amplitude plot now comes from the model bench.

With the kick the tank swings well before the one-shot ends at every corner, so the frequency settles sooner after the release than in the survey above, which was made before the kick. The frequency benches now read from 4 ns after the bypass opens instead of 10 ns, and stop 9.5 ns after it. A survey on the circuits of commit c8e34dc (scratch deck, runs to 60 ns after the release, trap at 10 ps, reltol 1e-3) gave, against the frequency 50 ns after the release:

| Corner | Code 0 at 0.2 V, +4 / +10 ns | Code 7 at 1.0 V, +4 / +10 ns | Amplitude, code 7 at 1.0 V, +4 / +50 ns (V) |
|---|---|---|---|
| tt | -0.001% / +0.001% | -0.015% / -0.012% | 0.6773 / 0.6779 |
| ss_cold | -0.002% / 0.000% | -0.038% / -0.026% | 0.6951 / 0.6868 |
| ff_hot | -0.009% / -0.007% | -0.016% / -0.013% | 0.6400 / 0.6416 |
| ss_hot | 0.000% / +0.001% | -0.004% / -0.003% | 0.4004 / 0.3983 |
| ff_cold | -0.018% / -0.013% | -0.023% / -0.019% | 0.8454 / 0.8473 |

Every frequency at 4 ns lies within 0.04% of its later value, under a third of the halving error. The amplitude still moves by up to 1.2% at 4 ns at ss_cold, and the band and model benches go on in 10 ns steps until it has settled. The drift results in the enable note were read at 10 ns, and the survey puts the reads at 4 and 10 ns within 0.013% of each other.

The clean-clone CI run of commit 30a4bd8 (these three changes, the model refitted) passed in 29 min 02 s and took 173.4 core-minutes (user 10347 s, system 56 s), 182.0 in its benches and faults. Every figure stayed within the survey's tolerances of the CI run of commit b1c1358 (band edges 2251.36 and 2725.95 MHz against 2251.4 and 2726.0, amplitude 0.4004 to 0.8605 V, count error 0.72 and 0.21, enable rows unchanged to 0.01 mV). The benches that did not change ran 1.28 times as long as in the run of commit b1c1358 (test mode 26.2 against 19.0 core-minutes, main 12.8 against 10.4, and the dead-tank, flow, varactor, still-divider, power, amplitude-output and crossings' main benches with the tail fault 19.7 against 16.4), so the machine was slower again. Scaled by that factor the work took about 142 core-minutes of benches where it took 218, and `.ci/run` about 135 where it took 206.7. The band bench fell from 62.2 to 33.4 core-minutes and the model bench from 46.0 to 40.0, of which the two 100 ns runs of the whole circuit took 13 minutes.

Those two runs therefore went too. The current that the fit takes now comes from two runs of the whole circuit at codes 0 and 7 at 0.6 V started from the operating point with EN high, where the biases have already settled, read from 50 to 60 ns. The start-up time of codes 0 and 7 comes from their runs on the analog top, to 90% of the settled amplitude. In a model run at tt the new current read 6.364 and 7.293 mA against 6.361 and 7.289 mA from 80 to 100 ns after EN (+0.05%), and at ss_hot 4.436 and 4.880 mA against 4.407 and 4.862 mA (+0.65% and +0.36%), where the biases had not quite settled by 100 ns.

The clean-clone CI run of commit b03aa2e passed in 29 min 57 s and took 177.3 core-minutes (user 10586 s, system 55 s), 187.3 in its benches and faults (run times in the README). The unchanged benches ran 1.29 times as long as in the run of commit b1c1358 (59.2 against 45.8 core-minutes), slower still than in the run of commit 30a4bd8, and the band bench, which did not change between those two runs, took 37.1 core-minutes against 33.4. The model bench took 38.9 core-minutes against 40.0. Scaled to the speed of the run of commit b1c1358 the work is about 145 core-minutes of benches and 137 of `.ci/run`, against 218 and 207 measured then, so it now fits the budget on that machine but not on this one as it ran today. Every figure was that of the run of commit 30a4bd8, except the model's start-up times and currents, which come from the new reads, and the model errors, which moved by 0.001% or less.

A third clean-clone run, of commit a12388d (comments and notes changed), gave the same figures in 25 min 21 s and 150.3 core-minutes (user 8973 s, system 46 s), 158.9 in its benches and faults, with the unchanged benches at 1.05 times their time in the run of commit b1c1358. The same work thus took 150.3 to 177.3 core-minutes on this machine in one afternoon. The amplitude and the two start-up benches then moved to reltol 1e-3, as the frequency benches run. In a nominal amplitude run at tt that took a fifth off (25.7 against 32.2 s) and moved the amplitudes by 0.05% or less, and the start-up times at ss_hot and tt moved by under 1 ps (22.876, 27.072 and 12.114 ns).

The clean-clone CI run of commit 332e534, with those three benches at 1e-3, passed in 26 min 04 s and took 152.0 core-minutes (user 9068 s, system 50 s), 159.4 in its benches and faults. The amplitude bench took 6.8 core-minutes against 9.3 in the run before and the start-up benches 8.7 against 10.5, but the unchanged benches took 53.2 against 48.3, so the machine ran a tenth slower. Scaled to the speed of the run of commit b1c1358, the last three runs give 137, 143 and 131 core-minutes of `.ci/run`, against 207 then. The budget is met when the machine runs at that speed, and missed by up to 18% when it runs as slowly as it did in the run of commit b03aa2e.

A last clean-clone run, of commit 4075e7c (the band bench's longer end time, which changes no figure), passed in 25 min 55 s and took 151.1 core-minutes (user 9015 s, system 51 s), 157.9 in its benches and faults, with the same figures.

Levers measured and not taken in this round:
- A larger ceiling for the test-mode bench. Its step sits at the 10 ps ceiling through both frames, the dead one included (124083 points over 1234 ns at tt, scratch copy with the time points written out). At a 50 ps ceiling it took 86534 points but as many iterations less 15%, and 608 s against 624 s, and the tank read 0.15% lower (2374.3 against 2377.9 MHz), because trap then takes about 13 ps steps on the swinging tank.
- `bypass=1`. It gave the same figures to every printed digit, so it bypasses none of the kit's OSDI devices, and its time was within the machine's spread.
- abstol 1e-10 or 1e-9 and vntol 1e-5 cut the Newton iterations by 7 to 9% in a band run at tt and moved its gate offset by up to 0.16 mV, and the time they saved was within the spread of the run times.

## Failures met

- The first clean-clone run with the CPU printout (commit 0de344a) passed every check but exited 2, because `.ci/run` handed awk a variable called `system`, which is an awk function. The variables are now `user_seconds` and `system_seconds`, and the CPU line was printed in the runs of 2e49131 and d1506ee.
- With KLU the operating point with EN low failed at ss_cold (code 3, 0.6 V, singular matrix at node b0), so the band bench stopped there. The default solver is kept.
- The model bench first read the supply current over the frequency read, 10 ns after the one-shot ends, which gave a current 16% below the settled one because the biases were still coming up (`params_current_drift_pct` 19.98% against the former fit). The two runs that the fit reads now go on to 100 ns and read the current from 80 to 100 ns (0.04% against the former fit).
- Trial runs side by side on a loaded machine (load 12 on eight cores) met the benches' wall-clock limits (band at ss_cold after 25 minutes, model at 20, pushing at 9) with half their CPU time used. The limits are set for CI, where signoff keeps the runs at or below the cores, so they were not raised beyond twice a run alone.
- The headroom rows' `out_of_reach` first held the attempts as text, and signoff read each entry as a file and failed the row ("there is no file"). The attempts are now records of their own in `doc/headroom-attempts/`.
- A clean-clone CI run beside four long drift runs timed out in many benches and took twice its usual CPU, and the machine itself ran about 2.5 times slower than the one that set the limits. CI runs must have the machine to themselves, and the configurations now triple their time-outs.
- The band bench's transient ended at 80 ns, so after a release near 43 ns (ss_hot) only two or three of the six amplitude steps that its comment promises fit, and a further step would have resumed a finished run. The CI runs needed two steps at most (the last read ended at 72.6 ns at ss_cold). The transient now ends at 140 ns, room for six steps after a release at 70 ns, the latest the bench accepts; the stop conditions end each run as before.
- The first analog top kept DIV and DIVG as ports, loaded only by the bench's capacitors, so they had no DC path. Its operating point failed through gmin and source stepping, and ngspice ran a transient operating point for over ten minutes before the run was stopped. The tops now drop the divide-by-4's ports.
- The model bench's first merge of the whole circuit's currents read the table's header line as a run and stopped with a Tcl error at tt and ss_hot. Header lines are now passed through.
