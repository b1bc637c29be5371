Design review findings
======================

The plan was reviewed before any design work by reviewers who had no part in it, working concrete cases
through it by hand. A second reading of the plan added three cases (R2-1 to R2-3). Each finding below has the
run that covers it. A finding whose run is not built yet is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The 2:1:1 pseudo-differential input decides where 2 I(hd) = I(r1) + I(r0). PMOS current is convex in
       gate voltage, so the threshold sits 8 to 28 mV below the midpoint at 1.2 V, 27 C and 19 to 56 mV at
       1.08 V, -40 C, and trim at one condition cannot remove the change.
     - blocking
     - A share switch joins h1 and h0 after the samplers open, so both reference devices see the exact midpoint.
       clkgen orders the edges.
     - ``offset`` bench at 1.2 V, 27 C and at 1.08 V, -40 C and 105 C (rows ``offset_untrimmed``,
       ``offset_trimmed``, ``offset_trimmed_low_supply``)
   * - 2
     - The long-L sensor threshold spreads over 0.16 to 0.24 V with process and about 0.09 V more with
       temperature, so a 0.30 to 0.45 V one-level window cannot hold, and a minimum-length sampler has almost no
       overdrive at slow_cold.
     - serious
     - One-level window 0.20 to 0.40 V. Sampler length chosen from ``tables/gmid_nmos.csv`` and
       ``tables/vth_lv.csv`` for at least 0.15 V of overdrive at the data one level at slow_cold.
     - ``channel`` bench prints ``swing_mv`` and ``one_mv`` at every corner; ``rx_slice`` bench at slow_cold
   * - 3
     - A data one overshoots the static r1 by the edge rate times the loop delay (50 to 140 mV), so zeros set
       the eye and a model that takes vd as half the swing reads 56% high at fast_hot.
     - serious
     - Overshoot at most 0.10 V. The model takes the swing from the sampled h1 and h0 and the one level from
       the line.
     - ``channel`` bench prints ``one_mv``, ``swing_mv`` and ``vd_min_mv`` at every corner; ``vtdrv`` bench
       prints ``overshoot_mv``; row ``model_agreement`` (``agreement`` bench at every corner)
   * - 4
     - The switch charge of 64 receivers lifts r1 by about 39 mV, which a pull-up-only loop cannot remove.
       A static load capacitor in the bench hides it.
     - serious
     - r1 carries a standing bleed, so its loop conducts both ways. The channel bench loads r1 and r0 with
       a 63-times scaled copy of one receiver's reference samplers and share switch (``refload``), clocked
       with the lane.
     - ``channel`` bench prints ``r1_lift_mv`` with ``refload`` in place, at every corner
   * - 5
     - With hold capacitors of 5 times the gate capacitance, the channel charge of the input devices
       compresses vd by 11 to 14% during evaluation.
     - serious
     - Every hold capacitor at least 10 times the gate capacitance on its node.
     - row ``drift`` (``channel.drift_pct``) at every corner
   * - 6
     - A trim divider drawing 25 uA from r1 raises the pull-up's gm until the holding loop has almost no
       phase margin.
     - serious
     - Divider legs of at least 100 kOhm with a tap capacitor, so the divider draws under 2 uA. The trim
       procedure waits for the tap to settle.
     - ``loop`` bench with and without the divider current (row ``driver_stability``); ``offset`` bench
   * - 7
     - At the first plan's budgets the sign-off needs about 300 CPU-minutes.
     - serious
     - Offset and model runs of at most 40 s on a lean receiver slice in one ngspice session. The model fault
       aims at ``model_agreement``.
     - CI log: the time of each bench, recorded in the README
   * - 8
     - The 128-bit frame has fewer rising edges than random data, so power read on it is about 45% low.
     - serious
     - ``power_uw`` is integrated over the 64 PRBS7 bits only.
     - row ``power``
   * - 9
     - A decision-only trim leaves up to one LSB, not half.
     - minor
     - LSB at most 1.5 mV, range at least +-22 mV, trimmed budget of one LSB, divider error and nonlinearity.
     - row ``offset_trimmed``; ``tests/test_trim.py`` against a comparator with known offsets
   * - R2-1
     - Sharing leaves h1 and h0 at the midpoint, so 64 receivers pull r1 down and r0 up every bit by a
       large step that the reference drivers must restore before the next sampling edge. No row limits it.
     - serious
     - The reference side is sized for the charge of 64 hold capacitors at half the swing each bit, and the
       channel bench carries that load through ``refload``.
     - ``channel`` bench prints ``r1_spread_mv`` (the sampled r1 over the frame) at every corner; the 5 mV
       budget is unmet at the slow corners and listed in ``signoff/pending`` as review-R2-1
   * - R2-2
     - The trim tap follows the time average of r1 and r0, while hm follows their values at the sampling
       instant. Ripple from the bus load moves one against the other, and the lean offset slice, with steady
       references, cannot see it.
     - serious
     - The held v(hd) - hm of the lane in trim mode, under the reference pair, lines and bus load, is
       simulated over 600 ns in the tap bench. At 1.2 V and 27 C it differs from the offset slice's
       tap_error_mv by +0.58 mV (tt), -0.26 mV (ss) and +0.28 mV (ff). It is not added to the trim step
       of the offset and model commands, because the last sign-off's worst trimmed offsets stay within
       3.2 mV (budget 4) and 8.3 mV (budget 9) with it (see RV-3).
     - ``tap`` bench (outside CI) prints ``held_less_hm_mv``, ``tap_less_middle_mv`` and
       ``tap_ripple_error_mv``; the ``offset`` command prints ``tap_error_mv`` for every sample
   * - R2-3
     - Shifting a new trim code through the same register as tm drops tm, so the data hold capacitors return
       to the line and pull the tap down when tm comes back, for about 44 cycles.
     - serious
     - The trim register gets an update stage, so tm and the codes change together only after a complete
       load and tm stays high throughout the trim.
     - ``logic`` bench (row logic_bench): the self-checking testbench holds tm and the pins through every
       shift and rejects an update after an incomplete load; the planted fault that bypasses the update
       stage is caught

