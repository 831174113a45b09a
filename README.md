# Amaf

Amaf is a tunable fifth-order elliptic gm-C video anti-aliasing filter on IHP SG13G2, built from
sg13_hv devices, rppd resistors and cap_cmim capacitors for a 3.0 to 3.6 V supply over 0 to 70 C.
It passes video to 5.0 MHz with its -3 dB point at 5.88 MHz and rejects 35 dB from 8 MHz, so a
13.5 MS/s converter can follow it directly. A range pin halves the bandwidth to 2.94 MHz. The
cutoff is trimmed once through the Vcal pin, whose level a seven-comparator tuning interface turns
into a coarse code for the transconductors' switched degeneration and a fine residue for their
triode devices.

```
            75 ohm                                   range
 vin  ---/\/\/---+                                      |
 vref ---/\/\/---+--> amaf_inamp ==> amaf_ladder (11 x amaf_gm, cap_cmim, range switches) ==> outp/outn --> 2 pF + 2 pF
                       (x0.6)            ^ c2 c1 c0      ^ vfine
 vcal -------------------------------> amaf_tune (divider, 7 x amaf_cmp, amaf_enc, amaf_resid)
                    amaf_bias (constant-gm core, bandgap core, start-up) --> vbg, vcm, bias currents
```

## Results

Every figure below comes from the run of `.ci/run` on a clean clone of commit 7880ae9 on
2026-12-22, whose `signoff run signoff/amaf.toml` ended SIGNOFF OPEN (wall time 3079 s). An
earlier full run that day, before the four filter mismatch rows were put on the pending list,
wrote the same `spec/values.csv` to the digit. All figures
are from the schematic: no block is drawn or extracted yet, and the Verilog-A model does not
exist yet. The filter, main and dgdp benches trim each process at 3.3 V and 27 C and then
measure at the corner with Vcal held. The table was made from that run's `spec/values.csv` by
`scripts/results_table.py`.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | tt, mismatch samples |
|---|---|---|---|---|---|---|---|
| ripple | <= 0.5 | dB | 0.2637 | 0.2167 | 0.2069 | 0.3037 |  |
| ripple_tight | <= 0.25 (stretch) | dB | 0.2637 | 0.2167 | 0.2069 | 0.3037 |  |
| atten | >= 35 | dB | 42.32 | 42.3 | 42.29 | 42.41 |  |
| fc_full | >= 5.6448, <= 6.1152 | MHz | 5.884 | 5.815 | 5.947 | 5.913 |  |
| fc_half | >= 2.8224, <= 3.0576 | MHz | 2.915 | 2.876 | 2.942 | 2.939 |  |
| fc_untrimmed | reported (stretch) | MHz | 5.68 | 4.652 | 4.752 | 7.033 |  |
| snr | >= 50 | dB | 59.1 | 59.67 | 60.78 | 58.15 |  |
| ripple_mismatch | <= 0.5 | dB | no value |  |  |  |  |
| atten_mismatch | >= 35 | dB | no value |  |  |  |  |
| fc_full_mismatch | >= 5.6448, <= 6.1152 | MHz | no value |  |  |  |  |
| fc_half_mismatch | >= 2.8224, <= 3.0576 | MHz | no value |  |  |  |  |
| thd_gm | <= 0.3 | % | 0.1971 | 0.4127 | 0.2703 | 0.168 |  |
| thd_gm_mismatch | <= 0.3 | % |  |  |  |  | 0.1512 to 8.098 |
| phase_gm | <= 1.0 | deg | 0.5988 | 0.6508 | 0.6672 | 0.5436 |  |
| power | <= 40 | mW | 30.83 |  |  |  |  |
| dg | <= 0.5 (stretch) | % | 1.546 |  |  |  |  |
| dp | <= 0.5 (stretch) | deg | 0.9606 |  |  |  |  |
| function_tt | >= 35 | dB | 57.31 |  |  |  |  |
| function | >= 35 | dB | 57.31 | 58.24 | 50.65 | 50.42 |  |
| pm_inamp | >= 60 | deg | 83 | 88.19 | 85.3 | 77.67 |  |
| pm_inamp_cm | >= 45 | deg | 56.25 | 58.47 | 58.44 | 53.69 |  |
| pm_ladder_cm | >= 45 | deg | 79.51 | 80.8 | 80.8 | 78.01 |  |
| pm_residue | >= 45 | deg | 84.67 | 85.81 | 84.58 | 83.53 |  |
| startup | <= 20 | us | 4.181 | 6.467 | 5.671 | 2.23 |  |
| model_fc | <= 2 | % | no value |  |  |  |  |
| logic_bench | <= 0 |  | no value |  |  |  |  |
| logic_reset | <= 0 |  | no value |  |  |  |  |
| flow_route | <= 0 |  | no value |  |  |  |  |
| flow_slack_slow | >= 0 | ns | no value |  |  |  |  |
| flow_slack_fast | >= 0 | ns | no value |  |  |  |  |
| edge | <= 0.5 | dB | 0.1544 | 0.084 | 0.1013 | 0.21 |  |
| tuning_codes | <= 0 |  | 0 | 0 | 0 | 0 |  |
| gm_rout | >= 400 |  | 444.4 | 390.9 | 462.8 | 452.9 |  |

