# IMPAQ

IMPAQ is a 2.44 GHz low-IF receive front end for a low-power wireless-sensor
radio on IHP SG13G2 at 1.2 V. It takes the antenna signal through a 50 ohm
port and delivers quadrature I and Q voltages at a 2 MHz IF. An inductively
degenerated cascode LNA drives its RF current into a current-mode passive
mixer of four NMOS switches, each on for a quarter of the LO period. The
switches commutate the current into the virtual grounds of two transimpedance
amplifiers, one for I and one for Q. Four inverter chains square up the four
25 % LO phases, and a constant-gm bias feeds the LNA and both OTAs. The bias's
gm device is one finger of the LNA's input transistor at its current density,
so the LNA's transconductance follows the bias resistor, and the TIA's
feedback resistor is made of the same rppd units, which holds the gain within
1.9 dB over supply and temperature at every corner (sign-off run of commit
4ba339e).

```
                 vdd          vdd
                  |            |
 rf_in --Cdc--Lg--+--[lna]--Ld-+        lo_0 lo_90 lo_180 lo_270
                  |    |  Cc               |    |    |     |
                  Ls   |   |            [lo_buffer] x 4, one per phase
                  |    |   +--rf--[mixer: 4 NMOS switches]
                 vss   |                   |bb_0 |bb_180   |bb_90 |bb_270
                       |                [tia I]           [tia Q]
            [bias]-----+--ibias, ibleed---+ |  ibias, ibleed+ |
              vcm_out ---------------------+-+---------------+-+
                                           if_i_p if_i_n   if_q_p if_q_n
```

The wanted channel lies 2 MHz above the LO, where Q leads I by 90 degrees, so
the wanted tone is the -2 MHz component of I + jQ and the image the +2 MHz
component. Conversion gain is 20 lg of the differential IF amplitude over the
pin amplitude, which is half the open-circuit voltage of the 50 ohm source.

## Ports

| Port | Direction | Function |
|---|---|---|
| `rf_in` | in | RF input, 50 ohm |
| `lo_0`, `lo_90`, `lo_180`, `lo_270` | in | 25 % LO phases, rail to rail |
| `if_i_p`, `if_i_n` | out | I channel, differential, common mode vdd/2 |
| `if_q_p`, `if_q_n` | out | Q channel, differential, common mode vdd/2 |
| `vdd`, `vss` | supply | 1.2 V nominal, 1.08 to 1.32 V |

Each output drives the input of the later complex filter, 20 kOhm to its
common mode and 1 pF to `vss`.

## Results

The figures below come from the sign-off run of `.ci/run` on a fresh clone of
commit 4ba339e (21 December 2026), at the three corners of the specification
(tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V, -40 C; ff_hot: ff, 1.32 V, 105 C). In
that run every bench that places the core simulates the drawn core as
extracted from its layout (capacitance only). `stability` and `startup` do not
place the core, and their figures come from the schematic. Image rejection and
the LO gap under mismatch are the worst of 12 fixed-seed samples.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Conversion gain, lowest over supply and temperature | at least 24 dB | 30.56 | 29.70 | 30.61 | extracted core | met |
| Gain spread over supply and temperature | at most 3 dB | 0.88 | 1.88 | 0.60 | extracted core | met |
| LNA noise figure at 2.44 GHz | at most 4.5 dB | 2.50 | 1.98 | 2.90 | schematic LNA, extracted core as its load | met |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -24.4 | -22.4 | -17.6 | schematic LNA, extracted core as its load | met |
| Image rejection, untrimmed, 12 samples | at least 30 dB | 38.5 | | | extracted core | met |
| In-band IIP3 | at least -15 dBm | | | | model | not built |
| Supply power | at most 14 mW at tt | 12.27 | 8.38 | 17.60 | extracted core | met |
| Chain gain at 2 MHz IF (function_typical, function) | at least 24 dB | 31.13 | 29.87 | 31.11 | extracted core | met |
| TIA differential phase margin | at least 60 deg | 70.6 | 71.7 | 68.0 | schematic | met |
| TIA common-mode phase margin | at least 45 deg | 83.7 | 83.4 | 85.8 | schematic | met |
| Bias start-up settling | at most 5 us | 0.17 | 0.24 | 0.15 | schematic | met |
| Model against transistors | at most 1 dB | | | | model | not built |
| Cascade noise figure, estimate (stretch) | at most 7 dB | 7.12 | 7.39 | 7.47 | extracted core | missed |
| Core transimpedance (configuration `core`) | at least 50 dBohm | 54.81 | 55.29 | 53.87 | extracted core | met |
| LO gap at the switch threshold (project) | at least 0 ps | 11.97 | 35.67 | 6.62 | extracted core | met |
| LO gap, 12 samples (project) | at least 0 ps | 6.47 | | 2.28 | extracted core | met |
| LO dead time (project) | at most 8 ps | 12.39 | 36.25 | 6.90 | extracted core | pending |
| Bias replica loop phase margin (project) | at least 60 deg | 73.2 | 72.3 | 73.2 | schematic | met |
| TIA input common mode from 0.28 vdd (project) | at most 20 mV | 2.5 | 7.6 | 1.3 | extracted core | met |

