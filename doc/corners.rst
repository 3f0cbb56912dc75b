Corners, mismatch and crossings
===============================

The sign-off run judges every row at tt, ss_cold and ff_hot, with the 12
fixed-seed samples of ``zero_if`` at tt and of ``lo_timing`` at tt and
ff_hot. This page records the runs made outside CI: the same samples at the
other corners (``make mismatch``) and each block's shortest bench at the
crossings of the specification's ranges (``make crossings``). Every figure
here is from the schematic, with commit 5f3446d, in runs of the commands of
those make targets made on 21 December 2026. Failures are kept in the tables.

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

CROSSINGS_TABLE

Mismatch at ss_cold and ff_hot
------------------------------

MISMATCH_TEXT
