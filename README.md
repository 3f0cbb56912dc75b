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

RESULTS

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