The drawn core costs some gain and LO timing. The same rows on the schematic,
with estimated wire loads, come from the sign-off run (`make signoff`) of
commit dfcde30 on this machine, whose benches differ in the solver, the
zero-IF windows and segments, the time step of two zero-IF benches, the
chain's and the LO timing bench's settling and the loop-gain bench's
operating point, and the core's transimpedance from `signoff sim
signoff/core.toml core_gain --schematic` on commit e4b8bc4. The 12 image
rejection samples of the two columns are different draws, because the
extracted core has other device instances:

| Row | Schematic, tt / ss_cold / ff_hot | Extracted core, tt / ss_cold / ff_hot |
|---|---|---|
| Conversion gain (dB) | 30.65 / 30.47 / 30.57 | 30.56 / 29.70 / 30.61 |
| Gain spread (dB) | 0.69 / 1.07 / 0.54 | 0.88 / 1.88 / 0.60 |
| Image rejection, worst of 12 at tt (dB) | 36.8 | 38.5 |
| Chain gain (dB) | 31.14 / 30.54 / 31.10 | 31.13 / 29.87 / 31.11 |
| Chain's image bin below the wanted tone (dB) | 98.5 / 83.3 / 97.1 | 67.9 / 59.1 / 75.3 |
| Supply power (mW) | 11.95 / 8.20 / 17.21 | 12.27 / 8.38 / 17.60 |
| Core transimpedance (dBohm) | 54.77 / 55.84 / 53.82 | 54.81 / 55.29 / 53.87 |
| LO edge, 10 to 90 % (ps) | 32.0 / 40.7 / 26.5 | 38.7 / 50.1 / 31.6 |
| LO gap (ps) | 8.61 / 26.90 / 5.14 | 11.97 / 35.67 / 6.62 |
| LO gap, 12 samples at tt and ff_hot (ps) | 3.44 / 0.68 | 6.47 / 2.28 |
| LO dead time (ps) | 8.62 / 26.90 / 5.14 | 12.39 / 36.25 / 6.90 |
| TIA input common mode from 0.28 vdd (mV) | 2.5 / 7.6 / 1.2 | 2.5 / 7.6 / 1.3 |
| Cascade noise figure, estimate (dB) | 7.04 / 7.18 / 7.42 | 7.12 / 7.39 / 7.47 |

Each LO line of the drawn core carries about 23 fF of wiring (18.8 fF to
ground and 3.8 fF of coupling on `lo_0` in Magic's extraction by `make layout`
on commit e4b8bc4) against the
10 fF that the schematic estimated, so the gate edges are slower. The gap
between phases grows, which leaves more room against overlap, but the dead
time grows with it. The lowest conversion gain at ss_cold is 0.8 dB below the
schematic's. The longer dead time is the likely cause, but this run does not
separate it from the wiring that the layout adds at the RF and baseband
nodes. The chain's image bin shows a small systematic imbalance of the drawn
I and Q paths, far from the 30 dB limit.

The planted faults were caught in the same run: the quadrature swap took
`function_typical` to -37.6 dB, and the short Rf segment failed the core's
lvs (Rf of I drawn 4.56 um long against 18.25 um).

Other figures of the same run: the TIA inputs sit at 0.334, 0.295 and 0.371 V
at tt, ss_cold and ff_hot. The LO pulse at the switch gates is 24.2, 22.2 and
23.7 % wide at vdd/2. The zero-IF offsets of the 12 samples at tt lie within
10.2 mV, against about 35 mV of signal, and the 0 and 180 degree segments
remove them. Source stepping missed the operating point of sample 3, which
ngspice's transient fallback then found (signoff notes it), and its segments
settled within the drift limit as the others did. The cascade noise figure is
an estimate from `.noise` with the switches held in one LO phase, the mixer
factor taken from the LO chains' own pulse in the same deck, and a noiseless
450 ohm at each TIA input in place of the running-LO source impedance. It does
not count harmonic folding.

`gain_pvt` reads each of its five supply and temperature points from one
65 ns segment with the RF tone on the LO, the gain of nominal devices, whose
Q is I turned by 90 degrees and whose outputs carry no offset. The nominal
`zero_if` run of the extracted core at tt (`signoff sim`, commit 54d2ca2)
gave offsets of 0.25 mV or less against about 35 mV of signal, which would
move that gain by under 0.07 dB.

The dead time costs gain. At ss_cold the chain of the first cut, with 28.5 ps
of it, gave 0.86 dB less zero-IF gain than a chain whose wider pulse leaves
about 4 ps, and the chain of the schematic took back 0.63 dB of that with
faster edges (`doc/failures.rst`). The pulse width cannot follow the switch
threshold with the present gate drive, so `lo_dead` stays pending with its
best figure after three recorded attempts.

`signoff/pending` lists every row, part and planted fault that is not met or
not built, with its reason. The real-number model with its rows and its
planted fault, the TIA two-tone bench and the running-LO source impedance
are among them. The records outside CI, mismatch at ss_cold and ff_hot and
the crossings of the ranges, are in `doc/corners.rst`. At ss_cold one of the
12 samples of the extracted core gives 29.4 dB of image rejection, below the
specification's 30 dB, because the I and Q pulse widths at the switch
threshold differ by up to 6 ps there. It stands on the pending list as
`image_rejection_ss_cold`.

## Layout

Only `core` is drawn. `layout/core.tcl` builds it in Magic from the kit's
device generators (`make layout`, into `build/layout/core.gds`), and
`make picture` renders `doc/core_layout.png`. The OTA with its common-mode
loop is one cell, placed once for I and once for Q. Each cell is a channel of
Metal4 tracks, one per net, between rows of devices, and every pin drops to
its net's track on Metal3. Metal1 and Metal2 stay inside the devices, and
Metal5 and TopMetal1 carry the MIM capacitors. Ports leave on the left on
their Metal4 tracks and are labelled there.

From the top, the core holds the two OTA cells with the Rf array between
them, the core's channel, a row of NMOS with the mixer switches, the bleed
references and the bleed sinks, and four rows of input filter units, each row
ending in one feedback capacitor.

| Group | Arrangement |
|---|---|
| Mixer switches | two units each, in the order 0, 90, 180, 270, 270, 180, 90, 0 |
| OTA input pair | four units each, ABBA BAAB |
| First-stage loads, common-mode pair | two units each, ABBA |
| Bleed sinks | four units each, ABBA BAAB, in each channel |
| Rf | dummy, I+, Q-, Q+, I-, dummy |
| Cin | four rows of four units, each input once in every row and column, a narrow dummy at each end |
| Cf | one at the end of each row (I+, Q-, Q+, I- from the top), a dummy beyond |
| LO and baseband lines | tracks of equal length, with a vss track on either side of each |

Dummies have both terminals on `vss`. Magic writes rppd without its EXTBlock
layer, so the script writes a small GDS cell of EXTBlock for each resistor
size and places it read-only over every segment. The core measures
207430 um2 (signoff's `core.area_um2` in the sign-off run of commit e4b8bc4),
4 % over the area target of
0.2 mm2 (IMPAQ front end architecture, Layout).

Both configurations simulate the project's own extraction of the core,
`build/layout/core_extracted.spice`, which the same script writes: a flat
Magic extraction with the fingers of each transistor merged (signoff's own
keeps every finger as a device, on which the core's bench reached its
30 minute time-out), the baseband nets named after the schematic's, and every coupling capacitor
except those of resistor bodies, which the kit's rppd model already carries
(4721 of Magic's 5280 fF, from `make layout` on commit e4b8bc4). The
strings of 20 and 5 rppd segments that draw the OTAs' sense resistors become
one device each, because every segment is a model instance of its own. The
contact heads of each joint are kept as 0.27 um of length, and the joints'
capacitors move to the string's first end, so the core's 124 resistor
instances fall to 32 and 4719 fF remain (`make layout` on commit 46bb246).
signoff checks that it matches the schematic and holds at least half of
Magic's capacitance. The transient benches that place
the core run with KLU, because the default solver spends most of each step
factorising a matrix with that many capacitors. `stability` opens loops
inside the TIA, so it is built from the core's schematic parts with estimated
wire loads and does not see the layout.

## Run times

CPU seconds of every simulation in the sign-off run of commit 4ba339e, read
from `/proc` by `bench/cputime.tcl` while the two configurations ran side by
side on this machine's 8 cores (`build/cputime.txt`). Magic, netgen and
KLayout are not in it.

| Bench | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `zero_if` | 180 ns zero-IF transient per sample, 12 samples at tt | 235 to 276 s, 3061 s in all | | |
| `gain_pvt` | five 65 ns zero-IF transients, one per supply and temperature point | 475 s | 459 s | 514 s |
| `core_gain` | 180 ns zero-IF transient of the core, fed by the LNA | 261 s | 229 s | 262 s |
| `chain` | 290 ns transient of the front end | 443 s | 402 s | 508 s |
| `lo_timing` | 6.3 ns transient, per corner or sample | 27 s, samples 26 to 30 s | 27 s | 24 s, samples 23 to 26 s |
| `stability` | 26 AC loop analyses | 7 s | 113 s | 14 s |
| `startup` | four start-ups of up to 110 us | 63 s | 62 s | 63 s |
| `noise` | a 2.5 ns transient, then `.noise` and AC points | 54 s | 67 s | 20 s |
| `lna` | `.ac` and `.noise` | 8 s | 4 s | 3 s |

The planted fault's rerun of the chain took 388 s, and it starts only when
every row is done. No simulation took more than 508 s. The whole of
`.ci/run` took 26.1 minutes and 140 CPU minutes (user and system time of
every process), within the project's budget of 30 minutes and 180 CPU
minutes. The run of commit 46bb246, an hour earlier and with the loop-gain
bench still spending 453 s at ss_cold, took 27.1 minutes and 153 CPU
minutes. CPU times move with the load of this host by 10 to 20 % between
runs of the same decks.

Each zero-IF window is 32 LO periods, whose two halves may differ by at most
0.1 % of the settled output. The segments are 60 ns long (65 ns in
`gain_pvt`, whose point at 1.32 V and -40 C settles slowest). At the end of
each segment the worst drift, recomputed with this window from the raw files
of the run of commit e4b8bc4, is about half the limit.

The chain at ss_cold does not repeat to the last digit. With the same deck it
gave 29.89 dB in the run of commit 46bb246, 29.87 dB here and 29.88 dB in the
run of commit b6dc805, while tt and ff_hot repeated to every printed digit.
Magic numbers and orders the extracted capacitors differently on each build
(an extraction built on commit 46bb246 and one built after the layout
script's last change, from the same drawing, hold the same devices and values
in another order), which changes the order of the circuit matrix. That
is the likely cause, and it was not tested further.

## Use

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit
under `$PDK_ROOT`, Magic 8.3, tclsh 8.6 with tcllib, GNU make and the sign-off
command `signoff`. `signoff` judges every row of the specification over the corners
and mismatch samples, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Runs the chain at the typical corner and prints its gain, image rejection and power |
| `make test` | Runs the tcltest suite, prints the pending list and runs `signoff run` on each configuration in `signoff/` |
| `make bench BENCH=zero_if CORNER=ss_cold` | Runs one bench at one corner |
| `make mismatch` | Runs the 12 fixed-seed samples of `zero_if` at tt and ff_hot, outside CI |
| `make crossings` | Runs `lna`, `lo_timing`, `stability` and `startup` at the crossings of the ranges, outside CI |
| `make two-tone` | Runs the two-tone transient of the front end at tt and ss_cold at two levels and prints IIP3 and the slope of the products, outside CI (`TWO_TONE_AT="--at f_two=2.5e6"` for the 2 us pair) |
| `make lock` | Copies the locked limit files from `../shared/lock/signoff/` into `signoff/` |
| `make layout` | Draws the core into `build/layout/core.gds` (also run by `make test`) |
| `make picture` | Draws the core and renders `doc/core_layout.png` with KLayout's Python module |

`.ci/run` installs the Debian packages that the tests use and runs
`make test`. The block benches `lna_gm`, `lo_chain`, `tia_step` and
`tia_swing` have no rows and run only by name with `signoff sim`.

## Files

| Folder | Content |
|---|---|
| `spice/` | One subcircuit per block: `frontend`, `coil`, `lna`, `lo_buffer`, `core`, `mixer`, `tia`, `ota`, `bias`, and `bleed` for the bias's bleed replica and dividers |
| `bench/` | ngspice testbenches, their Tcl post scripts, the shared fixtures and the crossing corners (`crossings.toml`) |
| `tcl/impaq/` | Measurement package: raw files, tones and sidebands, zero IF, power, settling, LO timing, two tones |
| `tests/` | tcltest suite, hand-computed cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations of the front end and of the core, the copies of the locked limits and the pending list |
| `layout/` | Magic Tcl script of the drawn core and the script of its picture |
| `doc/` | Design review, design failures, the mismatch and crossing records, and the picture of the core |
