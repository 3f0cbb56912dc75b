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
about 1 dB over supply and temperature.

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

Every figure below but the core's transimpedance comes from the schematic:
transistors of the kit with estimated wire loads. They were made by the
sign-off run of `.ci/run` on a fresh clone of commit ceb46a6 (21 December
2026), at the three corners of the specification (tt: 1.2 V, 27 C; ss_cold:
ss, 1.08 V, -40 C; ff_hot: ff, 1.32 V, 105 C). The core's transimpedance
comes from the drawn core, extracted by Magic, in a run of
`signoff/core.toml` on commit 765c519. Image rejection and the LO gap under
mismatch are the worst of 12 fixed-seed samples.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Conversion gain, lowest over supply and temperature | at least 24 dB | 30.66 | 30.47 | 30.58 | met on the schematic |
| Gain spread over supply and temperature | at most 3 dB | 0.68 | 1.07 | 0.54 | met on the schematic |
| LNA noise figure at 2.44 GHz | at most 4.5 dB | 2.50 | 1.98 | 2.90 | met |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -24.4 | -22.4 | -17.6 | met |
| Image rejection, untrimmed, 12 samples | at least 30 dB | 36.2 | | | met on the schematic |
| In-band IIP3 (model) | at least -15 dBm | | | | model not built |
| Supply power | at most 14 mW at tt | 11.95 | 8.20 | 17.22 | met |
| Chain gain at 2 MHz IF (function_typical, function) | at least 24 dB | 31.14 | 30.56 | 31.10 | met |
| TIA differential phase margin | at least 60 deg | 70.6 | 71.8 | 68.0 | met |
| TIA common-mode phase margin | at least 45 deg | 83.7 | 83.4 | 85.8 | met |
| Bias start-up settling | at most 5 us | 0.17 | 0.24 | 0.15 | met |
| Model against transistors | at most 1 dB | | | | model not built |
| Cascade noise figure, estimate (stretch) | at most 7 dB | 7.04 | 7.18 | 7.42 | missed |
| Core transimpedance, drawn core (configuration `core`) | at least 50 dBohm | 54.79 | 55.37, not settled | 53.88 | pending at ss_cold |
| LO gap at the switch threshold (project) | at least 0 ps | 8.28 | 25.66 | 5.06 | met |
| LO gap, 12 samples (project) | at least 0 ps | 3.13 | | 0.61 | met |
| LO dead time (project) | at most 8 ps | 8.29 | 25.66 | 5.06 | pending |
| Bias replica loop phase margin (project) | at least 60 deg | 73.2 | 72.3 | 73.0 | met |
| TIA input common mode from 0.28 vdd (project) | at most 20 mV | 2.8 | 8.4 | 1.1 | met |

Other figures of the same run: the chain's image bin lies 72.3, 55.2 and
86.6 dB below the wanted tone at tt, ss_cold and ff_hot. The TIA inputs sit
at 0.333, 0.294 and 0.371 V. The LO pulse at the switch gates is 24.7, 23.4
and 24.0 % wide at vdd/2, with edges of 32, 41 and 27 ps (10 to 90 %). The
zero-IF offsets of the 12 samples at tt lie within 8.6 mV, against about
35 mV of signal, and the 0 and 180 degree segments remove them. The cascade
noise figure is an estimate from `.noise` with the switches held in one LO
phase, the mixer factor taken from the LO chains' own pulse in the same deck,
and a noiseless 450 ohm at each TIA input in place of the running-LO source
impedance. It does not count harmonic folding.

`gain_pvt` reads each of its five supply and temperature points from one
90 ns segment with the RF tone on the LO, the gain of nominal devices, whose
Q is I turned by 90 degrees and whose outputs carry no offset. Nominal
`zero_if` runs at the three corners on commit 2363700 (`signoff sim`) gave
offsets of 0.05 mV or less against about 35 mV of signal, which would move
that gain by under 0.02 dB.

The dead time costs gain. At ss_cold the chain of the first cut, with 28.5 ps
of it, gave 0.86 dB less zero-IF gain than a chain whose wider pulse leaves
about 4 ps, and the present chain takes back 0.63 dB of that with faster
edges (`doc/failures.rst`). The pulse width cannot follow the switch
threshold with the present gate drive, so `lo_dead` stays pending with its
best figure after three recorded attempts.

