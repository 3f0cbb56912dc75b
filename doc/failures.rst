Design failures
===============

Each entry is a failure met while the front end was built, with its cause and
its fix. An entry whose fix is still open names the pending row that carries
it. Figures come from block benches and single-bench runs made while
designing, outside CI, except where an entry names the sign-off run of commit
8864522.

LO pulses lost at ss_cold
-------------------------

The first LO chain, four inverters tapered by about 2.5, passed the 25 %
phases at tt (23.6 % at the switch gate, 26 ps edges) but gave no pulse at all
at the switch gate at ss_cold, and none at 1.08 V and -40 C in the typical
process either. At ss, -40 C and 1.08 V each stage took 45 to 60 ps with edges
of about 80 ps, so the 100 ps pulse shrank to 90 ps after the first stage, to
67 ps after the second and then vanished. A lower fan-out of 1.7 did not
help. Skewing the chain to widen the active pulse kept it alive at ss_cold but
widened it to 30 % and more at tt and ff_hot, where the phases then overlap.

The chain now has a weak PMOS in its first stage, which lowers the trip point
and widens the pulse most where the edges are slowest, and a weak pull-up in
its last stage, which delays each switch's turn-on past its neighbour's
turn-off at ff_hot. It passes a whole pulse at every corner (25.3 % at tt,
25.5 % at ss_cold, about 25.2 % at ff_hot) at the cost of slower gate edges
(55 ps at tt).

Dead time above 8 ps
--------------------

The switch threshold (vcm_in + Vth) lies above the middle of the gate swing,
at about 0.54 vdd at ff_hot, 0.64 vdd at tt and 0.77 vdd at ss_cold. Each
pulse is therefore shorter at the threshold than at vdd/2, and every handover
has an interval with no switch on. The chain of commit 8864522 had 9.4 ps of
it at tt, 28.5 ps at ss_cold and 3.4 ps at ff_hot. Its weak last pull-up
spent 24 ps of the rising edge between vdd/2 and the threshold at ss_cold.

The dead time costs gain. At ss_cold that chain gives 28.67 dB in
``zero_if``, against 29.53 dB with a chain whose wider pulses leave a gap of
about 4 ps there, so the 28.5 ps cost 0.86 dB. The back end's noise (switches,
Rf, bleed sinks and OTA, 1.15 of the budget's noise factor of 3.4) is
referred to the pin through that gain, so the cascade noise figure rises by
about 0.3 dB. That is an estimate from the noise budget, because the
``noise`` bench holds the switches and cannot see a handover.

The last stage is now strong in both directions (25 um pull-down, 20 um
pull-up), which brings the edges at the gate to 26 ps at ff_hot, 32 ps at tt
and 40 ps at ss_cold. A narrower window is still set by overlap at ff_hot,
whose threshold is near vdd/2, and by mismatch. With a gap of 5.8 ps at
ff_hot the chain leaves 9.1 ps at tt and 27.8 ps at ss_cold, so ``lo_dead``
stays pending. The zero-IF gain at ss_cold is nevertheless 29.30 dB, 0.63 dB
above the old chain, because the faster edges turn each switch fully on
sooner after it crosses the threshold.

Three attempts at a pulse width that follows the threshold failed, all on
the ``lo_chain`` block bench, whose gaps lie within 1 ps of ``lo_timing``:

- The strong last stage alone widens the pulse to 28 % at ff_hot and 33 % at
  ss_cold. The gap is then -13 to -15 ps at every corner, so its spread over
  the corners falls from 26 ps to 2.5 ps, but no later change brought the
  width back without losing that spread.
- Skews in the turn-off path (a first-stage pull-up of 2.8 to 6 um, a
  third-stage pull-up of 7 to 11 um, a second-stage pull-down of 2 to 4.5 um)
  widen the pulse most at ss_cold, because the weak device there nearly fails
  to switch. That is a cliff rather than a threshold that is followed.
  Whenever ff_hot keeps a gap above 1 ps, ss_cold has 21 ps or more, and
  where ss_cold is below 7 ps, tt and ff_hot overlap by 5 to 8 ps.
