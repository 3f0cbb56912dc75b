Corners, mismatch and crossings
===============================

The sign-off run judges every row at tt, ss_cold and ff_hot, with the 12
fixed-seed samples of ``zero_if`` at tt and of ``lo_timing`` at tt and ff_hot.
This page records the runs made outside CI: the same samples at the other
corners (``make mismatch``) and each block's shortest bench at the crossings
of the specification's ranges (``make crossings``). Every figure here is from
the schematic, from the commands of those make targets run on 21 December
2026: the crossings and the ``zero_if`` samples at ff_hot on commit dfcde30,
the ``zero_if`` samples at ss_cold and the ``lo_timing`` samples on commit
9397995. The two differ only in the LO timing bench's settling time (3 ns
instead of 5 ns, which moves the gaps by under 0.02 ps), the step option of
the zero-IF bench and the number of AC points of the loop-gain bench.
Failures are kept in the tables.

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
     - 19.03 to 26.87 (worst sample 3)
     - 0.68 to 5.15 (worst sample 2)
   * - ``lo_timing`` dead time (ps)
     - at most 8
     - 24.82 to 33.25, missed
     - 5.29 to 8.40, missed in sample 5
   * - ``lo_timing`` width at vdd/2 (%)
     -
     - 22.1 to 24.6
     - 23.3 to 24.9
   * - ``zero_if`` image rejection (dB)
     - at least 30
     - 31.98 to 57.53 (worst sample 7)
     - 38.81 to 63.04 (worst sample 1)
   * - ``zero_if`` gain (dB)
     -
     - 29.62 to 31.15
     - 30.67 to 31.44
   * - ``zero_if`` gain error (dB)
     -
     - -0.43 to 0.37
     - -0.09 to 0.20
   * - ``zero_if`` phase error (degrees)
     -
     - -0.54 to 0.71
     - -0.15 to 0.30

No LO chain overlaps its neighbour in any sample at either corner, and every
``zero_if`` sample gives a figure above 30 dB. The ff_hot samples of
``lo_timing`` are those that ``lo_gap_mismatch`` judges in the sign-off run.

At ss_cold the ``zero_if`` samples run with the time step held to 1/64 of the
LO period (``steps_per_period=64``). With the default step, whose pattern
drifts against the LO, the outputs carry a numerical wobble of 0.1 to 0.2 %
with a period of about 40 ns. It comes from the pulse width at the switch
gates, which moves by about 0.2 ps from one window to the next and changes the
mixer's conversion by as much. Five of the 12 samples then moved by 0.10 to
0.24 % between the halves of one window and gave no figure, and sample 7 gave
33.2 dB instead of 32.0 dB. With the step held to the LO period the pattern
repeats every period, the same sample's first window moves by 0.07 % instead
of 0.22 %, and the run costs about 10 % more CPU time. At tt and ff_hot the
default step leaves every sample within the drift limit. The systematic part
of the first segment's drift at ss_cold, a common-mode kick at the start of
the LO, is mended in the bench's LO source (design failures, input
common-mode kick at LO start).
