# IMPAQ

IMPAQ is a 2.44 GHz low-IF receive front end for a low-power wireless-sensor
radio on IHP SG13G2 at 1.2 V. It takes the antenna signal through a 50 ohm
port and delivers quadrature I and Q voltages at a 2 MHz IF. An inductively
degenerated cascode LNA drives its RF current into a current-mode passive
mixer of four NMOS switches, each on for a quarter of the LO period. The
switches commutate the current into the virtual grounds of two transimpedance
amplifiers, one for I and one for Q. Four inverter chains square up the four
25 % LO phases and drive the switch gates through coupling capacitors, whose
DC level the bias sets from a replica switch so that the switch threshold
lies near the middle of each gate's swing at every corner. A constant-gm bias
feeds the LNA and both OTAs. The bias's
gm device is one finger of the LNA's input transistor at its current density,
so the LNA's transconductance follows the bias resistor, and the TIA's
feedback resistor is made of the same rppd units, which holds the gain within
1.9 dB over supply and temperature at every corner (sign-off run of commit
02adf09).

```
                 vdd          vdd
                  |            |
 rf_in --Cdc--Lg--+--[lna]--Ld-+        lo_0 lo_90 lo_180 lo_270
                  |    |  Cc               |    |    |     |
                  Ls   |   |            [lo_buffer] x 4, one per phase, lo_hold
                  |    |   |               | Cc to each gate, biased from lo_bias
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
| `lo_hold` | in | High: a switch gate whose LO input is high rests at vdd, and any other at its running level just before its pulse. Low: the LO runs. Assert it with every LO input low, and release it as phase 0's first pulse starts |
| `if_i_p`, `if_i_n` | out | I channel, differential, common mode vdd/2 |
| `if_q_p`, `if_q_n` | out | Q channel, differential, common mode vdd/2 |
| `vdd`, `vss` | supply | 1.2 V nominal, 1.08 to 1.32 V |

Each output drives the input of the later complex filter, 20 kOhm to its
common mode and 1 pF to `vss`. The figures assume 80 fF at `rf_in`
(cap_cmim 7.3 um square) for the pad and its ESD.

## Results

The figures below come from the sign-off run of `.ci/run` on a fresh clone of
commit 1671a8e (22 December 2026), at the three corners of the specification
(tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V, -40 C; ff_hot: ff, 1.32 V, 105 C). In
that run every bench that places the core simulates the drawn core as
extracted from its layout (capacitance only), with the LNA, the LO chains and
the bias from their schematics. `stability` and `startup` do not place the
core, and their figures come from the schematic. Figures over mismatch are the
worst of 12 fixed-seed samples: image rejection at ss_cold, and the LO gap and
I less Q pulse width at each corner. The direct gate drive's figures, from the
sign-off run of commit 02adf09, stand beside them where they differ.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Conversion gain, lowest over supply and temperature | at least 24 dB | 30.71 | 30.83 | 30.51 | extracted core | met |
| Gain spread over supply and temperature | at most 3 dB | 0.56 | 0.65 | 0.49 | extracted core | met |
| LNA noise figure at 2.44 GHz | at most 4.5 dB | 2.26 | 1.72 | 2.69 | schematic LNA, extracted core as its load | met |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -24.4 | -22.5 | -17.6 | schematic LNA, extracted core as its load | met |
| Image rejection, untrimmed, 12 samples at ss_cold | at least 30 dB | | 43.02 | | extracted core | met (direct drive 29.41) |
| In-band IIP3 | at least -15 dBm | | | | model | not built |
| Supply power | at most 14 mW at tt | 13.22 | | | extracted core | met (direct drive 12.27) |
| Chain gain at 2 MHz IF (function_typical, function) | at least 24 dB | 31.15 | 31.13 | 30.94 | extracted core | met |
| TIA differential phase margin | at least 60 deg | 70.6 | 71.7 | 68.0 | schematic | met |
| TIA common-mode phase margin | at least 45 deg | 83.7 | 83.4 | 85.8 | schematic | met |
| Bias start-up settling | at most 5 us | 3.42 | 3.20 | 3.34 | schematic | met |
| Model against transistors | at most 1 dB | | | | model | not built |
| Cascade noise figure, estimate (stretch) | at most 7 dB | 6.93 | 6.80 | 7.32 | extracted core | missed at ff_hot |
| Core transimpedance (configuration `core`) | at least 50 dBohm | 54.72 | 55.60 | 53.88 | extracted core | met |
| LO gap at the switch threshold (project) | at least 0 ps | 2.96 | 6.91 | 6.44 | extracted core | met |
| LO gap, 12 samples (project) | at least 0 ps | 1.47 | 4.09 | 5.29 | extracted core | met |
| LO dead time (project) | at most 8 ps | 3.34 | 7.36 | 6.74 | extracted core | met (direct drive 12.39 / 36.25 / 6.90) |
| I less Q pulse width at the switch threshold (project) | at most 2 ps | 0.04 | 0.07 | 0.03 | extracted core | met |
| I less Q pulse width, 12 samples (project) | at most 2 ps | 1.14 | 1.76 | 0.90 | extracted core | met (direct drive 3.11 / 5.89 / 2.57) |
| LO bias loop phase margin (project) | at least 60 deg | 63.2 | 74.5 | 63.1 | schematic | met |
| Bias replica loop phase margin (project) | at least 60 deg | 72.7 | 72.1 | 72.7 | schematic | met |
| TIA input common mode from 0.28 vdd (project) | at most 20 mV | 2.2 | 7.2 | 1.3 | extracted core | met |

The core's transimpedance comes from the configuration `core`, which signed
off in the same run (DRC, LVS, extraction and its row). Supply power is a row
at tt only; the chain gave 9.16 and 18.85 mW at ss_cold and ff_hot in the same run.
Against the sign-off run of commit 92fde28, on the previous hold, the lowest
conversion gain is 0.06 to 0.09 dB lower, at the point of 1.08 V and 105 C at
each corner, while the chain gain at 1.2 V and 27 C is the same within 0.01
dB. The cause was not traced.

The bias replica loop's margins come from `signoff sim` runs of commit
749a65a, whose replica amplifier has 6 pF of compensation. The `stability`
bench measures the loop on a copy whose `pb` carries every gate that it
carries in `bias`. The amplifier's capacitor does not move the operating
point, and the LO timing of that commit is the same as in the sign-off run
to the printed digit. The LNA and cascade noise figures and the start-up
settling come from `signoff sim` runs of commit 89dd01d. The noise benches
take the 50 ohm source as noiseless and add its noise at 290 K to the noise
factor. The start-up time is that of `lo_bias`, which follows the RF node
as it discharges after the supply ramp (wake-up, below), while the bias's
currents settle within 0.30 us.

### The gate drive

Each LO chain drives its switch gate through 0.6 pF, and a 3.3 kOhm rppd
resistor holds the gate's mean at `lo_bias`. The bias places `lo_bias` below
the switch threshold, which a replica of one switch at 20 uA sets with its
source at 0.28 vdd on rf units of its own, by a shift that follows vdd and
falls with the threshold, so the threshold lies near the middle of the gate's
swing. At ss_cold the gate now swings from about 0.25 to 1.29 V, a flat top
0.47 V above the threshold, where the direct drive's triangular pulse peaked
0.30 V above it. Every chain device is eight instances of its total width,
because the kit draws one length error for each instance. With `lo_hold`
high the far end of each gate's resistor leaves `lo_bias`. A chain whose LO
input is high ties it to its own output at vdd, so the held benches (`lna`,
`noise`, `stability`) see one switch on and three off. Any other chain ties
it to `lo_level`, which the bias holds at `lo_bias` less about 0.19 vdd, the
gate's running level just before its pulse, so its coupling capacitor keeps
the charge that it carries while the LO runs. While the LO runs the bias
moves `lo_level` to `lo_bias`. A 200 kOhm rppd returns the RF node to the
replica switch's source, because on hold with every LO input low no switch
conducts. The front end took 13.22 mW at tt, 0.95 mW more than the direct
drive.

In the sign-off run the I less Q pulse width at the switch threshold stays
within 1.14, 1.76, 0.90 ps over the 12 samples at tt, ss_cold and ff_hot, the least
gap over them is 1.47, 4.09, 5.29 ps, and the image rejection over the 12 samples at
ss_cold is at least 43.02 dB. The dead time is 3.34, 7.36, 6.74 ps at tt, ss_cold and
ff_hot, so `lo_dead` is met. The six hold devices of each chain keep the places of
the previous hold's six, because the kit's mismatch draws follow the order of the
devices, so the samples are the same circuits as before (design failures, hold at
the running charge).

### Wake-up

After the hold is released with every LO input low and phase 0 starting,
every gap between the switch gates lies within 0.1 ps of its settled value
after these times (the `wakeup` bench as `make wakeup` runs it, on commit 0ecd6e9, 40 ns records read on a cubic at 4 ps
steps):

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Hold at the running charge | 5.97 ns | 7.45 ns | 8.60 ns |
| Hold at the chain's output level, commit b50ea19 | 15.43 ns | 25.42 ns | 7.61 ns |

At ss_cold the four far ends take their charge from `lo_bias` at the
release, which dips by about 13 mV. At ff_hot `lo_level` stands about 25 mV
above its aim, because its current sink runs out of headroom near 0.07 V at
105 C (design failures, hold at the running charge). While they settle the
gaps are narrower than settled ones, the least 2.68, 6.53 and 4.70 ps at
tt, ss_cold and ff_hot against settled 2.97, 6.93 and 6.48 ps (the records
of that run), and `lo_timing` reads the gates 12 ns after the
release.

After power-up the hold must stay asserted until `lo_bias` and `lo_level`
have settled. The supply ramp lifts the RF node through the LNA's 7.3 pF
output capacitor, and the node then discharges through its 200 kOhm return
into the replica switch's source, which moves `lo_bias` and `lo_level` with
it. The `power_up` bench ramps the supply of the whole front end in 100 ns
with the hold asserted and every LO input low, and gives the time until each
level lies within 2 % of its value 20 us after the ramp (`signoff sim` runs
of commit 89dd01d):

| Corner | tt | ss_cold | ff_hot | worst crossing, ff_passives_wcs |
|---|---|---|---|---|
| `lo_bias` | 3.39 us | 3.19 us | 3.30 us | 5.09 us |
| `lo_level` | 4.54 us | 4.11 us | 3.96 us | 6.03 us |
| slowest switch gate | 4.54 us | 4.12 us | 3.96 us | 6.03 us |

### Linearity

`make two-tone` runs the front end with two tones above the LO at tt and
ss_cold, two levels each. Its deck with tones 2.0 and 2.5 MHz above the LO
(`signoff sim ... two_tone --at f_two=2.5e6`) gave these in-band intercepts
on the extracted core, the worse of the two products at each level:

| Circuit | tt, -40 / -34 dBm per tone | ss_cold, -40 / -34 dBm per tone |
|---|---|---|
| Direct drive, commit f729db3, 1445 to 1744 CPU-s a run | -6.97 / -6.55 dBm | -18.60 / -18.84 dBm |
| AC-coupled drive, commit a01936d, 50 to 56 minutes of wall time a run, four at a time on a loaded machine (CPU time not recorded) | -4.89 / -5.03 dBm | -6.71 / -3.52 dBm |

With the direct drive 92 % of the third-order product at ss_cold came from the
switches, which conducted with at most 0.26 V of overdrive at the tip of the
gate pulse, so the RF node's swing (169 ohm at ss_cold against 80 ohm at tt)
modulated their resistance. The coupled gate's flat top 0.47 V above the
threshold removes most of it. On the AC-coupled drive the products at tt rise
3.24 and 3.04 dB per dB from -40 to -34 dBm. At ss_cold they rise only 2.71
and 1.94 dB per dB, so `two_tone_slope.tcl` reports the upper product at
ss_cold as outside its 2.5 to 3.5 dB per dB and `make two-tone` ends with an
error. At -40 dBm per tone the products are 31 and 53 uV at ss_cold and 30
and 35 uV at tt, about 72 dB below the tones, so at that level something
besides the third-order product, not traced, sets the upper one at ss_cold.
The specification's row is judged on the model, which is not built. The
record with the default tones, 2.0 and 2.2 MHz, has not been run.

### Schematic against drawn core

This comparison was made on the direct gate drive, before the AC-coupled one.
The drawn core costs some gain and LO timing. The same rows on the schematic,
with estimated wire loads, come from the sign-off run (`make signoff`) of
commit dfcde30 on this machine, and the drawn core's from the sign-off run of
commit 4ba339e, whose circuit is that of commit 02adf09. The schematic run's
benches differ in the solver, the zero-IF windows and segments, the time step
of two zero-IF benches, the chain's and the LO timing bench's settling and the
loop-gain bench's operating point, and the core's transimpedance comes from
`signoff sim signoff/core.toml core_gain --schematic` on commit e4b8bc4. Both
image rejection columns were read at tt then, from different draws, because
the extracted core has other device instances. The LO edge was then read
from 10 to 90 % of vdd:

| Row | Schematic, tt / ss_cold / ff_hot | Extracted core, tt / ss_cold / ff_hot |
|---|---|---|
| Conversion gain (dB) | 30.65 / 30.47 / 30.57 | 30.56 / 29.70 / 30.61 |
| Gain spread (dB) | 0.69 / 1.07 / 0.54 | 0.88 / 1.88 / 0.60 |
| Image rejection, worst of 12 at tt (dB) | 36.8 | 38.5 |
| Chain gain (dB) | 31.14 / 30.54 / 31.10 | 31.13 / 29.87 / 31.11 |
| Chain's image bin below the wanted tone (dB) | 98.5 / 83.3 / 97.1 | 67.9 / 59.1 / 75.3 |
| Supply power (mW) | 11.95 / 8.20 / 17.21 | 12.27 / 8.38 / 17.60 |
| Core transimpedance (dBohm) | 54.77 / 55.84 / 53.82 | 54.81 / 55.29 / 53.87 |
| LO edge, 10 to 90 % of vdd (ps) | 32.0 / 40.7 / 26.5 | 38.7 / 50.1 / 31.6 |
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

### Other figures

The planted faults were caught in the sign-off run of commit 1671a8e: the
quadrature swap took `function_typical` to -33.3 dB, and the short Rf
segment failed the core's lvs. The swap leaves only the image sideband at
the chain's output, which lies near the numerical floor of the transient:
it read -20.9 dB in the run of commit 6ea10c0, before the chain's
truncation tolerance was doubled.

In the same run the TIA inputs sit at 0.334, 0.295, 0.371 V at tt, ss_cold and ff_hot, and
the LO pulse at the switch gates is 24.7, 24.5, 24.0 % wide at the middle of the gate's
swing. The zero-IF offsets of the 12 samples at ss_cold lie within 6.6 mV,
against about 35 mV of signal, and the 0 and 180 degree segments remove them.
signoff notes no operating point that converged only through ngspice's
transient fallback. The held benches and the benches that run the LO start
Newton from node sets at the bias, the chains and the core's amplifiers and
bleed references, whose nets the core's extraction names after the
schematic (design failures, held operating points without Newton at ss_cold,
held operating points of the LNA and noise benches, and operating point with
every LO input held low). Before, the `noise` deck's fallback point at
ss_cold had put its estimate at 8.48 dB on the hold of commit 0df0a94. A
transient from a supply ramp with the LO held settles the TIAs in a second
state, on this hold and on the previous one, which stands on the pending list
as `held_power_up`.

The cascade noise figure is an estimate from `.noise`
with the switches held in one LO phase, the mixer factor taken from the LO
chains' own pulse in the same deck, and a noiseless 450 ohm at each TIA input
in place of the running-LO source impedance. It does not count harmonic
folding.

`gain_pvt` reads each of its five supply and temperature points from one
65 ns segment with the RF tone on the LO, the gain of nominal devices, whose
Q is I turned by 90 degrees and whose outputs carry no offset. The nominal
`zero_if` run of the extracted core at tt (`signoff sim`, commit 54d2ca2)
gave offsets of 0.25 mV or less against about 35 mV of signal, which would
move that gain by under 0.07 dB.

With the direct drive the dead time cost gain: at ss_cold it left 36 ps with
no switch on and the zero-IF gain at 29.70 dB. The AC-coupled drive leaves
7.59 ps there, and the lowest gain over supply and temperature at
ss_cold rose to 30.89 dB.

`signoff/pending` lists every row, part and planted fault that is not met or
not built, with its reason. The real-number model with its rows and its
planted fault, the TIA two-tone bench and the running-LO source impedance are
among them. The records outside CI, the zero-IF samples at the corners that
CI does not sample and the crossings of the ranges, are in
`doc/corners.rst`.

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
30 minute time-out), the baseband nets and the amplifiers' inner nets named after the schematic's, and every coupling capacitor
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

CPU seconds of every simulation in the sign-off run of commit 1671a8e, read
from `/proc` by `bench/cputime.tcl` while the two configurations ran side by
side on this machine's 8 cores (`build/cputime.txt`), beside those of the
sign-off run of commit 92fde28 on the previous hold. Magic, netgen and
KLayout are not in them.

| Bench | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `zero_if` | 204 ns zero-IF transient per sample, 12 samples at ss_cold |  | 361 to 430 s, 4854 s in all (before 294 to 306 s, 3590 s) |  |
| `gain_pvt` | five 65 ns zero-IF transients, one per supply and temperature point | 732 s (before 537 s) | 717 s (503 s) | 812 s (587 s) |
| `core_gain` | 180 ns zero-IF transient of the core, fed by the LNA | 422 s (289 s) | 380 s (267 s) | 434 s (306 s) |
| `chain` | 290 ns transient of the front end | 474 s (340 s) | 413 s (314 s) | 594 s (437 s) |
| `lo_timing` | 15.3 ns transient (before 23.3 ns), per corner or sample | 39 s, samples 38 to 56 s (52 s, samples 47 to 52 s) | 45 s, samples 39 to 58 s (58 s, 47 to 80 s) | 42 s, samples 46 to 59 s (52 s, 48 to 60 s) |
| `stability` | 30 AC loop analyses | 22 s (34 s) | 28 s (202 s) | 104 s (32 s) |
| `startup` | four start-ups of up to 110 us | 124 s (88 s) | 123 s (90 s) | 135 s (94 s) |
| `noise` | a 12.5 ns transient, then `.noise` and AC points | 106 s (89 s) | 116 s (98 s) | 106 s (87 s) |
| `lna` | `.ac` and `.noise` | 2 s (2 s) | 2 s (20 s) | 1 s (5 s) |

The planted fault's rerun of the chain took 436 s (before 362 s), and it
starts only when every row is done. No simulation took more than 594 s. The
whole of `.ci/run` took 34.5 minutes and 219.5 CPU minutes, over the
project's 30 minutes and 200 CPU minutes, against 28.1 minutes and 177.6 CPU
minutes for commit 92fde28. The run of commit 6280d8f after it, whose decks
and circuits are those of commit 1671a8e, took 30.5 minutes and 194.5 CPU
minutes, its 39 `lo_timing` runs 1315 CPU-s against 2132 CPU-s for commit
92fde28, and no simulation over 469 s.

The sign-off run of commit f9d72d1 in a clean clone took 88.9 minutes and
533 CPU minutes, 529 of them in its 85 ngspice runs, the longest the chain
at ff_hot with 1308 s. The machine then ran unchanged decks 2.1 to 3.4 times
slower than in the run of commit 1671a8e: `core_gain` took 913, 833 and
1002 s against 422, 380 and 434 s, and the 13 `lo_timing` runs at tt of
commits 361aaaf and f9d72d1, run side by side after it, took 1580 and
1586 CPU-s, about 122 s a run against 38 to 56 s. In that run `stability`
at tt took 194 s, because the bias replica copy's LO bias generator had no
starting values and every held phase went by gmin stepping. With them
(commit a913b1d) Newton converges at tt again, in 50 CPU-s on the same slow
machine.

Most of that rise is this machine's, not the decks'. The run of commit
8b167fa, started 38 minutes before it, whose decks differ from those of commit 1671a8e only
in the starting values of the operating point, took 22.2 minutes and 172.2
CPU minutes with one `lo_timing` sample failed and no fault rerun (design
failures, operating point with every LO input held low), and it gave 289,
263 and 315 s for `core_gain`, whose deck is the same in both runs, against
422, 380 and 434 s. A `zero_if` sample of each of the two runs, run side by
side on the idle machine afterwards, took the same CPU time to within a
second after 347 s, and was stopped there. The lasting savings are in the
decks: `lo_timing` simulates 15.3 ns instead of 23.3 ns, since the gates
settle within 8.6 ns of the release instead of 25.4 ns (wake-up, above),
and `stability` finds its operating points by Newton (28 against 202 CPU-s at
ss_cold), while at ff_hot its node sets, read at ss_cold, leave it to gmin
stepping (104 against 32 CPU-s). The zero-IF segments are set by the TIA's
settling and were not shortened: at tt the first segment's window drifts by
0.025 % at 60 ns and 0.083 % at 50 ns, and the segments after the phase
steps by 0.057 and 0.047 % 52 ns after the step, against the limit of 0.1 %
(the `zero_if` run at tt while designing), and at ss_cold the TIA settles
more slowly.

Against the 31.6 minutes and 199.5 CPU minutes of the run of commit dbe1f0c,
`lo_timing` integrates in 4 ps steps instead of 2 ps and reads its crossings
on a cubic (design failures, settling after the hold is released), which
took its 39 runs from 3291 to 2132 CPU-s, and the chain runs at twice
ngspice's default truncation tolerance, which took its three runs from 1326
to 1091 CPU-s and the fault's rerun from 375 to 362 CPU-s. The rise from the 10.7 minutes and
60.7 CPU minutes of the direct drive's run of commit 02adf09 is the
AC-coupled drive's: every chain device is eight instances, `lo_timing`
reads 20 ns after the hold is released instead of 3 ns, and the zero-IF
decks carry 1 TOhm from every node to ground (design failures, transient
operating point under mismatch at ss_cold).

Each zero-IF window is 32 LO periods, whose two halves may differ by at most
0.1 % of the settled output. In `zero_if` the first segment is 60 ns long and
the two after the phase steps 72 ns (65 ns in `gain_pvt`, whose point at
1.32 V and -40 C settles slowest). With the AC-coupled drive the TIA settled
after a phase step with a time constant of about 4.5 to 7 ns at ss_cold, and
with 60 ns segments two of the 12 samples drifted by 0.12 and 0.10 % (a
`signoff sim` run of commit a01936d while designing).

The chain at ss_cold does not repeat to the last digit. With the same deck it
gave 29.89 dB in the run of commit 46bb246, 29.87 dB in that of commit
4ba339e, 29.88 dB in those of commits b6dc805 and 02adf09, while tt and ff_hot
repeated to every printed digit.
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
| `make wakeup` | Runs 40 ns `lo_timing` records at tt, ss_cold and ff_hot and prints the wake-up time after the release of `lo_hold`, outside CI |
| `make two-tone` | Runs the two-tone transient of the front end at tt and ss_cold at two levels and prints IIP3 and the slope of the products, outside CI (`TWO_TONE_AT="--at f_two=2.5e6"` for the 2 us pair) |
| `make lock` | Copies the locked limit files from `../shared/lock/signoff/` into `signoff/` |
| `make layout` | Draws the core into `build/layout/core.gds` (also run by `make test`) |
| `make picture` | Draws the core and renders `doc/core_layout.png` with KLayout's Python module |

`.ci/run` installs the Debian packages that the tests use and runs
`make test`. The block benches `lna_gm`, `lo_chain`, `tia_step` and
`tia_swing` and the front end's `two_tone`, `wakeup` and `power_up` have no rows and run only by name
with `signoff sim` (`two_tone` also through `make two-tone`). `power_up`
took 114 CPU-s at tt (`signoff sim` on commit 89dd01d).

## Files

| Folder | Content |
|---|---|
| `spice/` | One subcircuit per block: `frontend`, `coil`, `lna`, `lo_buffer`, `core`, `mixer`, `tia`, `ota`, `bias`, `bleed` for the bias's bleed replica and dividers, and `lo_bias` for the bias of the coupled gates |
| `bench/` | ngspice testbenches, their Tcl post scripts, the shared fixtures and the crossing corners (`crossings.toml`) |
| `tcl/impaq/` | Measurement package: raw files, tones and sidebands, zero IF, power, settling, LO timing, two tones |
| `tests/` | tcltest suite, hand-computed cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations of the front end and of the core, the copies of the locked limits and the pending list |
| `layout/` | Magic Tcl script of the drawn core and the script of its picture |
| `doc/` | Design review, design failures, the mismatch and crossing records, and the picture of the core |
