Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who were given only the requirements and the plan. They worked concrete
cases by hand, with no simulation. A second reading of the plan and the
specification added the case in the last row. The table keeps each fault that
held, its fix and the test or run that covers it. Where the covering run is
not built yet, the item stands on the pending list (``signoff/pending``).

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
       corner and ``lo_gap_mismatch`` over 12 mismatch samples at tt.
       ``lo_dead`` is still missed.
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
     - The CPU time of each bench at tt and the wall time of CI, in the
       README.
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