Not met or not measured, each with its reason on `signoff/pending`: thd_gm at ss_hot (third
harmonic of the triode degeneration at the lowest codes), gm_rout at ss_hot, thd_gm under
mismatch (vcm of the bias spreads with mismatch), the four filter rows under mismatch (the trim
stops where the whole-filter operating point fails in code 4), and the model, logic and flow rows,
whose parts are not built yet. The stretch rows ripple_tight, dg and dp are missed.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V |
| vin | input | video, 1 Vpp around vref, from a 75 ohm source |
| vref | input | video reference level, 0.3 to 1.2 V (0.5 V nominal) |
| vcal | input | tuning voltage, 0.5 to 2.5 V, held after trim; higher Vcal gives a higher cutoff |
| range | input | low for full bandwidth (5.88 MHz), high for half bandwidth (2.94 MHz) |
| outp, outn | output | differential output at 1.6 V common mode into 2 pF per side |

## Getting started

The project needs the sign-off command `signoff`, ngspice, tclsh, Magic and the IHP SG13G2 kit
under `$PDK_ROOT`, and a Python with KLayout's module in `$PYTHON_EXE` for the layout scripts.
The Makefile builds its own venv in `build/venv` with numpy, scipy and pytest for the measurement
helpers, and draws and extracts amaf_gm before any target that simulates it.

```
make filter-tt      # trims the whole filter at the typical corner and prints its response figures
make test           # measurement helper tests (pytest) and Tcl tests (ladder synthesis, trim)
```

`make signoff` runs `signoff run` on every configuration in `signoff/` (amaf.toml for the whole
filter, amaf_gm.toml for the drawn transconductor), and `make check` runs the tests and the
sign-off together, as `.ci/run` does. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on `signoff/pending`, which lists each unmet row
with its figure and each part not built yet.

Records that take too long for CI are make targets that run `signoff sim` on
`signoff/offci/amaf_offci.toml` and write their results into `doc/`: `make crossings` (each
block's shortest bench at six corners outside the locked four), `make ramps` (whole-filter
start-up on supply ramps of 1 us, 1 ms and 10 ms), `make drift` (trimmed cutoff over 0 to 70 C
at each process) and `make second-caps` (full range with and without the half-range capacitors).
`make layout-plot` redraws the layout picture in `doc/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block: leaves amaf_gm, amaf_inamp, amaf_cmp, amaf_enc, amaf_resid, amaf_bias; parents amaf_ladder, amaf_tune, amaf |
| benches/ | ngspice decks and Tcl command benches with their post scripts and shared library |
| scripts/ | ladder synthesis and trim procedure (Tcl), measurement helpers (Python) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | helper tests, Tcl tests, test inputs and planted faults |
| layout/ | Magic script that draws amaf_gm, the GDS finishing step and the layout plot |
| doc/ | design review table, design failures and the off-CI records |
