* options of the two decks that run mismatch samples at ss_cold, zero_if and
* lo_timing. 1 TOhm from every node to ground: without it the operating point
* of two zero_if samples and one lo_timing sample at ss_cold failed as the
* start of the transient, though a plain op converged. it cost 13 to 27 %
* more cpu in short zero_if runs at ss_cold and none that showed in lo_timing
* at tt (runs while designing), so the nominal decks go without
.option rshunt=1e12
