Corners, mismatch and crossings
===============================

The sign-off run judges every row at tt, ss_cold and ff_hot, with the 12
fixed-seed samples of ``zero_if`` at ss_cold, the worst corner for I and Q
balance, and of ``lo_timing`` at every corner. This page records the runs made
outside CI: the zero-IF samples at the other corners (``make mismatch``, now
at tt and ff_hot) and each block's shortest bench at the crossings of the
specification's ranges (``make crossings``). Failures are kept in the tables.
Until commit cff1e62 the locked image-rejection row ran its samples at tt and
``make mismatch`` ran them at ss_cold and ff_hot. The records below come from
those runs, and ``make mismatch`` has not been run in its present form.

The crossings come from the schematic, from ``make crossings`` on commit
dfcde30 (21 December 2026). After its operating point search changed, the
loop-gain bench was run again at the four crossings with ``signoff sim`` and
the ``stability`` deck of commit 4ba339e, and every margin moved by less than
0.2 degree. The mismatch samples come from the extracted core: ``zero_if`` at
both corners and ``lo_timing`` at ff_hot from ``make mismatch`` on commit
46bb246, and ``lo_timing`` at ss_cold from ``signoff sim`` of the same samples
on commit 4ba339e, whose LO timing bench finds the operating point of every
sample (design failures, LO timing operating point under mismatch at ss_cold).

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
     - 26.59 to 35.71 (worst sample 3)
     - 2.28 to 6.07 (worst sample 2)
   * - ``lo_timing`` dead time (ps)
     - at most 8
     - 34.69 to 41.27, missed
     - 7.06 to 10.26, missed in 6 samples
   * - ``lo_timing`` width at vdd/2 (%)
     -
     - 20.9 to 22.4
     - 22.9 to 24.6
   * - ``zero_if`` image rejection (dB)
     - at least 30
     - 29.41 to 52.51, missed in sample 9
     - 40.03 to 77.70 (worst sample 1)
   * - ``zero_if`` gain (dB)
     -
     - 29.48 to 30.16
     - 30.87 to 31.23
   * - ``zero_if`` gain error (dB)
     -
     - -0.54 to 0.58
     - -0.05 to 0.17
   * - ``zero_if`` phase error (degrees)
     -
     - -0.45 to 0.68
     - -0.43 to 0.43

No LO chain overlaps its neighbour in any sample at either corner. At ff_hot
every ``zero_if`` sample gives more than 40 dB of image rejection. At ss_cold
sample 9 gives 29.41 dB, below the specification's 30 dB, and samples 7 and
10 give 30.13 dB and 32.28 dB. The gain error dominates there, and it
follows the difference between the mean widths of the I and Q pulses at the
switch threshold, read from the raw files of the ``lo_timing`` samples:

.. list-table::
   :header-rows: 1

   * - Sample at ss_cold
     - I width minus Q width (ps)
     - Gain error (dB)
   * - 9
     - -5.82
     - 0.58
   * - 7
     - 5.89
     - -0.54
   * - 10
     - -5.33
     - 0.42
   * - 2
     - -4.36
     - 0.37
   * - 4
     - 0.37
     - 0.00

The gain error grows by about 0.1 dB for each ps of that difference. Each
gate's pulse is about 65 ps wide at the threshold and moves by up to 6 ps from
chain to chain, because the slow edges at ss_cold (50 ps) cross a threshold
high in the swing. The same cause keeps ``lo_dead`` open. The locked row now
runs these samples at ss_cold in CI, where the sign-off run of commit 02adf09
gave the same 29.41 dB, and it stands on the pending list. The samples of the
schematic at ss_cold, other draws, gave 31.98 dB at worst (commit 9397995).
The ``lo_timing`` samples at both corners are those that ``lo_gap_mismatch``
and ``lo_width_iq_mismatch`` now judge in the sign-off run. ``make mismatch`` ended with an error, because of sample
9, the dead time and two ``lo_timing`` samples at ss_cold that found no
operating point before the LO timing bench's repair.

At ss_cold the ``zero_if`` samples run with the time step held to 1/64 of the
LO period (``steps_per_period=64``). With the default step, whose pattern
drifts against the LO, the outputs carry a numerical wobble of 0.1 to 0.2 %
with a period of about 40 ns. It comes from the pulse width at the switch
gates, which moves by about 0.2 ps from one window to the next and changes the
mixer's conversion by as much. In the schematic's run of commit 9397995 five
of the 12 samples then moved by 0.10 to 0.24 % between the halves of one
window and gave no figure. With the step held to the LO period the pattern
repeats every period, and the run costs about 10 % more CPU time. At tt and
ff_hot the default step leaves every sample within the drift limit. Source
stepping missed the operating point of samples 3 and 5 at ss_cold, which
ngspice's transient fallback found, and their segments settled within the
drift limit as the others did.
