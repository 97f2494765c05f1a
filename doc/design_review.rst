Design review
=============

The architecture was reviewed against the specification before any design
work, by reviewers who had no part in it. Each finding below comes with the
case that fails, and each has a bench or a row that covers it in the sign-off
configuration (``signoff/berg_tank.toml``). A second reading of the plan added
R10 to R13. After the first cut, a review of the plan's second revision and
three runs outside CI added R14 to R21 and the lesser cases at the end. A
third review, after the drawn tank, the model and the flow, found R22 to R28,
and a fourth, after the CI budget, R29. The start-up kick was reviewed as a change of the
architecture, by a reader who had no part in it, from its plan and scratch
runs; that reading found R30 to R32 and the last lesser cases. R25 and R26 go with the repairs of the
drawn tank and are not in the table yet. Where a fix is not built yet, or a
row still misses, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A varactor gate held near 0.75 V stays in depletion, so near the top of
       the control range the swing reaches inversion and Kvco changes sign.
     - high
     - Inversion-mode varactor with its gate returned to a VB of about 0.1 V
       from a PMOS replica, so capacitance rises with VCTRL at every corner.
     - ``varactor`` bench, row ``varactor_slope`` at every corner
   * - R2
     - The tank budget left out the varactor minimum, the bank's off state
       and the pair, so code 0 could not reach 2523.5 MHz at slow corners.
     - high
     - Every item is a budget line and the fixed MIM is what remains.
     - ``band`` bench, rows ``band_high`` and ``band_coverage`` at every corner
   * - R3
     - A very wide tail with a 25 pF gate line charges for hundreds of
       nanoseconds, and the 1 mV start decays before the loop has gain.
     - high
     - Tail near IC 0.5 with short L, gate line under 2 pF, IREF straight into
       the tail diode.
     - ``startup`` bench, kicks of +1 and -1 mV that must give opposite phases
   * - R4
     - At ss, -40 C and 1.08 V the stacked pair thresholds leave no room for
       the tail.
     - high
     - Pair L from a DC sweep at ss_cold, tail node at 100 mV or less,
       core current cut to 1.6 mA.
     - ``headroom`` bench at ss_cold, rows ``headroom_tail`` and
       ``headroom_margin`` (both miss after four attempts, pending; the two
       rows pull against each other, see ``doc/tail-headroom.md``)
   * - R5
     - With a fixed tail, Rp spreads with temperature and code so far that
       amplitude leaves 0.35 to 0.9 V at the crossing corners.
     - high
     - Tail switched with the bank code, and the crossing corners ss_hot and
       ff_cold added to the locked corners.
     - ``band`` and ``amplitude`` benches at every corner and in mismatch
   * - R6
     - A 0.6 us test-mode run ends before the serial frame does, so no count
       is read.
     - medium
     - 0.8 us run, TEST at a fixed REFCLK phase, count taken only from a
       complete SVALID frame.
     - ``testmode`` bench at tt and ss_cold
   * - R7
     - With a dead tank the first divider free-runs near the band and the
       count passes. A stopped REFCLK would wrap the count, and TEST falling
       mid-window would frame a partial count.
     - medium
     - Holding offset on the divider clock inputs, saturating count with a
       sticky fail, window opened after TEST is synchronised, frame aborted
       when TEST falls.
     - ``deadtank`` bench at every corner; ``counter`` bench (overflow with a
       sticky fail, TEST falling mid-window), row ``counter_bench``
   * - R8
     - A latch clock biased below the data common mode leaves its tail
       without headroom at ss_cold, and the latch swing collapses.
     - medium
     - Tail-less latches with the clock pair on VSS, biased from a replica.
     - ``headroom`` bench at ss_cold, ``main`` bench at every corner
   * - R9
     - VB noise through the varactor adds about 5 dB to the phase noise that
       the tank Q alone predicts.
     - medium (stretch)
     - VB filtered below 100 kHz, gate resistors of 200 kOhm or more, Kvco
       times the gate noise added to the estimate.
     - ``phasenoise`` bench at tt (stretch row ``phase_noise``), which
       prints the tank and the gate terms apart
   * - R10
     - The second divider is AC-coupled too. With a dead tank its clock pair
       sits at equal bias, it rings near its output frequency and the
       divide-by-4 turns that into a count that passes.
     - high
     - The holding offset is part of ``bt_div2``, so both instances carry it.
     - ``divdead`` bench (every divider still with a static tank) at every
       corner, ``main`` bench at every corner
   * - R11
     - A test on a good code leaves its count in the DIV domain. A second test
       on a code that does not start, without RST_N, has no DIV clock to clear
       it and sends the old count with PASS.
     - high
     - The REFCLK side clears the count and the DIV-domain synchronisers
       asynchronously until each window is about to open.
     - second, dead frame of the ``testmode`` run at tt and ss_cold (rows
       ``staletest_first``, ``staletest_count``, ``staletest_pass``)
   * - R12
     - Band, amplitude and pushing rows are judged on schematics, so tank
       wiring that is never drawn can move the top of the band below
       2523.5 MHz unseen.
     - high
     - One drawn cell joining core, bank and varactors with their tank
       wiring, judged after extraction in a configuration of kind analog.
     - ``bt_tank`` drawn by ``layout/bt_tank.tcl``; DRC, LVS and its
       capacitance rows in ``signoff/bt_tank.toml``; every bench of
       ``signoff/berg_tank.toml`` and ``signoff/crossings.toml`` simulates
       its extraction
   * - R13
     - Nothing reads AMPP and AMPN, so a swapped follower and replica, or a
       follower that is off at ss_cold, would ship unseen.
     - medium
     - A row on the settled AMPP - AMPN with the tank quiet and at two
       amplitudes, with its stated load.
     - ``ampout`` bench at every corner
   * - R14
     - A VB held near its typical value still leaves VCTRL = 0.2 V inside the
       varactor's C-V minimum at ff_hot, and a fixed VB moves the fault to
       ss_cold.
     - high
     - VB from a replica of the varactor PMOS on a cascoded copy of IREF,
       kept passive.
     - ``varactor`` bench, row ``varactor_cv_min`` (C-V minimum at least
       50 mV below 0.2 V) and ``varactor_slope``, every corner; ``make
       crossings``
   * - R15
     - The bench targets add to more core-minutes than 8 cores give in
       30 minutes, and three dead-tank benches had 90-minute limits.
     - high
     - Stale test as the second frame of the test-mode run, still-tank
       benches at a 25 ps step, longest benches first with ``minutes``
       limits, drawn tank simulated with merged fingers.
     - duration printed by ``.ci/run``; per-bench times in the README;
       ``doc/still-bench-step.md``
   * - R16
     - A tanh capacitance fitted at three controls is underdetermined.
     - medium
     - Fit from five controls at codes 0 and 7.
     - ``model`` bench at every corner, rows ``model_agreement`` (0.6 V) and
       ``model_error_04`` (0.4 V); ``tests/test_model_fit.tcl`` recovers two
       curves through the same three points whose Kvco differs by 2x
   * - R17
     - Extraction adds tank capacitance and lowers both amplitude extremes.
     - medium
     - Tail sized from the extracted extremes; strap and feed resistance
       estimated by hand.
     - ``band`` and ``amplitude`` rows on the extracted tank; ``edges`` bench
       at the crossings; ``doc/crossings.md``, ``doc/layout.md``
   * - R18
     - A tank-cell row on its share of the capacitance passes a cell that
       pulls the band top under its limit at ss_hot.
     - medium
     - Row on the code-0 capacitance at most the schematic's plus 0.10 pF,
       with ss_hot among the corners.
     - ``tank_cap`` rows in ``signoff/bt_tank.toml``
   * - R19
     - The passive crossings put the band edges 1.5% and 0.4% from their
       limits before extraction.
     - high
     - Coarse range widened and re-centred for the worst crossing.
     - ``signoff/crossings.toml`` (band edges at four crossing corners, in
       CI); ``make crossings``; ``doc/crossings.md``
   * - R20
     - VB settles through its filter over microseconds after EN, so start-up
       is judged before the bias has settled.
     - high
     - Filter bypassed for about 30 ns after EN, VB precharged while EN is
       low; start-up amplitude taken from a settled run.
     - ``enable`` bench rows ``enable_vb_first`` and ``enable_vb_second``,
       every corner; ``startup`` bench; ``make enable-drift``
   * - R21
     - At enable the tank's common-mode step is carried onto the varactor
       gates, and the tank runs 2.8% low for tens of microseconds.
     - high
     - Gates clamped to the replica for about 30 ns after EN and precharged
       while EN is low.
     - ``enable`` bench rows ``enable_gate_first`` and
       ``enable_gate_second``, every corner (miss at tt and ss_cold, pending;
       ``doc/enable-settling.md``)
   * - lesser
     - A TEST low pulse shorter than a REFCLK period can frame a wrong count.
     - medium
     - TEST clears the counter's synchroniser asynchronously, so the pulse
       aborts the test and a fresh one frames the right count
       (``doc/counter-test-glitch.md``).
     - ``counter`` bench, checks ``test_glitch_20ns`` and
       ``test_glitch_2ns``, row ``counter_bench``
   * - lesser
     - Power was taken at code 4, not at the code with the most current.
     - low
     - Power bench at code 7.
     - ``power`` bench, row ``power``
   * - lesser
     - Supply pushing was the chord from 1.08 to 1.32 V.
     - low
     - Worst local slope over 1.08, 1.2 and 1.32 V at three controls.
     - ``pushing`` bench, row ``pushing``
   * - R24
     - CI took about 345 core-minutes (benches 270, planted faults 75, the
       bank fault alone rerunning the model bench at five corners after a
       rebuild) and 70 minutes on eight cores. On a two-core machine that is
       about three hours against CI's 120 minutes.
     - high
     - A budget of 150 core-minutes for the whole run with nothing dropped:
       trap at a 10 ps ceiling where it reads as gear at 5 ps did, every
       frequency run stopped once its read is taken, start-up read from its
       own two runs, and the bank fault aimed at a model row at tt alone.
     - ``.ci/run`` prints its duration and CPU time (CI run of commit
       2e49131: 25 min 10 s, 142.8 core-minutes); ``doc/ci-budget.md`` and
       the README's table of bench costs, from the same run
   * - R28
     - Every frequency was read 28 to 40 ns after a start from the EN-high
       operating point, where the one-shot never fires, so the varactor gates
       carried the growing swing's unclamped charge shift and the tank read up
       to 0.46% high at tt, with local Kvco off by 7 to 50%.
     - high
     - Band, model, pushing, test-mode, edges and Kvco benches start from the
       operating point with EN low and read 10 periods from 10 ns after the
       one-shot ends; each prints the gates' mean less VB's DC level at its
       read; the model is refitted to that state.
     - ``band``, ``model``, ``pushing`` and ``testmode`` benches (figures
       ``gate_offset_*``), ``edges`` at the crossings, ``make kvco``;
       before and after in ``doc/ci-budget.md`` (CI runs of commits b901c68
       and 2e49131)
   * - R22
     - The off precharge PMOS leaked about 5.6 nA into VB through its 4.9 MOhm
       at ff_hot, so VB sat 15.9 mV above ``vb_raw`` (code 4, 0.6 V), and the
       enable rows, which took their settled level from ``vb_raw`` alone,
       could not see it.
     - high
     - Precharge T-switch (two PMOS in series, their middle node held at VSS
       by an NMOS while enabled), with its rhigh hung from VDD above it; the
       enable bench's settled level adds VB minus ``vb_raw`` at the EN-high
       operating point, as the band bench does.
     - ``enable`` bench, every corner, with the offset split into the gates'
       share and the rest (signoff run of commit 98be7ee: 0.55 to 4.12 mV,
       against 15.9 mV at ff_hot before); ``make enable-drift`` at tt,
       ss_cold, ff_hot and ff_cold; ``doc/enable-settling.md``
   * - R23
     - An NMOS gate clamp conducts harder when the gate dips, so it rectified
       the gate swing that starts while it is on: the gates sat up to
       +57.3 mV high at ss_cold 50 ns after EN, and VB read -18.4 mV at
       ff_cold after its first rise.
     - high
     - 1 kOhm of rppd on the gate side of each clamp, the clamps cut to 2 um,
       their own one-shot line ``clamp_gates`` that opens 4 to 6 ns before
       the filter bypass, and the dummy sized for the bypass alone.
     - ``enable`` rows at every corner (signoff run of commit 98be7ee: gates
       -9.0 to +9.4 mV after the first rise, VB -7.9 to -0.4 and -8.8 to
       +1.8 mV); ``startup`` bench
       (27.1 ns at worst, 46.2 ns before); the second rise's gate row at
       ss_cold and ff_hot stays in ``signoff/pending`` with its attempts in
       ``doc/enable-settling.md`` (ss_hot met with the kick of R30)
   * - R27
     - The 50 ns rows read before the gates' extra charge reaches VB, which
       settles with a slow mode near 15 us (about 1.85 MOhm by 8 pF), and at
       ff_hot the off clamps, conducting on the negative peaks, hold the
       gates above VB.
     - medium
     - The clamp rows remove the source; the drift target records VB and the
       gates' mean to 3 us, and the enable note states the worst VB
       excursion after 50 ns and the gates' steady offset at the fast
       corners.
     - ``make enable-drift`` at tt, ss_cold, ff_hot and ff_cold (commit
       365b5b4, reltol 1e-4: gates within 5 mV of their settled level at
       3 us; VB 6.4 to 17.9 mV low at 3 us at tt and the fast corners, worst
       22.1 mV at ff_cold; the off clamps hold the gates 7.7 mV above VB at
       ff_hot and 13.4 mV at ff_cold); ``doc/enable-settling.md``
   * - R29
     - At the slow corners the clamps' rectification left the gates 28 to
       67 mV above VB's level at the band bench's read, so every frequency
       bench read the tank about 0.3% above its settled frequency at ss_cold.
     - medium
     - The clamp revision of R23.
     - ``band`` bench's printed gate offsets at every corner (CI run of
       commit b1c1358, with the start-up kick of R30: -3.6 to +8.2 mV at
       ss_cold and -2.6 to +6.9 mV at ss_hot; the clamp revision alone left
       up to +14.0 mV at codes 5 to 7);
       ``make enable-drift`` (commit 365b5b4: the band's read within
       -0.005% of the 3 us frequency at ss_cold, -0.030% at tt, -0.042% at
       ff_hot and -0.076% at ff_cold)
   * - R30
     - The bench's 1 mV start dies in the unpumped tank before the core has
       gain, so the tank grew from tens of microvolts and at ss_hot, code 7,
       swung only 33 ns after EN, 3 ns before the gate clamps opened. The
       gates then read up to 14 mV high at the band's read and 22 to 34 mV
       high after a second enable. The kick alone does not close the second
       rise at ss_cold or ff_hot, where other causes remain.
     - high
     - ``bt_kick``: a delayed differential step of about 5 mV through 10 fF a
       side, 5 to 9 ns after EN (``doc/late-start.md``).
     - ``band`` bench's gate offsets; ``enable`` rows at every corner, with
       ``enable_gate_second`` pending at ss_cold and ff_hot
   * - R31
     - With the kick, both of the start-up bench's starts give one phase,
       which shows only that some kick exists, and no bench shows the tank
       starting without it, as when EN is high while the supply ramps.
     - medium
     - The phase test moves to ``startup_free``, which wires the blocks
       without ``bt_kick`` and must start from the bench's +1 and -1 mV in
       opposite phases.
     - ``startup_free`` bench, row ``startup_without_kick`` at every corner
   * - R32
     - With the kick capacitors alone, TP has 10 fF to VDD and TN 10 fF to
       VSS while running, so supply noise reaches the tank differentially.
     - low
     - A dummy cap_cmim of the same size from TP to VSS and from TN to VDD.
     - ``circuits/bt_kick.spice``; the tank's frequency falls by about 0.2%,
       which the band rows and the refitted model carry
   * - lesser
     - The first divider's deliberate load skew could set the DIV duty
       cycle.
     - low
     - Duty cycle printed and held to 45 to 55%.
     - ``main`` bench, row ``div_duty``, every corner
   * - lesser
     - The gates relax through their returns once the tank swings, so the
       band's 28 to 40 ns window reads slightly high.
     - low
     - Recorded beside the band edges.
     - ``make enable-drift``; ``doc/enable-settling.md``
   * - lesser
     - Kvco above the gate-return corner is about 82% of its DC value.
     - low
     - Datasheet gives Kvco at DC and its fast part.
     - ``make kvco``; ``doc/kvco.md`` and the datasheet
   * - lesser
     - The datasheet's Kvco predated the clamp revision and named no VCTRL
       source, and a dead tank frames PASS 0 only with LO of 1 or more.
     - low
     - Rerun on the present circuits, source named, LO stated.
     - ``make kvco``; the datasheet
   * - lesser
     - The kick is about 2 mV a side at code 7 and 1.08 V, not 3, and kick_p
       rises one inverter after kick_n falls. Measured afterwards, that skew
       is 60 to 160 ps, which leaves about 40% of the kick at ss_cold.
     - low
     - Stated in the circuit and the late-start note. Matched driver paths
       would recover the rest; the kick as built meets the rows it was for.
     - ``doc/late-start.md``
   * - lesser
     - The kick lines had no wire load, and the delay hung on the EN pin.
     - low
     - 5 fF of wire on each kick line, and the delay fed from a buffered EN.
     - ``circuits/bt_kick.spice``
