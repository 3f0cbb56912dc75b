Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who were given only the requirements and the plan. They worked concrete
cases by hand, with no simulation. A second reading of the plan and the
specification added finding 10. After the first cut landed, the plan for
closing the corners and drawing the core went to one more reviewer, who
worked from the measured run times and the circuit as built (findings 11 to
15). The first table keeps each fault that held, its fix and the test or run
that covers it. The second table keeps the repairs that the review of the
first cut asked for, and those of faults found later in the built circuit
(R10). Where the covering run is not built yet, the item stands
on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Rf ties the TIA outputs to the inputs, so the output common mode sits
       at 0.28 vdd and the swing at 1.08 V is 0.36 V differential peak. The
       chain clips near -29 dBm and the in-band IIP3 falls below -15 dBm.
     - serious
     - The CMFB holds the outputs at 0.5 vdd. Matched rppd-degenerated bleed
       sinks at both inputs, set by a replica in ``bias``, keep the inputs at
       0.28 vdd.
     - Operating point in every transistor bench. The TIA two-tone bench and
       the model's IIP3 are not built (pending ``model``).
   * - 2
     - A 26 % pulse overlaps its neighbour at the switch threshold at
       ff_hot, and a narrow pulse leaves long dead time at ss_cold.
     - serious
     - 24 % pulses at the switch gates, overlap judged at the switch threshold
       from each corner's operating point, dead time below 8 ps.
     - ``lo_timing`` with the rows ``lo_gap`` and ``lo_dead`` at every
       corner and ``lo_gap_mismatch`` over 12 mismatch samples at tt and
       ff_hot. ``lo_dead`` is still missed.
   * - 3
     - A bias stuck at zero current is at its own final value, so a
       settle-time row passes a dead bias.
     - serious
     - Settling counted from the end of the ramp, no figure unless every
       final current lies within 40 % of its expected value, and a start from
       the zero-current state.
     - ``startup`` at every corner, and the tcltest case ``startup-dead``.
   * - 4
     - With the LO running each TIA input sees about 450 ohm, not the held
       Cin, so a held bench flatters loop gain, noise and IIP3.
     - serious
     - The running-LO source impedance is used in the TIA benches and the
       noise estimate. Stability is judged with the LO held.
     - ``noise`` (noiseless 450 ohm at each TIA input). The measured
       source-impedance step of the ``model`` bench is not built.
   * - 5
     - With Q leading I the wanted tone is in the -2 MHz bin of I + jQ. A
       measurement that reads +2 MHz reports the image and passes a swapped
       quadrature.
     - serious
     - One convention, used by every measurement and the model.
     - tcltest cases ``sideband-leading``, ``sideband-swapped``,
       ``sideband-sign`` and ``zero-if-swapped``, and the fault
       ``swapped_quadrature`` on ``function_typical``.
   * - 6
     - A rounded LO period makes zero IF rotate at 215 kHz, and a perfect
       circuit reads 23 dB of image rejection.
     - serious
     - One deck parameter ``f_lo`` sets the period, pulse widths and RF
       frequency. A zero-IF segment that drifts by more than 0.1 % gives no
       figure.
     - tcltest case ``zero-if-rotating``.
   * - 7
     - Reading the gain error as 10 lg of the amplitude ratio turns 0.25 dB
       and 2.3 degrees into 29.1 dB instead of 32.1 dB.
     - serious
     - Gain error is 20 lg of the amplitude ratio, and image rejection is
       read from the two sidebands.
     - tcltest cases ``irr-relation``, ``sideband-imbalance`` and
       ``zero-if-gain``.
   * - 8
     - The image-rejection budget was added up wrong (32.4 dB).
     - minor
     - Budget corrected to 32.1 dB, 2.1 dB of margin.
     - As finding 7.
   * - 9
     - CI time was under-counted.
     - minor
     - Every run counted, the TIA pole at 15 MHz or more, measured run times
       recorded.
     - The CPU time of each bench at each corner and the wall time of CI,
       in the README.
   * - 10
     - At 1.08 V a TIA whose outputs are both driven to vdd has both inputs at
       0.84 V, so its PMOS pair is off. With the CMFB on the first stage
       nothing brings the outputs down, and the channel stays dead while every
       bias current is correct.
     - serious
     - The CMFB acts on the output stage's PMOS sources, so with the pair off
       the bleed sinks pull the outputs down until the pair conducts again.
     - ``startup`` runs a fourth start with all four TIA outputs at vdd and
       gives no figure unless both output common modes return to vdd/2.
   * - 11
     - With mismatch at three corners, 36 zero-IF samples alone cost about
       180 CPU minutes and the whole run about 330, past CI's stop on a
       2-core machine.
     - serious
     - Mismatch in CI stays the 12 fixed-seed samples at tt, plus the LO gap
       over 12 samples at tt and ff_hot on the short ``lo_timing`` bench.
       The same samples at ss_cold and ff_hot run outside CI
       (``make mismatch``).
     - The CPU time of each bench and the wall time of CI in the README, and
       the record of ``make mismatch`` in ``doc/corners.rst``. The sign-off
       run of commit 4ba339e took 26.1 minutes and 140 CPU minutes.
   * - 12
     - A 15 MHz closed-loop pole needs about 70 ns to settle to 0.1 %, and the
       64-period window adds 26 ns, so 60 ns segments give no figure.
     - serious
     - The slow tail of the class-AB coupling was removed at its cause, and
       the common-mode kick at the start of the bench's LO with it. The
       window is 32 periods (13 ns) and segments are 60 ns (65 ns in
       ``gain_pvt``), with the time step held to 1/64 of the LO period where
       the numerical wobble of the default step exceeds the drift limit.
     - ``zero_if``, ``core_gain`` and ``gain_pvt`` at every corner with these
       segments, and the ``tia_step`` block bench.
   * - 13
     - Gap and dead time are the same interval for nominal chains, so both
       rules leave a band of about 3 ps over corners and samples.
     - serious
     - No overlap stays the hard rule. The cost of the dead time was measured
       (0.86 dB of gain at ss_cold), and three attempts at a pulse width that
       follows the switch threshold are recorded.
     - ``lo_gap`` at every corner and ``lo_gap_mismatch`` at tt and ff_hot.
       ``lo_dead`` stays pending with its best figure.
   * - 14
     - A cascoded bleed sink does not fit at ss_cold, where the input sits at
       0.30 V and the degeneration and sink take 0.26 to 0.30 V.
     - minor
     - The sinks stay uncascoded. The bleed reference is cascoded instead,
       with its drain held at the sinks' drain voltage, and the CMFB tail is
       taken from the bleed.
     - Project row ``tia_input_cm`` on the ``chain`` bench at every corner.
   * - 15
     - The core's configuration has no row at the typical corner alone.
     - minor
     - None. The main-function pair is in the front end's configuration, and
       the core's own row fails a dead switch or half an Rf.
     - ``core_function`` at every corner on the extracted core, in the
       sign-off run of commit e4b8bc4.