Review of the first cut
-----------------------

The first cut was read from its netlists and from the channel waveforms at typ, with a power split of the
same bench with one supply a block. Each case has its fix and the run that covers it. The figures of each
run are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - FC-1
     - The share switch does not finish: when evaluation starts, h1 - h0 is still 50 to 54 mV (17% of the
       swing), because the 115 ps pulse is under two time constants of the 0.6/0.13 switch on 21 fF.
     - serious
     - A 3/0.13 share switch with a dummy on hd, and a full-swing share pulse from clkgen. The residual must
       stay within 5% of the swing at every corner.
     - ``channel`` bench prints ``share_residual_mv`` and ``share_residual_pct`` (worst h1 - h0 where ev
       rises) at every corner
   * - FC-2
     - The trim tap is pumped by the data hold nodes, and a larger tap capacitor only hides it: the error is
       about f x C(hd) x (hd's return error) x R(divider), and a 6 ns slice ends before it appears.
     - blocking
     - The tail of each sense amplifier is reset with its output nodes, so every hold node returns to its
       sampled voltage before its switch closes again. The divider holds the tap through a copy of one data
       sampling path while neither half tracks. The offset command reads the trim decisions with the tap
       in steady state (it starts from the slice's periodic steady state and checks the tap's drift).
     - ``offset`` command prints ``tap_error_mv`` (held v(hd) - hm in trim mode at code 0, steady state,
       steady references) and ``tap_unsettled_mv``; ``tap`` bench prints ``tap_ripple_error_mv`` (time
       average of the references against their sampled midpoint, reference pair, lines and bus load) at
       every corner. Budget: the sum within 1 mV at the trim condition.
   * - FC-3
     - The worse untrimmed offset reached 25.9 mV over 40 samples, beyond the +-22 mV of 15 LSB at 1.5 mV.
     - serious
     - Input devices of 1.35/0.35 um without kickback copies, so the mismatch part falls. The trim units are
       gate-side NMOS, 1.8 mV a code and +-27 mV over 15 codes, which must be at least 1.25 times the worst
       untrimmed offset at each offset condition.
     - ``offset`` command prints each sense amplifier's signed untrimmed offset; the README gives their
       mean and sigma over 40 samples at the three offset conditions
   * - FC-4
     - Only the one reference's holding loop was measured (27 deg at slow_cold), and the data driver's loop
       had no bench.
     - serious
     - The keeper's gate comes from a scaled copy of the edge NAND through a diode, which keeps the loop gain
       low, and the bleed on r1 keeps the idle keepers out of deep weak inversion. Every holding loop at
       least 60 deg at every corner, with and without the divider current.
     - ``loop`` bench prints ``phase_margin_deg`` (worst of all loops, row ``driver_stability``) and each
       loop's margin at every corner
   * - FC-5
     - The data driver draws 41 uA at typ while it holds a one, because the loop holds pg at an analog level
       and the NAND conducts through both stacks; the reference drivers draw the same way.
     - serious
     - The edge NAND is armed while the input is low and disarmed once it has cut the pull-up, and a small
       keeper holds the line. At most 10 uA a driver while it holds a one, at typ.
     - ``vtdrv`` bench prints ``hold_ua`` at every corner
   * - FC-6
     - The channel used more energy than a full-swing buffer: the sense amplifiers drew 119 uW for two at
       typ against a budget of 60 uW, because eight 3.4 um PMOS sat on their output nodes.
     - serious
     - The kickback copies are removed and the input devices shrunk to 1.35/0.35 um, keeping every offset
       and drift row.
     - ``channel`` bench gives the driver, clkgen, rx_core and rx_mux each a supply and prints
       ``driver_uw``, ``clkgen_uw``, ``core_uw`` and ``mux_uw``
   * - FC-7
     - A clean-clone CI run took 43 minutes, of which the offset rows took about 185 CPU-minutes.
     - serious
     - The offset command at most 40 s a sample and the start-up deck at most 60 s, on one thread.
     - the CI log's time of each bench, recorded in the README
   * - FC-8
     - ``channel_post.py`` took the reference pair's voltage from v(vlane).
     - minor
     - The channel bench saves v(vref) and the post script uses it.
     - ``channel`` bench, ``ref_power_uw``
   * - FC-9
     - The one level depends on the pattern: at slow_cold the line at the sampling edge of a one ranged from
       252 mV (second and third ones of a run) to 366 mV, because the sensor watches the near end and the
       weak load lifts fb slowly.
     - serious
     - The one level at every sampling edge of a one within 10% of its mean over the frame, at every corner,
       without more holding current than FC-5 allows.
     - ``channel`` bench prints ``one_spread_mv`` and ``one_spread_pct`` at every corner; ``vtdrv`` bench
       prints ``one_deviation_pct``

Review of the signed-off channel
--------------------------------

The signed-off channel was read from its netlists, from channel runs at slow_hot with the sampler,
sense-amplifier, latch and mux nodes saved and at ff, 1.32 V, -40 C, from a start-up run with the
reference pair cut to 16 drivers, from CPU profiles of the offset, model and channel benches, and from a
fresh clone used as a new user would. The third revision of the plan was read by one fresh reviewer, whose
case R3-1 is entered here with its run. The figures of each run are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - RV-1
     - dout could not be registered by clk. The channel counted errors at an instant 2.78 ns after the
       sampling edge that no clock edge gives. At slow_hot dout took each bit 2.40 to 2.55 ns after the
       source edge and held it until 3.65 to 3.80 ns, while clk crossed at 2.59 ns, so a flip-flop there
       had 42 ps of setup against the 0.19 to 0.21 ns that the kit's flip-flop needs. At ff, 1.32 V, -40 C
       the read margin was 0.171 ns and the bit left at 2.951 ns.
     - blocking
     - Each decision is registered in a kit flip-flop (sg13g2_dfrbpq_1, ``rx_reg``) one full period after
       its own sampling edge, sense amplifier 1's through a kit inverter. The mux selects each register
       half a period after it was updated. Its inputs are then stable around every select edge, so it was
       redrawn as two tristate drivers on sel and sel_b with the keeper, two stages from sel to dout in
       place of seven. The channel bench takes dout with two kit flip-flops on clk and on its inverse and
       counts all 128 bits through them.
     - ``channel`` bench: rows ``errors`` and ``errors_typ`` through both datapath flip-flops, and the
       project's rows ``register_setup``, ``register_hold``, ``datapath_setup`` and ``datapath_hold``
       (at least 100 ps against the kit's Liberty) at every corner; ``make crossings`` runs the channel
       at ff, 1.32 V, -40 C (``doc/crossings.md``)
   * - R3-1
     - The kit has only rising-edge flip-flops, so one capturing flip-flop sees 64 of the 128 bits, all of
       one sense amplifier, and a lane with the other stuck passes. A register updated on the mux's own
       select edge leaves dout at the bit two places back for clock-to-Q less the select delay.
     - blocking
     - As RV-1: a register per sense amplifier, selected half a period after its update, and a datapath
       flip-flop on each clock phase. The registers' setup at the slow corners is about 0.3 ns, not the
       1.1 ns of the plan's estimate, because the decisions reach q 1.7 to 2.0 ns after their sampling edge
       there (evaluation ends 1.67 ns after it).
     - ``tests/test_channel_post.py`` (one datapath flip-flop stuck gives an error on every one of its
       half's ones); ``output`` bench (rows ``output_errors`` and ``output_glitches``), which the planted
       fault select_inverted fails
   * - RV-2
     - The start-up bench could not fail. settle_ns was judged against r1 at the run's own last eight
       sampling edges, so with the reference pair cut to 16 drivers the row was met at slow_cold with
       93.1 ns while r1 was 18 mV at 100 ns and still rising 0.7 mV/ns at the end.
     - serious
     - r1 is judged against the mean of a second run at full supply that starts from the operating point
       with the bus running, every clock edge from settle_ns on must stay within 5% of it, and a run whose
       r1 still drifts by more than a tenth of that window per 100 ns reports settle_ns past its end
       (note "Reference start-up: a settling check that could not fail").
     - row ``ref_startup`` at every corner; the planted fault refpair_16_drivers (16 drivers) misses it at
       slow_cold and slow_hot
   * - RV-3
     - The tap bench did not simulate the tap or hm, and its 50 ns run could not show a tap whose time
       constant is 50 ns at typ. R2-2's correction of the trim step was never carried out.
     - moderate
     - The tap bench runs the lane in trim mode for 600 ns (6.7 to 18 time constants) and fits the tap's
       exponential approach. It reports held v(hd) - hm, which the sense amplifier sees, since v(tap)
       itself jumps by 30 to 50 mV at each switch event. R2-2 is decided on its figures (note "Trim tap
       against the sampled midpoint under the bus load").
     - ``tap`` bench at the trim condition in each process corner and at the four corners, run outside
       CI; ``tests/test_tap_post.py``
   * - RV-4
     - The gm/ID tables gave cgg = 0.61 fF/um at L = 0.13 um, a third of the 1.69 fF/um of a gate-charge
       transient, because PSP's cgg leaves out the overlap and fringe parts.
     - serious
     - The sweep takes cgg + cgsol + cgdol, which matches the small-signal gate current of an AC run. Every
       comment that cited a short-L cgg was rechecked (note "Sizing tables: gate capacitance without overlap"). Every
       hold capacitor is still at least 12 times the gate on its node, and no size changed.
     - ``tests/test_sweep_devices.py`` holds the table at L = 0.13 um (NMOS) and 0.35 um (PMOS) to a
       gate-charge transient within 10%
   * - RV-5
     - The last clean-clone ``.ci/run`` took 107.7 minutes (limit 120, aim 30): the rows 85 minutes, the
       faults 22. One model sample took 278 CPU-s and one offset sample 181 on a loaded machine, and the
       channel's 63-receiver bus load took 44% of its CPU.
     - serious
     - No run reads a stored state: each trim slice starts from its own die's operating point and is moved
       along the tap's drift to its steady state (the committed ``offset_state.ic`` is gone). The offset
       searches apply each input at the amplifier's own reading point, the model's levels run stops once
       the last zeros repeat, and the crossed-select fault aims at the output bench. A bus load on copies of
       the lane's own phases saved 7% at slow_hot and moved vd_min by 12%, so it was dropped. The run stays
       over the 60 minutes and is listed (review-FC-7).
     - the CI log: the time of each bench, recorded in the README
   * - RV-6
     - On a fresh clone ``make sim`` stopped at once: the layout was not built, and gdstk was installed only
       by ``.ci/run``.
     - serious
     - ``make sim`` installs the Python packages of ``requirements.txt`` and builds the layout and the
       stimulus before the channel run, and ``make test`` does the same before the tests.
     - the README's set-up, two commands on a fresh clone with an empty HOME
   * - RV-7
     - The read point was set from four corners that leave out ff, 1.32 V, -40 C, where timing is fastest.
     - serious
     - ``make crossings`` runs the channel there on the extracted core with the registered output.
     - ``doc/crossings.md``: errors and the margins of every register and datapath flip-flop at fast_cold
   * - RV-8
     - The logic guide paired q1 and q2 on one rising edge with LATENCY 1, though q1 settles up to 2.0 ns
       after sampling.
     - moderate
     - Pairs come from dout through the datapath flip-flops, with LATENCY 3.
     - ``doc/lane_ctrl.md``
   * - RV-9
     - On the drawn core the largest trim code moved the threshold 14 to 17 mV, against untrimmed offsets
       up to 28 mV.
     - blocking
     - PMOS trim units, matched StrongARM couplings, offset rows on the extracted core.
     - rows ``trim_headroom`` and ``trim_headroom_low_supply``
   * - RV-10
     - With the offset rows on the drawn core, ``.ci/run`` took 146.9 minutes, past CI's 120.
     - blocking
     - Dies keep trim records, the tap settles to 0.3 mV, the model's slice runs trapezoidal, the
       agreement keeps its channel runs.
     - the CI log's time of each bench, recorded in the README
