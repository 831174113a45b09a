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

Every figure below comes from the run of `.ci/run` on a clean clone of commit 75174d1 on
2026-12-24, with an empty HOME. Its `signoff run signoff/amaf.toml` and its
`signoff run signoff/amaf_gm.toml` both ended SIGNOFF PASS, and all five planted faults were
caught. The run took 1525 s of wall time and 8176 s (136 minutes) of CPU time on 8 cores, with
one or two long supply-ramp records running beside it. The table was made from that run's
`spec/values.csv` by `scripts/results_table.py`. `doc/verification_cost.rst` compares the cost
of each whole-filter bench with the earlier benches, run side by side.

amaf_gm is drawn, so every transistor figure of the table is simulated with its extraction
(Magic's netlist with the fingers merged by `scripts/merge_fingers.py`), in the ladder and in
the gm bench alike. The other blocks are simulated from their schematics. model_fc and
model_gm_phase compare the Verilog-A model with the transistor filter at a fixed Vcal of
1.625 V. The filter, main and dgdp benches trim each part at 3.3 V and 27 C and then measure at
the corner with Vcal held. The main bench reads its tones only after the output common mode
has settled (main_settle). logic_bench and logic_reset come from the RTL in Icarus, and the flow
rows from the routed encoder. The gm bench measures every code at vfine 0.8, 1.7 and 2.6 V,
which span the residue loop's range that the tuning bench prints (tuning_vfine_low and
tuning_vfine_high).

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | tt, mismatch samples |
|---|---|---|---|---|---|---|---|
| ripple | <= 0.5 | dB | 0.1893 | 0.1712 | 0.1706 | 0.2724 |  |
| ripple_tight | <= 0.25 (stretch) | dB | 0.1893 | 0.1712 | 0.1706 | 0.2724 |  |
| atten | >= 35 | dB | 42.42 | 42.3 | 42.28 | 42.62 |  |
| fc_full | >= 5.6448, <= 6.1152 | MHz | 5.891 | 5.815 | 5.942 | 5.909 |  |
| fc_half | >= 2.8224, <= 3.0576 | MHz | 2.939 | 2.885 | 2.948 | 2.971 |  |
| fc_untrimmed | reported (stretch) | MHz | 5.699 | 4.699 | 4.795 | 7.01 |  |
| snr | >= 50 | dB | 59.07 | 59.57 | 60.67 | 58.19 |  |
| ripple_mismatch | <= 0.5 | dB |  |  |  |  | 0.165 to 0.208 |
| atten_mismatch | >= 35 | dB |  |  |  |  | 42.1 to 42.53 |
| fc_full_mismatch | >= 5.6448, <= 6.1152 | MHz |  |  |  |  | 5.886 to 5.893 |
| fc_half_mismatch | >= 2.8224, <= 3.0576 | MHz |  |  |  |  | 2.934 to 2.941 |
| thd_gm | <= 0.3 | % | 0.1559 | 0.1326 | 0.2051 | 0.1611 |  |
| thd_gm_mismatch | <= 0.3 | % |  |  |  |  | 0.1442 to 0.1843 |
| phase_gm | <= 1.0 | deg | 0.803 | 0.9292 | 0.9111 | 0.6901 |  |
| power | <= 40 | mW | 30.98 |  |  |  |  |
| dg | <= 0.5 (stretch) | % | 1.026 |  |  |  |  |
| dp | <= 0.5 (stretch) | deg | 0.7338 |  |  |  |  |
| function_tt | >= 35 | dB | 45.12 |  |  |  |  |
| function | >= 35 | dB | 45.12 | 56.3 | 44.18 | 41.41 |  |
| pm_inamp | >= 60 | deg | 82.78 | 88.09 | 85.13 | 77.35 |  |
| pm_inamp_cm | >= 45 | deg | 56.23 | 58.46 | 58.42 | 53.65 |  |
| pm_ladder_cm | >= 45 | deg | 78.89 | 80.19 | 80.2 | 77.34 |  |
| pm_residue | >= 45 | deg | 84.61 | 85.78 | 84.55 | 83.44 |  |
| startup | <= 20 | us | 4.31 | 6.674 | 5.802 | 2.33 |  |
| model_fc | <= 2 | % | 0.123 | 0.1498 | 0.2015 | 0.2074 |  |
| logic_bench | <= 0 |  | 0 |  |  |  |  |
| logic_reset | <= 0 |  | 0 |  |  |  |  |
| flow_route | <= 0 |  | 0 |  |  |  |  |
| flow_slack_slow | >= 0 | ns | 0.2726 |  |  |  |  |
| flow_slack_fast | >= 0 | ns | 0.1111 |  |  |  |  |
| edge | <= 0.5 | dB | 0.0599 | 0.0637 | 0.0318 | 0.1562 |  |
| main_settle | <= 18 | us | 11.64 | 14.71 | 14.56 | 8.949 |  |
| tuning_codes | <= 0 |  | 0 | 0 | 0 | 0 |  |
| pm_vbg | >= 45 | deg | 66.73 | 68.64 | 66.86 | 65.04 |  |
| pm_ctat | >= 45 | deg | 81.62 | 83.65 | 80.56 | 80.37 |  |
| pm_vcm | >= 45 | deg | 116 | 116.8 | 116.5 | 115.2 |  |
| gm_rout | >= 400 |  | 1057 | 896.7 | 1143 | 1062 |  |
| gm_rout_mismatch | >= 400 |  |  |  |  |  | 1042 to 1095 |
| phase_gm_mismatch | <= 1.0 | deg |  |  |  |  | 0.7922 to 0.8074 |
| tuning_vfine_low | >= 0.8 | V | 1.29 | 1.325 | 1.39 | 0.9258 |  |
| tuning_vfine_high | <= 2.6 | V | 2.238 | 2.37 | 2.185 | 2.175 |  |
| range_cm_excursion | <= 50 | mV | 17.85 | 13.67 | 14.12 | 22.77 |  |
| range_cm_recovery | <= 2 | us | 0.5038 | 0.2985 | 0.3174 | 0.6511 |  |
| model_gm_phase | >= -0.15, <= 0.15 | deg | -0.01483 | 0.01753 | -0.0007375 | -0.03185 |  |

The drawn transconductor's own configuration gives phase_gm on Magic's extraction alone of 0.755,
0.853, 0.853 and 0.661 degree at tt, ss_hot, ss_cold and ff_cold (limit 1.0 degree), with zero
DRC errors, an LVS match and its planted layout fault caught.

Against the runs of commit f751e3e, the half-range capacitors now double every node total, so
fc_full/fc_half is 2.004 at tt (1.955 before) and fc_half lies within 2 % of 2.94 MHz at every
corner. The full-range capacitors sit on their element values, which moves the untrimmed cutoff
at tt from 5.465 to 5.699 MHz. The main bench's figures at ss_hot and ss_cold changed because
they now describe the settled part, and the gm figures because the bench covers a wider range
of fine levels.

Not met, each with its reason on `signoff/pending`: the stretch rows ripple_tight (0.272 dB at
ff_cold), dg (1.03 %) and dp (0.73 degree), and signoff's own logic check, which does not apply
to this configuration (a 'tool:' row). The main bench costs 30 % of the earlier bench's CPU time
at tt, against the quarter aimed at (`doc/verification_cost.rst`).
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