Repairs after the first cut
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain spread of 3.40 dB at ss_cold, because the LNA's transconductance
       drifted 2.4 dB over supply and temperature.
     - serious
     - The constant-gm core's gm device is one finger of M1 at M1's current
       density, and M1's drain is held by a cascode gate that follows the
       replica, not vdd.
     - ``gain_pvt`` at every corner (``gain_spread``), and the ``lna_gm``
       block bench.
   * - R2
     - At ff_hot two of 12 mismatch samples overlapped by up to 0.32 ps,
       which shorts I to Q through the RF node.
     - serious
     - A strong last inverter and a wider first-stage pull-up leave a nominal
       gap of about 5 ps at ff_hot.
     - ``lo_gap_mismatch`` with 12 samples at tt and ff_hot.
   * - R3
     - Dead time of 28.5 ps at ss_cold against 8 ps.
     - minor
     - The cost was measured, faster gate edges took back 0.63 dB of the
       0.86 dB it cost, and three attempts at a width that follows the
       threshold failed.
     - ``lo_dead``, pending with its best figure.
   * - R4
     - The zero-IF outputs drifted 0.16 % after 100 ns, so the zero-IF
       benches needed 250 ns segments.
     - serious
     - The class-AB push is a DC mirror of the opposite driver instead of a
       capacitor with a hold resistor.
     - ``tia_step`` at every corner, and the 60 ns and 65 ns segments of the
       zero-IF benches.
   * - R5
     - TIA input common mode of 0.39 to 0.40 V at ff_hot, above 0.28 vdd.
     - serious
     - CMFB tail from the bleed reference, and a bleed reference whose drain
       follows the sinks'.
     - Project row ``tia_input_cm`` (``chain``) at every corner.
   * - R6
     - The noise estimate's mixer factor came from a 24 % pulse written into
       the deck, while the gates showed 25.3 %.
     - minor
     - The deck runs the LO chains of the real front end for six periods and
       takes the pulse width at the switch gate from them.
     - ``noise`` at every corner, which gives no figure for a width outside
       20 to 30 %.
   * - R7
     - In one ss_cold mismatch sample the operating point ended in NaN, and
       another drifted past 0.1 %.
     - serious
     - The bench's LO starts with phase 0 high, so the operating point ties
       the RF node to a TIA input, and the mismatch samples at ss_cold hold
       the time step to 1/64 of the LO period. On the extracted core the LO
       timing bench's replica gate has a 1 GOhm leak, without which two
       samples at ss_cold found no operating point.
     - ``make mismatch`` (``zero_if`` and ``lo_timing`` over 12 samples at
       ss_cold and ff_hot) on commit 46bb246 and the ``lo_timing`` samples
       at ss_cold on commit 4ba339e, recorded in ``doc/corners.rst``. Every
       sample gives a figure, two ``zero_if`` samples at ss_cold through
       ngspice's transient fallback.
   * - R8
     - The chain's gain at ss_cold fell 1.5 dB at -22 dBm, which leaves little
       margin for the in-band IIP3.
     - serious
     - The TIA alone compresses by less than 0.1 dB up to 1 V differential
       peak at ss_cold, so the compression lies at the RF node, in the
       switches and the LNA, not in the TIA.
     - ``tia_swing`` at every corner. The IIP3 row needs the model and the
       LNA's two-tone run (pending ``model``).
   * - R9
     - Supply power moved from 6.4 mW at ss_cold to 19.0 mW at ff_hot.
     - minor
     - The tracking bias narrows the LNA current to 3.0 to 5.4 mA over the
       corners' own points.
     - ``chain`` prints power at every corner, and the README gives each.
   * - R10
     - The bias replica loop had 59.6 degrees at ss_passives_bcs once its
       copy carried every gate on ``pb``.
     - minor
     - 6 pF of replica amplifier compensation instead of 4 pF.
     - ``bias_loop_phase_margin`` at every corner and, by ``make
       crossings``, at every crossing; the tcltest case
       ``stability-replica-loads``.

