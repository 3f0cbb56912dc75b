# IMPAQ

IMPAQ is a 2.44 GHz low-IF receive front end for a low-power wireless-sensor
radio on IHP SG13G2 at 1.2 V. It takes the antenna signal through a 50 ohm
port and delivers quadrature I and Q voltages at a 2 MHz IF. An inductively
degenerated cascode LNA drives its RF current into a current-mode passive
mixer of four NMOS switches, each on for a quarter of the LO period. The
switches commutate the current into the virtual grounds of two transimpedance
amplifiers, one for I and one for Q. Four inverter chains square up the four
25 % LO phases, and a constant-gm bias feeds the LNA and both OTAs.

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

Every figure below comes from the schematic: transistors of the kit with
estimated wire loads, since no block is drawn yet. They were made by the
sign-off run of `.ci/run` on a fresh clone of commit 8864522 (20 December
2026), at the three corners of the specification (tt: 1.2 V, 27 C; ss_cold:
ss, 1.08 V, -40 C; ff_hot: ff, 1.32 V, 105 C). Image rejection and the LO gap
under mismatch are the worst of 12 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Conversion gain, lowest over supply and temperature | at least 24 dB | 29.4 | 28.7 | 29.8 | met |
| Gain spread over supply and temperature | at most 3 dB | 2.74 | 3.40 | 2.24 | pending |
| LNA noise figure at 2.44 GHz | at most 4.5 dB | 2.49 | 2.21 | 2.62 | met |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -27.0 | -16.8 | -14.7 | met |
| Image rejection, untrimmed | at least 30 dB | 38.9 | | | met |
| In-band IIP3 (model) | at least -15 dBm | | | | model not built |
| Supply power | at most 14 mW | 10.9 | | | met |
| Chain gain at 2 MHz IF (function_typical, function) | at least 24 dB | 31.0 | 28.7 | 32.0 | met |
| TIA differential phase margin | at least 60 deg | 76.7 | 77.3 | 72.5 | met |
| TIA common-mode phase margin | at least 45 deg | 70.0 | 69.8 | 70.7 | met |
| Bias start-up settling | at most 5 us | 0.17 | 0.27 | 0.15 | met |
| Model against transistors | at most 1 dB | | | | model not built |
| Cascade noise figure, estimate (stretch) | at most 7 dB | 7.16 | 8.26 | 6.47 | missed |
| LO gap at the switch threshold (project) | at least 0 ps | 9.4 | 28.5 | 3.4 | met |
| LO gap, 12 mismatch samples (project) | at least 0 ps | 4.6 | | | met |
| LO dead time (project) | at most 8 ps | 9.4 | 28.5 | 3.4 | pending |
| Bias replica loop phase margin (project) | at least 60 deg | 72.9 | 70.2 | 70.6 | met |

Other figures of the same run: image rejection of the chain at 2 MHz IF
47.9 dB at tt, supply power 6.4 mW at ss_cold and 19.0 mW at ff_hot, LO pulse
width at the switch gates 25.3 % at tt with 55 ps edges (10 to 90 %). The
cascade noise figure is an estimate from `.noise` with the switches held in
one LO phase and a noiseless 450 ohm at each TIA input in place of the
running-LO source impedance. It does not count harmonic folding.

`signoff/pending` lists every row, part and planted fault that is not met or
not built, with its reason. The drawn core, the real-number model and its
rows, the TIA two-tone bench and two of the three planted faults are among
them.

## Run times

CPU time of one run of each bench at tt, one core each, from the same run:

| Bench | Simulated | CPU time |
|---|---|---|
| `chain` | 600 ns transient of the front end | 590 s |
| `gain_pvt` | five 550 ns zero-IF transients | 2660 s (3000 s at ff_hot) |
| `zero_if` | 350 ns zero-IF transient, per sample (12 at tt) | 280 to 390 s |
| `lo_timing` | 23 ns transient, per corner or sample | 45 to 60 s |
| `stability` | 24 AC loop analyses | 120 s |
| `startup` | four start-ups of up to 110 us | 41 s |
| `noise` | four `.noise` and AC points per channel | 17 s |
| `lna` | `.ac` and `.noise` | 2 s |

The whole of `.ci/run` took 59 minutes (261 CPU minutes) on this machine's
8 cores, of which the planted fault's rerun of the chain took 536 s.
`gain_pvt` is the longest single run and sets the wall time.

## Use

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit
under `$PDK_ROOT`, tclsh 8.6 with tcllib, GNU make and the sign-off command
`signoff`. `signoff` judges every row of the specification over the corners
and mismatch samples, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Runs the chain at the typical corner and prints its gain, image rejection and power |
| `make test` | Runs the tcltest suite, prints the pending list and runs `signoff run` on each configuration in `signoff/` |
| `make bench BENCH=zero_if CORNER=ss_cold` | Runs one bench at one corner |
| `make lock` | Copies the locked limits from the steering folder |

`.ci/run` installs the Debian packages that the tests use and runs
`make test`.

## Files

| Folder | Content |
|---|---|
| `spice/` | One subcircuit per block: `frontend`, `coil`, `lna`, `lo_buffer`, `core`, `mixer`, `tia`, `ota`, `bias` |
| `bench/` | ngspice testbenches, their Tcl post scripts and the shared fixtures |
| `tcl/impaq/` | Measurement package: raw files, tones and sidebands, zero IF, power, settling, LO timing |
| `tests/` | tcltest suite, hand-computed cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | Design review and design failures |
