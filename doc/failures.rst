Design failures
===============

Each entry is a failure met while the front end was built, with its cause and
its fix. An entry whose fix is still open names the pending row that carries
it.

LO pulses lost at ss_cold
-------------------------

The first LO chain, four inverters tapered by about 2.5, passed the 25 %
phases at tt (23.6 % at the switch gate, 26 ps edges) but gave no pulse at all
at the switch gate at ss_cold. At ss, -40 C and 1.08 V each stage took 45 to
60 ps and its edges about 80 ps, so the 100 ps pulse shrank at every stage and
the third inverter never completed its fall. A lower fan-out (1.7) and a
chain skewed to widen the active pulse were tried in a block bench: the skew
kept the pulse alive at ss_cold but widened it to 30 % and more at tt and
ff_hot, where the phases then overlap. The chain is left as first cut, so the
LO rows and every transistor row at ss_cold stay on the pending list until the
chain is redesigned.

Dead time above 8 ps
--------------------

With 24 % pulses at vdd/2 and 26 ps edges the switch threshold
(vcm_in + Vth, about 0.77 V at tt) lies 0.17 V above the middle of the swing,
so each pulse is about 9 ps shorter there than at vdd/2 and every handover
has about 13 ps with no switch on. Sharper edges or a pulse near 25 % at
vdd/2 are needed. ``lo_dead`` stays pending.

Undefined ``pi`` in the coil
----------------------------

ngspice knows ``pi`` in B-source expressions but not in ``.param``
expressions, so the coil's series resistance failed to evaluate and every
deck that used it stopped. The coil now writes 2 pi as a number.

The core's schematic lacked its subcircuits
-------------------------------------------

signoff refused the chain because the schematic of ``core`` had no
``mixer``, ``tia`` or ``ota``. The cell now names all four files as its
schematic, and the decks no longer include those files themselves.

Operating-point vectors lost to ``.save``
-----------------------------------------

The ``lo_timing`` deck reads the switch threshold from an operating point
after the transient. Its ``.save`` list held only the transient's nodes, so
the operating point had no vectors to write. The threshold node and the
supply are now saved as well.

Transients too slow for CI
--------------------------

The first chain run used a 2 ps step, a 5 ps step limit and a relative
tolerance of 1e-4. It took 52 s of CPU for 20 ns of the front end, about
28 minutes for one chain run, because the four LO chains switch 32 times per
LO period and every timepoint evaluates about 140 PSP transistors. With the
step limit dropped, a 20 ps print step and the default relative tolerance the
same 20 ns took 28 s. The RF node now starts at the TIA input common mode
(``.ic``), so less of each run is spent settling.

Zero-IF window past the end of the trace
----------------------------------------

The first full sign-off run gave no zero-IF figure at all. The last segment
ends on the last timepoint, and the end computed in Tcl
(``first + 2 * segment``) came out 1e-22 s later than ngspice's own last
time, so the window was refused as lying outside the trace. A window that
misses the trace by a rounding error (a billionth of its length) is now taken
to the trace's end. The tcltest cases ``window-rounding`` and
``window-outside`` hold both sides of that rule.
