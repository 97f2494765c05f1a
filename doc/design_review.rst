Design review
=============

The architecture was reviewed against the specification before any design
work, by reviewers who had no part in it. Each finding below comes with the
case that fails, and each has a bench or a row that covers it in the sign-off
configuration (``signoff/berg_tank.toml``). A second reading of the plan added
R10 to R13. Where a fix is not built yet, the case stands in
``signoff/pending``.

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
     - ``varactor`` bench, row ``varactor_slope`` at every corner (misses at
       ff_hot, pending)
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
       ``headroom_margin`` (both miss, pending)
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
     - ``deadtank`` bench at every corner; overflow and abort cases wait for
       the counter bench (pending)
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
     - phase-noise bench (pending)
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
     - ``staletest`` bench at tt
   * - R12
     - Band, amplitude and pushing rows are judged on schematics, so tank
       wiring that is never drawn can move the top of the band below
       2523.5 MHz unseen.
     - high
     - One drawn cell joining core, bank and varactors with their tank
       wiring, judged after extraction in a configuration of kind analog.
     - not built yet; listed in ``signoff/pending``
   * - R13
     - Nothing reads AMPP and AMPN, so a swapped follower and replica, or a
       follower that is off at ss_cold, would ship unseen.
     - medium
     - A row on the settled AMPP - AMPN with the tank quiet and at two
       amplitudes, with its stated load.
     - ``ampout`` bench at every corner (the rise at 0.3 V misses at ff_hot,
       pending)
