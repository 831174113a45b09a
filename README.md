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

## Views

| View | Where | Use |
|---|---|---|
| Schematics | `circuits/` | every block as a hand-written SPICE subcircuit |
| Layout | `layout/amaf_gm.tcl` | amaf_gm drawn in Magic; every bench simulates its extraction |
| Verilog-A model | `model/amaf.va` | the ladder's state equations with parameters from the extracted cell, compiled by OpenVAF; compared with the transistors by the model bench and used for the long records |
| RTL | `rtl/amaf_enc.sv` | the encoder's function, held to the transistor encoder by the rtl bench in Icarus |
| Flow | `flow/` | the encoder's RTL through the kit's stock OpenROAD flow, routed and timed at the slow and fast corners |
| Datasheet | `doc/datasheet.rst` | the engineering note with the results table and plots, made by `make datasheet` |

## Results

Every figure below comes from the run of `.ci/run` on a clean clone of commit f751e3e on
2026-12-23, with an empty HOME. Its `signoff run signoff/amaf.toml` and its
`signoff run signoff/amaf_gm.toml` both ended SIGNOFF PASS. The run took 1215 s of wall time
and 8062 s (134 minutes) of CPU time on 8 cores. The table was made from that run's
`spec/values.csv` by `scripts/results_table.py`.
A second clean-clone run of `.ci/run`, on commit 1a240d0 (review mends to docs, pending and the
Makefile's layout Python), gave the same `spec/values.csv` line for line, ended SIGNOFF PASS on
both configurations and took 1275 s of wall time and 8243 s of CPU time.
A third, on commit 03515cc (the start-up ramp bench and record, the record generator), gave the
same table again and SIGNOFF PASS on both configurations, but took 1931 s of wall time and
12834 s (213 minutes) of CPU time on 8 cores, over the 30 minutes and 180 CPU-minutes aimed
at. Between 1a240d0 and 03515cc no circuit, bench or configuration that `signoff run` uses
changed (`make test` gained five tests of the record generator); why the same work took longer
in that run is not known.

amaf_gm is drawn, so every transistor figure of the table is simulated with its extraction
(Magic's netlist with the fingers merged by `scripts/merge_fingers.py`), in the ladder and in
the gm bench alike. The other blocks are simulated from their schematics. model_fc and
model_gm_phase compare the Verilog-A model with the transistor filter at a fixed Vcal of
1.625 V. The filter, main and dgdp benches trim each part at 3.3 V and 27 C and then measure at
the corner with Vcal held. logic_bench and logic_reset come from the RTL in Icarus, and the
flow rows from the routed encoder.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | tt, mismatch samples |
|---|---|---|---|---|---|---|---|
| ripple | <= 0.5 | dB | 0.1884 | 0.1574 | 0.1569 | 0.253 |  |
| ripple_tight | <= 0.25 (stretch) | dB | 0.1884 | 0.1574 | 0.1569 | 0.253 |  |
| atten | >= 35 | dB | 42.94 | 42.81 | 42.81 | 43.1 |  |
| fc_full | >= 5.6448, <= 6.1152 | MHz | 5.884 | 5.812 | 5.939 | 5.904 |  |
| fc_half | >= 2.8224, <= 3.0576 | MHz | 3.01 | 2.957 | 3.021 | 3.04 |  |
| fc_untrimmed | reported (stretch) | MHz | 5.465 | 4.503 | 4.594 | 6.725 |  |
| snr | >= 50 | dB | 59.42 | 59.93 | 61.03 | 58.53 |  |
| ripple_mismatch | <= 0.5 | dB |  |  |  |  | 0.182 to 0.2354 |
| atten_mismatch | >= 35 | dB |  |  |  |  | 42.64 to 43.19 |
| fc_full_mismatch | >= 5.6448, <= 6.1152 | MHz |  |  |  |  | 5.878 to 5.886 |
| fc_half_mismatch | >= 2.8224, <= 3.0576 | MHz |  |  |  |  | 3.006 to 3.013 |
| thd_gm | <= 0.3 | % | 0.1448 | 0.1243 | 0.1889 | 0.1477 |  |
| thd_gm_mismatch | <= 0.3 | % |  |  |  |  | 0.1334 to 0.1724 |
| phase_gm | <= 1.0 | deg | 0.782 | 0.8821 | 0.8801 | 0.6862 |  |
| power | <= 40 | mW | 31.02 |  |  |  |  |
| dg | <= 0.5 (stretch) | % | 1.042 |  |  |  |  |
| dp | <= 0.5 (stretch) | deg | 0.6948 |  |  |  |  |
| function_tt | >= 35 | dB | 44.74 |  |  |  |  |
| function | >= 35 | dB | 44.74 | 39.09 | 36.53 | 41.55 |  |
| pm_inamp | >= 60 | deg | 82.78 | 88.09 | 85.13 | 77.35 |  |
| pm_inamp_cm | >= 45 | deg | 56.23 | 58.46 | 58.42 | 53.65 |  |
| pm_ladder_cm | >= 45 | deg | 78.89 | 80.19 | 80.2 | 77.34 |  |
| pm_residue | >= 45 | deg | 84.61 | 85.78 | 84.55 | 83.44 |  |
| startup | <= 20 | us | 4.31 | 6.674 | 5.802 | 2.33 |  |
| model_fc | <= 2 | % | 0.1229 | 0.1606 | 0.1535 | 0.1769 |  |
| logic_bench | <= 0 |  | 0 |  |  |  |  |
| logic_reset | <= 0 |  | 0 |  |  |  |  |
| flow_route | <= 0 |  | 0 |  |  |  |  |
| flow_slack_slow | >= 0 | ns | 0.2726 |  |  |  |  |
| flow_slack_fast | >= 0 | ns | 0.1111 |  |  |  |  |
| edge | <= 0.5 | dB | 0.0388 | 0.0328 | 0.444 | 0.1243 |  |
| tuning_codes | <= 0 |  | 0 | 0 | 0 | 0 |  |
| pm_vbg | >= 45 | deg | 66.73 | 68.64 | 66.86 | 65.04 |  |
| pm_ctat | >= 45 | deg | 81.62 | 83.65 | 80.56 | 80.37 |  |
| pm_vcm | >= 45 | deg | 116 | 116.8 | 116.5 | 115.2 |  |
| gm_rout | >= 400 |  | 1065 | 912.1 | 1156 | 1067 |  |
| range_cm_excursion | <= 50 | mV | 17.58 | 13.43 | 13.87 | 22.37 |  |
| range_cm_recovery | <= 2 | us | 0.5051 | 0.3004 | 0.3189 | 0.6514 |  |
| model_gm_phase | >= -0.15, <= 0.15 | deg | -0.01483 | 0.01753 | -0.0007375 | -0.03185 |  |

The drawn transconductor's own configuration gives phase_gm on Magic's extraction alone of 0.755,
0.853, 0.853 and 0.661 degree at tt, ss_hot, ss_cold and ff_cold (limit 1.0 degree), with zero DRC errors, an LVS match and its planted
layout fault caught. All five planted faults of signoff/amaf.toml and signoff/amaf_gm.toml were
caught.

Not met, each with its reason on `signoff/pending`: the stretch rows ripple_tight (0.253 dB at
ff_cold), dg (1.04 %) and dp (0.69 degree). On a 10 ms supply ramp the whole filter comes up at
code 4 at every corner, but the output common mode after that ramp has no valid figure yet
(`doc/startup_ramps.rst`), and signoff's own logic check does not apply to this configuration (a
'tool:' row).
The datasheet is `doc/datasheet.rst`.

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

The project needs the sign-off command `signoff`, ngspice, OpenVAF, Icarus Verilog, Yosys, the
OpenROAD flow under `$FLOW_HOME`, tclsh, Magic and the IHP SG13G2 kit under `$PDK_ROOT`, and a
Python with KLayout's module in `$PYTHON_EXE` for the layout scripts. The Makefile builds its
own venv in `build/venv` with numpy, scipy and pytest for the measurement helpers (and
matplotlib for `make datasheet`), compiles the model and draws and extracts amaf_gm before any
target that simulates them.

```
make filter-tt      # trims the whole filter at the typical corner and prints its response figures
make test           # measurement helper tests (pytest) and Tcl tests (ladder synthesis, trim, logic levels)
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
at each process), `make second-caps` (full range with and without the half-range capacitors),
`make code-step` (the output at a code step), `make range-powerup` (the first range change after
a power-up), `make gm-samples` (the gm bench with 30 mismatch samples at tt) and
`make model-records` (THD against input level beside the transistor filter at two video
levels, group delay and the cutoff against Vcal, on the Verilog-A model with its parameters
taken at each corner's trimmed Vcal). The bench thd_levels of the same configuration, run by
hand with `signoff sim`, gives the transistor filter's harmonics at every ladder node.
`doc/verification_cost.rst` gives the CPU time of each whole-filter bench against the earlier
benches.
`make layout-plot` redraws the layout picture in `doc/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block: leaves amaf_gm, amaf_inamp, amaf_cmp, amaf_enc, amaf_resid, amaf_bias; parents amaf_ladder, amaf_tune, amaf |
| rtl/ | SystemVerilog of the encoder, amaf_enc |
| flow/ | OpenROAD flow script for the encoder, with its configuration, SDC and per-corner slack report |
| benches/ | ngspice decks and Tcl command benches with their post scripts and shared library |
| scripts/ | ladder synthesis and trim procedure (Tcl), measurement helpers (Python) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | helper tests, Tcl tests, test inputs and planted faults |
| layout/ | Magic script that draws amaf_gm, the GDS finishing step and the layout plot |
| model/ | Verilog-A model of the filter, compiled by OpenVAF (`make model`) |
| doc/ | design review table, design failures and the off-CI records |