Gate drive
----------

After the drawn core missed image rejection at ss_cold in 1 of 12 samples,
the plan gained a pulse-width row in the image-rejection budget and a gate
drive, reviewed before design work (findings 16 to 20). Of its two
candidates, the duty-cycle loop was tried first and dropped (design
failures, duty-cycle loop around each chain). The plan of the AC-coupled
drive, with the numbers of its first cut, was then reviewed by hand
calculation against the specification alone (findings 21 to 27). Each
finding was checked against the cut's simulations before it was accepted.
Two were not held, and the table says why. The landed cut (commit a01936d)
moved the hold to the bias resistor's far end and the bias replica off the
divider (design failures, hold across the coupling capacitor), and the table
gives the runs that cover each finding on it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A 1 ps limit on the I less Q pulse width fails most seed sets even
       with a perfect drive, since the worst of 12 samples lies near 1.9
       sigma of 0.85 ps.
     - serious
     - Both LO rows of the budget come from one sigma of 0.6 ps an edge, with
       2 ps of width difference (0.20 dB) and 0.8 degrees of delay.
     - ``lo_width_iq`` at every corner and ``lo_width_iq_mismatch`` over 12
       samples at every corner, worst 1.14, 1.74 and 0.90 ps at tt, ss_cold
       and ff_hot on the AC-coupled drive (sign-off run of commit 6ea10c0; 3.11, 5.89 and 2.57 ps on
       the direct drive in the sign-off run of commit 02adf09), and
       ``image_rejection`` over 12 samples at ss_cold.
   * - 17
     - An AC-coupled gate rests below the threshold with the LO held, so
       the held benches lose the RF path.
     - serious
     - A hold input in each phase, which the held benches assert. On hold
       the bias resistor's far end moves from the bias to the chain's own
       output, so each gate rests at its chain's level.
     - ``lna``, ``noise`` and ``stability`` assert the hold, and their rows
       hold (sign-off run of commit 6ea10c0). A block run of the held chains (``lo_held`` copy
       while designing) put the held gate at vdd and the others within
       0.1 mV of ground at the three corners.
   * - 18
     - A lower TIA input common mode cannot follow the threshold: the bleed
       sinks and the PMOS pair run out of room, and ff_hot overlaps.
     - serious
     - Dropped, the input common mode stays at 0.28 vdd.
     - ``tia_input_cm`` at every corner.
   * - 19
     - Smaller switches with a stronger last stage cannot reach the edge
       rate within the power row.
     - serious
     - Dropped.
     - ``lo_dead`` and ``supply_power``.
   * - 20
     - Gates that rest at the bias before the LO starts overlap by about
       18 ps for two time constants.
     - minor
     - The hold is released as the LO starts, so the first pulses start
       from the chain's levels, narrower than the settled ones.
     - No handover overlapped while settling in ``lo_chain`` block runs of
       the landed cut at the three corners (while designing), and
       ``lo_timing`` reads the gap 20 ns after the release (design
       failures, settling after the hold is released).
   * - 21
     - The gate levels of the plan imply a coupling ratio near 0.98, so the
       bench seemed to lack the switch, and the power would exceed 14 mW.
     - serious, not held
     - None. The block bench carried the switches and 23 fF of wire, and the
       last inverter's output overshoots the rails, so the swing exceeds
       k vdd.
     - ``supply_power`` at tt, 13.22 mW on the landed cut (sign-off run of commit 6ea10c0).
   * - 22
     - An NMOS pair that buffers the bias at 0.37 to 0.56 V leaves its tail
       a few tens of mV.
     - serious, not held
     - None. The pair compares the replica's gate with the top of the shift
       string, 0.70 to 0.90 V, and its tail sat at 0.37 V at ss_cold in an
       operating point of the cut's ``stability`` deck, run by hand while
       designing.
     - ``lo_bias_phase_margin`` at every corner.
   * - 23
     - Offsets common to the four phases (replica, shift mirrors, amplifier,
       divider tap), about 7 mV sigma, move every gap by 1.3 ps at the
       worst of 12 samples, more than the nominal gap leaves.
     - serious
     - Held. The replica left the divider's tap for its own rf units, the
       bias amplifier and the bleed replica's amplifier took four times
       their area. With the earlier replica those amplifiers cut the bias's
       spread from 9.9 to 7.0 mV sigma at tt (block runs of the operating
       point while designing). The gap moves only about 0.06 ps per mV at
       tt.
     - ``lo_gap_mismatch`` at every corner, worst 1.33, 4.34 and 5.23 ps at
       tt, ss_cold and ff_hot (sign-off run of commit 6ea10c0).
   * - 24
     - Splitting devices into instances averages only their length error;
       the threshold term of small devices keeps the I less Q width above
       2 ps at ss_cold.
     - serious
     - Not held on the landed cut: with every chain device in eight
       instances of the same total width, the worst I less Q width at
       ss_cold is 1.74 ps. The length error was the larger term.
     - ``lo_width_iq_mismatch``.
   * - 25
     - The bias amplifier is a feedback amplifier whose load current moves
       tenfold between hold and running, and its stability is not shown.
     - serious
     - A loop gain of a copy of the bias generator, with its own chains on
       hold and released, in the ``stability`` deck. On the landed cut the
       bias carries no current on hold, and its output capacitor is 2.9 pF.
     - ``lo_bias_phase_margin`` at every corner, 62.8, 74.1 and 62.6
       degrees (sign-off run of commit 6ea10c0).
   * - 26
     - With a 6.3 kOhm bias resistor the gates take about 31 ns to settle
       to 0.1 ps after release, against the 15 ns aimed at.
     - minor
     - Held in part: 3.3 kOhm settles within 13.8 ns at tt and 5.1 ns at
       ff_hot, but the bias dips by 71 mV at ss_cold when the capacitors
       take their charge, and the gap there settles in 22.1 ns (block runs
       while designing).
     - ``lo_timing`` reads after 20 ns, at about three times the old cost
       (about 50 against 17 CPU-s a run; README, run times).
   * - 27
     - The held gate sits about 50 mV below vdd, so the held benches see
       about half the running overdrive at ss_cold.
     - minor
     - On the landed cut the held gate sits at vdd, since the bias carries
       no current on hold. The held ``stability`` margins at ss_cold equal
       the direct drive's (71.7 degrees), and the 12 ``zero_if`` samples at
       ss_cold settle within the drift limit.
     - ``tia_phase_margin`` and ``image_rejection`` (sign-off run of commit 6ea10c0).