On the drawn core the transimpedance at ss_cold comes to 55.37 dBohm, but
its zero-IF segments drift by 0.15 to 0.26 % between the halves of their
windows, against the 0.1 % that a segment may move, so the bench gives no
figure there.

`signoff/pending` lists every row, part and planted fault that is not met or
not built, with its reason. The real-number model with its rows and its
planted fault, the TIA two-tone bench and the running-LO source impedance
are among them. The records outside CI, mismatch at
ss_cold and ff_hot and the crossings of the ranges, are in `doc/corners.rst`.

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
207430 um2 (signoff's `core.area_um2`), 4 % over the area target of
0.2 mm2 (IMPAQ front end architecture, Layout).

Both configurations simulate the project's own extraction of the core,
`build/layout/core_extracted.spice`, which the same script writes: a flat
Magic extraction with the fingers of each transistor merged (signoff's own
keeps every finger as a device, on which the core's bench reached its
30 minute time-out), the baseband nets named after the schematic's, and every coupling capacitor
except those of resistor bodies, which the kit's rppd model already carries
(4721 of Magic's 5280 fF). signoff checks that it matches the schematic and
holds at least half of Magic's capacitance. The transient benches that place
the core run with KLU, because the default solver spends most of each step
factorising a matrix with that many capacitors. `stability` opens loops
inside the TIA, so it is built from the core's schematic parts with estimated
wire loads and does not see the layout.

## Run times

Wall time of each run in the same sign-off run, with up to eleven
simulations sharing the eight cores, so each is somewhat longer than its CPU
time:

| Bench | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `zero_if` | 270 ns zero-IF transient per sample, 12 samples at tt | 421 to 762 s | | |
| `gain_pvt` | five 90 ns zero-IF transients, one per supply and temperature point | 1034 s | 998 s | 1101 s |
| `core_gain` | 330 ns zero-IF transient of the core, fed by the LNA (run of 2c9255e) | 679 s | 591 s | 731 s |
| `core_gain`, drawn core | the same on the extracted core, two simulations at a time (run of 765c519) | 2900 s | 2462 s | 3037 s |
| `chain` | 310 ns transient of the front end | 437 s | 367 s | 479 s |
| `lo_timing` | 13 ns transient, per corner or sample | 35 s (samples 39 to 57 s) | 34 s | 30 s (samples 36 to 56 s) |
| `stability` | 24 AC loop analyses | 198 s | 425 s | 30 s |
| `startup` | four start-ups of up to 110 us | 69 s | 67 s | 52 s |
| `noise` | a 2.5 ns transient, then `.noise` and AC points | 54 s | 68 s | 22 s |
| `lna` | `.ac` and `.noise` | 18 s | 27 s | 5 s |

The planted fault's rerun of the chain took 420 s. The run of commit 2c9255e
took 35.0 minutes and 215 CPU minutes, with the same figures for the front
end. The whole of `.ci/run` took 35.5 minutes and 215 CPU minutes on this
machine's 8 cores, with both configurations run side by side. That is over the
project's budget of 30 minutes and 180 CPU minutes (pending `ci_budget`). The
12 zero-IF samples take 38 % of it and `gain_pvt` 18 %. In the run of commit
2c9255e the core's bench has a first segment 60 ns longer and the LNA as its
source.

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
| `make mismatch` | Runs the 12 fixed-seed samples of `zero_if` and `lo_timing` at ss_cold and ff_hot, outside CI |
| `make crossings` | Runs `lna`, `lo_timing`, `stability` and `startup` at the crossings of the ranges, outside CI |
| `make lock` | Copies the locked limits from the steering folder |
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
| `tcl/impaq/` | Measurement package: raw files, tones and sidebands, zero IF, power, settling, LO timing |
| `tests/` | tcltest suite, hand-computed cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations of the front end and of the core, the copies of the locked limits and the pending list |
| `layout/` | Magic Tcl script of the drawn core and the script of its picture |
| `doc/` | Design review, design failures, the mismatch and crossing records, and the picture of the core |
