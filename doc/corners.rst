Corners, mismatch and crossings
===============================

The sign-off run judges every row at tt, ss_cold and ff_hot, with the 12
fixed-seed samples of ``zero_if`` at ss_cold, the worst corner for I and Q
balance, and of ``lo_timing`` at every corner. This page records the runs made
outside CI: the zero-IF samples at the other corners (``make mismatch``) and
each block's shortest bench at the crossings of the specification's ranges
(``make crossings``). Failures are kept in the tables.

The records are of the AC-coupled gate drive. The zero-IF samples at tt and
ff_hot come from ``signoff sim ... zero_if --samples 12`` at each corner, as
``make mismatch`` runs it, on commit a01936d, whose zero-IF segments were 60 ns
long; the decks of commit 6ea10c0 make the segments after the phase steps 72 ns
long (design failures, settling after the hold is released, and README, run
times). The samples at ss_cold and the ``lo_timing`` samples come from the
sign-off run of commit 6ea10c0. The crossings were run with ``signoff sim
bench/crossings.toml`` on the hold at the running charge, ``lo_timing`` and
``stability`` on commit 749a65a, whose ``lo_timing`` deck reads 12 ns after
the release, and ``lna``, ``startup`` and ``power_up`` on commit 89dd01d.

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
     - 2.08
     - 2.47
     - 1.50
     - 3.06
   * - ``lo_timing`` gap (ps)
     - at least 0
     - 2.33
     - 6.81
     - 7.39
     - 7.07
   * - ``lo_timing`` dead time (ps)
     - at most 8
     - 2.69
     - 7.19
     - 7.84
     - 7.42
   * - ``lo_timing`` I less Q width (ps)
     - at most 2
     - 0.04
     - 0.04
     - 0.06
     - 0.03
   * - ``lo_timing`` gate low and high (V)
     -
     - 0.23, 1.53
     - 0.08, 1.08
     - 0.26, 1.27
     - 0.01, 1.26
   * - ``stability`` TIA phase margin (deg)
     - at least 60
     - 74.9
     - 66.3
     - 66.9
     - 72.7
   * - ``stability`` LO bias loop phase margin (deg)
     - at least 60
     - 62.5
     - 68.2
     - 84.4
     - 65.9
   * - ``stability`` bias replica loop phase margin (deg)
     - at least 60
     - 70.1
     - 74.0
     - 68.8
     - 75.2
   * - ``startup`` settling (us)
     - at most 5
     - 3.84
     - 3.08
     - 1.87
     - 4.99
   * - ``power_up`` ``lo_bias`` and ``lo_level`` on hold (us)
     -
     - 3.86, 4.96
     - 3.02, 3.84
     - 1.81, 2.42
     - 5.09, 6.03

The LNA and the LO chains meet their rows at the four crossings, and the dead
time is within 8 ps at all of them.

The start-up time at the crossings is that of ``lo_bias``, which follows the
RF node as it discharges through its 200 kOhm return after the supply ramp.
At ff_passives_wcs it reads 4.99 us against the value at the end of the
bench's 10 us record, and 5.08 us against the value 20 us after the ramp in
a scratch run of the bench's 100 ns ramp on commit 89dd01d, over the 5 us of
``bias_startup``. The bias's currents settle within 0.23 us there. The case
stands on the pending list as ``startup_passives_wcs``. The gate reaches 1.53 V at ss_high_cold,
1.23 V above the switch's source, and no other device sees the coupled gate.
The loop-gain bench finds its operating points by Newton from its node sets,
or by gmin stepping, at all four crossings, with no transient fallback, and
at ss_passives_bcs the I and Q margins are now the same for every held phase
(68.2 degrees for the channel whose switch is held on, 66.9 for the other).
Before its node sets it found no operating point at ss_high_cold within
signoff's 30-minute time-out, and its fallback left the point unsettled at
ss_passives_bcs (design failures, held operating points without Newton at
ss_cold). The bias replica loop has its least margin at ss_passives_bcs.
The crossings configuration includes the front end's rows, so ``make
crossings`` judges ``bias_loop_phase_margin`` and every other row of its
benches at each crossing.

Mismatch at every corner
------------------------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - tt, 12 samples
     - ss_cold, 12 samples
     - ff_hot, 12 samples
   * - ``zero_if`` image rejection (dB)
     - at least 30
     - 47.77 to 69.63 (worst sample 3)
     - 42.14 to 62.36 (worst sample 3)
     - 48.38 to 69.45 (worst sample 3)
   * - ``zero_if`` gain (dB)
     -
     - 30.49 to 31.68
     - 30.19 to 31.73
     - 30.47 to 31.32
   * - ``zero_if`` gain error (dB)
     -
     - -0.03 to 0.07
     - -0.05 to 0.13
     - -0.05 to 0.07
   * - ``zero_if`` phase error (degrees)
     -
     - -0.06 to 0.25
     - -0.35 to 0.41
     - -0.10 to 0.17
   * - ``lo_timing`` gap (ps)
     - at least 0
     - 1.33 to 2.87 (worst sample 3)
     - 4.34 to 7.47 (worst sample 2)
     - 5.23 to 6.35 (worst sample 2)
   * - ``lo_timing`` I less Q width, magnitude (ps)
     - at most 2
     - up to 1.14 (sample 3)
     - up to 1.74 (sample 3)
     - up to 0.90 (sample 3)
   * - ``lo_timing`` dead time (ps), no row over the samples
     -
     - 2.38 to 5.57
     - 6.76 to 10.62
     - 5.93 to 8.22

No LO chain overlaps its neighbour in any sample at any corner, and every
zero-IF sample gives more than 42 dB of image rejection. On the direct drive
sample 9 at ss_cold gave 29.41 dB, because its I and Q pulses differed by
5.8 ps at the switch threshold; with the gate's swing centred on the
threshold the largest difference at ss_cold is 1.74 ps, and the
gain error stays within 0.13 dB. The dead time over the samples
exceeds 8 ps in some samples at ss_cold and ff_hot; the ``lo_dead`` row is
judged on nominal devices.