Wake-up from hold
-----------------

The plan of the hold at the running charge (design failures, hold at the
running charge) went to one reviewer with the specification and the plan
alone, who worked by hand calculation for about ten minutes and ran no
simulation. The plan then held a chain's far end at a level of the bias
less c vdd, made by a copied current through rppd into an NMOS sink, an
inverter in each chain for that level, and a release at t = 0 for all four
chains. Each finding was checked against ``lo_timing`` runs of 20 to 40 ns
before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - One c cannot meet the running low level at every corner: the gap
       between the bias and the gate's low level is 0.243, 0.263 and 0.223
       vdd at tt, ss_cold and ff_hot, so at ss_cold the held gates start
       36 to 46 mV off and settle in about 12 ns.
     - serious
     - Held in part. The aim is the gate's level just before its pulse,
       which sits 30 to 50 mV above its least level, and measured against
       it one c of 0.19 to 0.21 served tt and ss_cold within about 3 mV in
       runs with an ideal level. The level is ``lo_bias`` less about
       0.19 vdd.
     - ``make wakeup`` on commit 0ecd6e9: 5.97 and 7.45 ns at tt and ss_cold.
   * - 36
     - At ff_hot the level must sit near 0.03 to 0.07 V, where a 10 uA NMOS
       sink at 105 C is out of saturation, so the level stands 36 to 50 mV
       high and the gap takes about 10 ns.
     - serious
     - Not fixed. The level stands about 25 mV above its aim at ff_hot, and
       the wake-up there is 8.60 ns against 7.61 ns before. A level driven
       by an amplifier, as the reviewer proposed, is not built.
     - ``make wakeup`` on commit 0ecd6e9 at ff_hot, 8.60 ns.
   * - 37
     - Nothing aligns the release with the LO. Every 100 ps between release
       and the first gate edge adds about 10 mV of error at ss_cold, and a
       common level leaves phase 270 three quarters of a period of ramp
       behind phase 0.
     - serious
     - A latch in each chain, set by its own LO input, was built and
       settled within 3.4, 1.1 and 8.1 ns, but its devices cost 15 % of
       every LO-running bench, and it was not kept. The benches release
       hold as phase 0 starts, and the hold must be released with phase 0's
       first edge.
     - Not covered: no bench releases the hold away from the LO's start.
   * - 38
     - The level node has about 27 kOhm, so entering hold takes about 78 ns
       to bring four gates to it.
     - minor
     - Not fixed, and at 2.5 uA the level's string is about 110 kOhm. After
       power-up the hold must stay asserted until ``lo_bias`` and
       ``lo_level`` settle, which the RF node's discharge through its
       200 kOhm return sets: 4.54 us at tt and 6.03 us at ff_passives_wcs
       after a 100 ns ramp.
     - ``power_up`` (no row) on commit 89dd01d at the corners and
       crossings. Entering hold while the LO runs is not simulated.
   * - 39
     - The four level inverters toggle with the LO and inject about 20 uA
       into the level, which then loads the bias.
     - minor
     - The cut has no level inverter. A 0.15 um NMOS per chain ties the far
       end to the level while the drive is low, and a switch at the end of
       the bias moves the level to ``lo_bias`` while the LO runs.
     - ``lo_timing`` at every corner. The settled gap is within 0.07 ps of
       the previous cut's (``make wakeup`` on commit 0ecd6e9).
   * - 40
     - The far ends' run switches carry about 50 fF each, which the release
       steps by about 0.25 V from the bias, a dip of about 16 mV.
     - minor
     - Held: the bias dips by 13 to 15 mV over the first period. A 10 fF
       capacitor from each chain's inverted hold removed the dip but raised
       the dead time at ss_cold to 7.91 ps, and was not kept.
     - ``make wakeup`` on commit 0ecd6e9; design failures, hold at the running charge.