- Elements meant to follow Vth or to narrow the pulse by a fixed time both
  narrow it most where the edges are slowest. A second stage ruled by its
  NMOS, so that its trip point follows Vth, and a first stage behind a
  1 kOhm and 15 fF RC with a high trip point both lose the pulse at ss_cold.
  A pull-down that conducts only above two thresholds (a switch over a
  diode-connected NMOS) moves the gap by 3.8 ps at ff_hot, by 9 ps at
  ss_cold through its load on the inner nodes, and not at all at tt.

Every skew inside the chain acts through edges that are about 1.5 times
slower at ss_cold than at ff_hot, so it widens or narrows most at ss_cold. A
pulse width that follows the threshold needs a reference that the slow
corner does not stretch. A duty-cycle loop around each chain, with a replica
switch at the TIA input common mode sensing its own gate, is the open fix.

Stability bench without an operating point at ss_cold
-----------------------------------------------------

At ss_cold the stability bench needs source stepping for its operating
point. With the copy of the bias's replica loop added to the same deck, the
first loop analysis still converged, but the operating points of the later
analyses failed (gmin and source stepping both gave up), so the bench gave no
figure there. The deck now finds its operating point by a transient of 4 us
in 1 ns steps (ngspice's ``optran``) when the usual methods fail. That
transient left the replica copy's beta multiplier in its zero-current state,
where the loop gain is -69 dB, so the copy's gates carry node sets that start
it away from that state.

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

TIA input common mode above its range at ff_hot
-----------------------------------------------

The TIA inputs should sit at 0.28 vdd, 0.30 to 0.37 V over the corners. At
ff_hot they sit at 0.39 to 0.40 V. The output common mode is 17 mV high there,
because the CMFB's balance point scales with its bias current (12.5 to 35 uA
over the corners) while the bleed does not, and the bleed runs 3 % low from a
drain-voltage mismatch between the sinks and their reference. Both move the
input common mode up. The fix is open: a CMFB bias that tracks the bleed, or a
cascoded bleed mirror.

LNA transconductance drifts with supply and temperature
-------------------------------------------------------

Within the typical process the LNA's transconductance into the RF node moves
from 59 to 78 mS over 1.08 to 1.32 V and -40 to 105 C, 2.4 dB against the
1.0 dB that the gain-spread budget gives it. The bias's constant-gm core uses
2 um devices at a much higher current density than the LNA's replica, so the
replica's gm does not stay constant (the bias current rises from 73 to
134 uA from -40 to 105 C). M1 also sees vdd less the cascode's gate-source
voltage, so its current against the replica's moves from 37 to 42 times
between 1.08 and 1.32 V. Building the constant-gm core from units of the
LNA's replica is the fix, and the gain-spread row stays pending until then.

Zero-IF segments too short over supply and temperature
------------------------------------------------------

With a first segment of 150 ns and 100 ns after each RF phase step,
``gain_pvt`` gave no figure at tt or ff_hot in a full sign-off run: one of the
five supply and temperature points (1.08 V and 105 C at tt, 1.2 V and 27 C at
ff_hot) still drifted by 0.16 to 0.17 % between the two halves of its
measurement window, over the 0.1 % that a zero-IF segment may move. The
segments of ``gain_pvt`` are now 250 ns and 150 ns, and every point settles
within the limit in the sign-off run of commit 8864522. ``zero_if`` keeps the
shorter segments, which all of its 12 samples at tt pass.

LO overlap under mismatch at ff_hot
-----------------------------------

The chain of commit 8864522 left a gap of 3.4 ps at ff_hot, where the switch
threshold sits near vdd/2. Over 12 fixed-seed samples the pulses came out
0.2 to 0.8 % wider than the nominal ones, and two samples overlapped by up to
0.32 ps, which shorts I to Q through the RF node. With the strong last stage
described under the dead time the first-stage pull-up is now 4.2 um instead of
2.8 um, so the pulse at ff_hot is 24.0 % wide and the nominal gap 5.8 ps. The
samples no longer come out wider than the nominal chain, and the least gap
over the 12 samples is 2.3 ps at ff_hot and 4.8 ps at tt.

Switch threshold from a failed operating point
----------------------------------------------

The ``lo_timing`` deck read the switch threshold from an operating point of
the whole front end after the transient. At ss_cold that operating point
needs gmin and source stepping, and in one mismatch sample it came out at
1.03 V instead of about 0.83 V, which reported a gap of 67 ps. The replica
switch now runs in the transient, with its source following the RF node
through a 2 ns low-pass, and the threshold is its gate voltage at the end of
the run.
