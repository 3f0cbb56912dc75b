Corners, mismatch and crossings
===============================

The sign-off run judges every row at tt, ss_cold and ff_hot, with the 12
fixed-seed samples of ``zero_if`` at tt and of ``lo_timing`` at tt and ff_hot.
This page records the runs made outside CI: the same samples at the other
corners (``make mismatch``) and each block's shortest bench at the crossings
of the specification's ranges (``make crossings``). Every figure here is from
the schematic, from the commands of those make targets run on 21 December
2026: the crossings and the ``lo_timing`` samples on commit 5f3446d, the
``zero_if`` samples on commit 2c9255e, whose front end is the same. Failures
are kept in the tables.

Crossing corners
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_high_cold
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - ss_passives_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_passives_wcs
     - ff
     - 1.32 V
     - 105 C
     - wcs

The corners are defined in ``bench/crossings.toml``, which includes the
front end's configuration, so the benches and rows are the same.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss_high_cold
     - ff_low_hot
     - ss_passives_bcs
     - ff_passives_wcs
   * - ``lna`` S11 (dB)
     - at most -7
     - -25.2
     - -18.7
     - -20.6
     - -27.9
   * - ``lna`` noise figure (dB)
     - at most 4.5
     - 2.32
     - 2.69
     - 1.78
     - 3.25
   * - ``lo_timing`` gap (ps)
     - at least 0
     - 9.98
     - 8.71
     - 25.78
     - 5.58
   * - ``lo_timing`` dead time (ps)
     - at most 8
     - 9.98, missed
     - 8.71, missed
     - 25.78, missed
     - 5.58
   * - ``lo_timing`` width at vdd/2 (%)
     -
     - 24.8
     - 23.7
     - 23.5
     - 24.0
   * - ``stability`` TIA phase margin (deg)
     - at least 60
     - 74.9
     - 66.3
     - 67.0
     - 72.7
   * - ``stability`` CMFB phase margin (deg)
     - at least 45
     - 76.9
     - 96.2
     - 80.0
     - 87.3
   * - ``stability`` bias replica loop margin (deg)
     - at least 60
     - 70.3
     - 74.5
     - 69.5
     - 75.3
   * - ``startup`` settling (us)
     - at most 5
     - 0.20
     - 0.22
     - 0.20
     - 0.20

The LNA, the LO chains, the TIAs and the bias meet their rows at the four
crossings. The one exception is the dead time, which misses its 8 ps at three
of them, as it does at tt and ss_cold, and stays on the pending list with
``lo_dead``. ``make crossings`` therefore ends with an error. In an earlier
run the ``stability`` bench gave no bias loop figure at ss_passives_bcs,
because its copy of the bias replica loop was broken at DC by an inductor
that the transient operating point never charged. The copy is now probed
without a DC break (design failures, bias replica loop without a crossing),
and every figure in the table comes from that bench. The expected bias
currents of the ``startup`` bench at the crossings were taken from the 100 us
ramp at each crossing.

Mismatch at ss_cold and ff_hot
------------------------------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss_cold, 12 samples
     - ff_hot, 12 samples
   * - ``lo_timing`` gap (ps)
     - at least 0
     - 17.67 to 31.12 (worst sample 3)
     - 0.61 to 5.05 (worst sample 2)
   * - ``lo_timing`` dead time (ps)
     - at most 8
     - 23.75 to 37.22, missed
     - 5.25 to 8.30, missed in some samples
   * - ``lo_timing`` width at vdd/2 (%)
     -
     - 22.1 to 24.6
     - 23.3 to 24.9
   * - ``zero_if`` image rejection (dB)
     - at least 30
     - 40.4, 42.9 and 60.8 in samples 1, 8 and 12; no figure in the other nine
     - not run

No LO chain overlaps its neighbour in any sample at either corner. The ff_hot
samples are the same as those of the sign-off run, where ``lo_gap_mismatch``
judges them.

The ``zero_if`` samples at ss_cold ran on commit 2c9255e. In samples 2 to 7
and 9 to 11 the first window, which ends 90 ns after the start, still moved by
0.10 to 0.86 % between its halves, so they give no figure. At tt the same
segment settles in all 12 samples of the sign-off run, and at ss_cold it
settles for nominal devices, so mismatch slows the first settling at ss_cold.
A longer first segment for the samples, or a start closer to the running
state, is the open fix, and the item stands on the pending list. The samples
at ff_hot were not run, for lack of time in this session.
