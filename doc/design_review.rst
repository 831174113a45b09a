Design review
=============

The plan's review, made before design, worked concrete cases through it and ran no circuit
simulation (R1 to R9). A second reading of the plan and the specification added cases S1 to S3,
and the first transistor runs and the trim's own tests added D1 and D2. A review that ran the
first cut's netlists at every corner, at crossings and under mismatch added F1 to F12, and the
drawn transconductor added L1, a range change soon after power-up P1, and the keepers' gate line K1. The encoder's views added V1 and V2, and the Verilog-A model M1 and M2. A third review, which ran the extracted filter, added the main bench's record after settling and the slow start (T1, T2), the gm bench's stopped sample and fine levels (G1, G2), the model's level-dependent distortion and its records at the trimmed Vcal (M3, M4), the half range (H1) and the records made again (Q1). Every case is kept below with what covers it now. Benches and
rows are those of ``signoff/amaf.toml``, tests are under ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Split floating second capacitors, held at vcm through a switch, hang 4 to 12 pF from the
       ladder nodes in full range (ripple 1.3 to 6.4 dB), and two series halves give C/4.
     - high
     - Each floating second capacitor has the element's whole value, is switched at both node
       ends by transmission gates, and both plates are parked at vcm in full range
       (``circuits/amaf_ladder.spice``).
     - Rows ripple and fc_half at every corner (filter bench). ``make second-caps`` trims each
       part and compares the full-range response with and without the floating second
       capacitors (record ``doc/second_capacitors.rst``).
   * - R2
     - Comparators with thresholds up to 2.25 V and PMOS inputs stop at 3.0 V and 0 C.
     - high
     - Vcal is halved by an rppd divider, so comparators and the residue loop see 0.25 to 1.25 V.
     - Row tuning_codes (tuning bench), Vcal swept up and down at every corner with each
       transition printed against its threshold.
   * - R3
     - With a PTAT-biased pair and a triode at fixed overdrive, the cutoff falls 3.1 % from 27 to
       70 C at ss.
     - high
     - Constant-gm bias from an rppd, and a residue loop that servoes a replica triode against an
       rppd.
     - Rows fc_full and fc_half at ss_hot and ss_cold. ``make drift`` sweeps the trimmed cutoff
       over 0 to 70 C at six process corners in both ranges (record
       ``doc/temperature_drift.rst``).
   * - R4
     - A start-up figure of zero passed for a core stuck at zero current.
     - high
     - start_us is printed only when both cores reach half their design currents, and an .op
       from a zero-current nodeset must land in the on state.
     - Row startup; planted fault ``no_startup`` must fail it.
   * - R5
     - Three switched branches alone leave code 0 with only the triode, and neighbouring codes
       differ by 20 %.
     - high
     - An always-on branch in parallel, a high bit switches a branch in, and the fine range spans
       1.6 coarse steps (see D2).
     - The gm bench prints Gm at every code, and the filter bench prints the trimmed code and Vcal
       at every corner.
   * - R6
     - Half-range capacitors sized less the node parasitics do not double the parasitics or the
       converter's 2 pF, so fc_half lands 1.9 % high.
     - medium
     - A second capacitor has the element's whole value (C5's 10.54 pF too), plus what its off
       switch hung on the node in full range.
     - Row fc_half at every corner. Row model_fc is not built yet.
   * - R7
     - Gm Rout of 200 gives 0.33 degree of lead at the L4 node and the ripple reaches 0.5 dB.
     - medium
     - Gm Rout at least 400 (see S1), net phase held small.
     - Rows phase_gm, gm_rout, ripple and ripple_mismatch.
   * - R8
     - A main bench at a fixed Vcal with tones at 1 and 10 MHz passed untrimmed or with the
       encoder stuck.
     - medium
     - main trims first, holds Vcal with the tuning interface live, prints the code, and uses
       tones at 1, 5.0 and 8 MHz.
     - Rows function_tt, function and edge. The stuck-encoder fault is aimed at the shorter
       tuning bench (row tuning_codes).
   * - R9
     - Bench CPU times were underestimated.
     - medium
     - CI budget restated, faults aimed at short benches.
     - CI wall time is printed at the end of ``.ci/run``.
   * - S1
     - An uncascoded NMOS pair reaches Gm Rout of only about 50.
     - high
     - NMOS cascodes between the pair and the outputs, their gate set by a replica of the pair's
       source level plus one diode drop. Headroom was rechecked at ss, 3.0 V.
     - Row gm_rout (gm bench, worst code), rows phase_gm and ripple.
   * - S2
     - The trim cannot see a part's own thresholds and may stop inside a hysteresis window when
       VBG is off by 2 %.
     - high
     - The trim locates the part's own threshold edges from the cutoff steps in an upward and a
       downward sweep and keeps 30 mV from those.
     - ``tests/trim.test`` with every threshold shifted by 2 %; rows fc_full and fc_half.
   * - S3
     - A Tian probe in one cell's CMFB loop at a node with two cells reads 71 degrees where the
       node's real margin is 32.
     - high
     - The CMFB sense inputs are ports of amaf_gm (senp, senn). The bench opens both sense lines
       of one cell loaded with its own 5.06 pF share, which equals opening both cells of the L4
       node together.
     - Row pm_ladder_cm (stability bench), full and half range.
   * - D1
     - Cc across the degeneration adds lead, and the cell has no lag at 5.5 MHz for it to cancel.
       The source-node capacitance and the finite Rout already give 0.1 to 0.7 degree of lead.
     - medium
     - Cc is kept at the smallest MIM (2 um by 2 um) so that it only trims the zero above the
       band, and the source nodes are kept light.
     - Row phase_gm at every code, fine level and corner.
   * - D2
     - A residue span of 1.3 coarse steps leaves a gap of 0.12 step between neighbouring codes
       once the trim keeps 30 mV of Vcal from each threshold and the 20 mV hysteresis is allowed
       for, so some parts have no usable Vcal at all.
     - high
     - The residue loop spans 1.6 steps, from 0.05 to 1.65 units of the G branch over each
       125 mV segment of vhalf.
     - ``tests/trim.test``, whose part model has the 1.6 span and whose sweep of 75 parts must
       trim each within 0.4 % with 30 mV of clearance.
   * - F1
     - The gm bench returned its THD loads to the bias's vcm, a high-impedance node, so the cell's
       CMFB reference followed the load current (vcm 1.27 to 2.54 V over corners and samples) and
       thd_gm read 0.41 % at ss_hot and 8.1 % in one mismatch sample.
     - high
     - The loads return to a bench-side copy of vcm that draws no current.
     - Rows thd_gm and thd_gm_mismatch (gm bench), 0.12 to 0.19 % at the four corners and 0.12 to
       0.20 % over the samples at each corner.
   * - F2
     - Gm Rout fell to 243 to 350 hot, at ss_hot and at the fast and slow corners with the other
       passives at 3.0 V and 70 C, because the cascodes (80/0.5 and 40/0.5) lost their Vds margin.
     - high
     - Both cascodes are 160/1 with 16 fingers, which halves their Vdsat and gds.
     - Row gm_rout at the four corners (918 to 1160) and ``make crossings`` (635 at ff, 3.0 V,
       70 C with bcs passives).
   * - F3
     - THD had little margin at some codes and fine levels, and DG and DP come from the ladder's
       transconductors.
     - medium
     - The cascode change of F2 keeps the pair's drains still. THD is 0.19 % or less at every
       code and fine level (0.3 % limit). DG and DP stay stretch rows, printed by the dgdp bench.
     - Rows thd_gm, thd_gm_mismatch, and the stretch rows dg and dp.
   * - F4
     - No filter figure under mismatch: the trim's nodesets came from a settle of the bias and
       the tuning interface in a deck of their own, which drew other mismatch than the whole
       filter, so a DC point near a comparator's window was asked of the wrong part.
     - high
     - Every state comes from the whole deck. A new condition starts from a power-up with Vcal
       held, a transient moves Vcal to each new point, and the operating point from that settled
       state must hold its code.
     - Rows ripple_mismatch, atten_mismatch, fc_full_mismatch and fc_half_mismatch (filter
       bench, 8 samples at tt, every sample measured and met).
   * - F5
     - One trim took 45 whole-filter runs (13 minutes at tt), and CI took 51 minutes.
     - high
     - Each bench trims on its own in 5 to 7 measurements: a code from segment middles, a secant
       on the fine level, one clearance probe from each side, and a bisection only where both
       neighbouring codes are blocked.
     - ``tests/trim.test`` (parts with VBG 2 % off, a bisected threshold with 50 mV of
       hysteresis, a 75-part sweep); wall and CPU time printed by ``.ci/run``.
   * - F6
     - A range edge threw the output common mode to 0.82 and 1.78 V for up to 3.4 us, because the
       bottom plates of the half-range capacitors had no DC path in full range and the parking
       switches dumped charge into the high-impedance vcm.
     - high
     - Each bottom plate has a keeper to vss (18 nA), and vcm is driven by a follower with 20 pF
       in amaf_bias. After a power-up in full range the keepers need about 1 ms before the first
       range change (0.83 V for 0.39 us at tt before then), which the datasheet must state.
     - Rows range_cm_excursion and range_cm_recovery (range bench) at every corner, helpers
       ``settling`` and ``edge_settling`` in ``tests/test_measure.py``.
   * - F7
     - Whole-filter supply ramps of 1 ms and 10 ms stopped in ngspice with "timestep too small" in
       amaf_bias.
     - medium
     - Numerical, not a fast event: the named node stood still at the stop, and the stop moved or
       went away with the step, order, gmin or method. The ramp bench integrates with backward
       Euler on the Sparse solver (the 10 ms ramp stopped under KLU at ss_cold), and every
       simulation carries rshunt=1e12.
     - ``make ramps`` (record ``doc/startup_ramps.rst``): the 1 us, 1 ms and 10 ms ramps reach
       code 4 at every corner with vbg as after the short ramps, and after the 10 ms ramp the
       output common mode sits at 1.5928 to 1.6313 V, settled before the supply reached its
       final value. Row startup stays on the short bench.
   * - F8
     - ``make filter-tt`` stopped on a fresh machine for want of scipy.
     - medium
     - The Makefile builds its own venv with numpy, scipy and pytest before any target that
       needs them.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - F9
     - The vbg follower and the CTAT copy in amaf_bias are loops whose margins no bench printed,
       and F6 added a third (the vcm follower).
     - medium
     - Each loop has a 0 V probe inside amaf_bias, driven only by the stability bench's instance
       parameters.
     - Rows pm_vbg, pm_ctat and pm_vcm (stability bench) at every corner,
       ``tests/test_stability_post.py``.
   * - F10
     - The first cut was run only at the locked corners.
     - medium
     - Each block's shortest bench is run at six crossings outside them.
     - ``make crossings`` (record ``doc/corner_crossings.rst``).
   * - F11
     - The trimmed cutoff's drift over temperature was not shown, and the half range was seen to
       drift further than the full one (-2.6 % against -1.6 % at ff, wcs, 70 C, 3.6 V).
     - medium
     - None beyond R3's. The record shows -1.24 to -1.49 % from 27 to 70 C in full range and
       -1.23 to -1.36 % in half range, beyond the 1.0 % that R3 allotted to temperature, while
       rows fc_full and fc_half still hold at ss_hot (5.815 and 2.885 MHz).
     - ``make drift`` (record ``doc/temperature_drift.rst``), helper ``drift_pct`` in
       ``tests/test_drift.py``.
   * - F12
     - R1's run with and without the floating second capacitors was not built.
     - medium
     - None beyond R1's.
     - ``make second-caps`` (record ``doc/second_capacitors.rst``).
   * - L1
     - Once drawn, wiring on the source nodes and on the open branch ends of the degeneration
       added 2.0 to 2.5 degree of lead to the integrator in the first drawn cut.
     - high
     - The switches sit beside the resistor array on its own tracks, and sa and sb are kept apart
       and short (``layout/amaf_gm.tcl``).
     - Row phase_gm of ``signoff/amaf_gm.toml`` on the extracted cell, 0.66 to 0.85 degree at the
       four corners.
   * - P1
     - After a power-up in full range the bottom plates of the half-range capacitors float up
       with the ladder nodes, and a range change within about 1 ms dipped the output common mode
       to 0.83 V for 0.39 us at tt (2 ms after power-up: 37.9 mV at ss_cold).
     - low
     - The keepers stay at 18 nA, since a faster keeper costs phase in every run; the datasheet
       asks for 5 ms between power-up and the first range change.
     - ``make range-powerup`` (record ``doc/range_powerup.rst``): 6.6 to 8.5 mV and under
       0.012 us at the four corners with the edge 5 ms after power-up.
   * - K1
     - The bottom-plate keepers had their gates on the cells' bias diodes. Their gate
       capacitance passed the plates' signal (19 mV per volt of input at 4.43 MHz) into every
       sink, which with the video level gave dg 4.91 % and dp 1.24 degree at tt and raised the
       ripple from 0.18 to 0.27 dB.
     - high
     - The keepers share a gate line kb, fed from the first cell's diode through 200 kohm and
       held by 2 pF (``circuits/amaf_ladder.spice``).
     - Rows dg, dp, ripple and ripple_tight (dgdp and filter benches).
   * - V1
     - The static CMOS encoder passes through other codes, 000 among them, for 1 to 3 ns at each
       thermometer step (power-up and every trim step), so for that moment every transconductor
       could take code 0.
     - medium
     - The code lines reach the degeneration switches through 100 kohm of rppd into 1 pF of
       cap_cmim (about 140 ns), so such an excursion moves a gate by under 3 % of the supply
       (``circuits/amaf_tune.spice``).
     - ``make code-step`` (record ``doc/code_step.rst``): at tt the encoder's own outputs showed
       codes 7, 5 and 4 for under 0.1 ns while the gate lines crossed over smoothly in about
       150 ns. The output moved by 0.83 to 1.62 mV on a 44 mV tone at the four corners and
       settled within 1 % in 0.60 to 1.11 us; at tt, with the step at 14 us, it moved by
       1.16 mV against 1.21 mV before the low-pass.
   * - V2
     - The RTL of the encoder must have the transistor encoder's function on all 128 input
       words, bubbles included, and signoff's own logic check returns N/A for a configuration
       without Liberty.
     - medium
     - ``rtl/amaf_enc.sv``. The rtl bench takes the transistor encoder's table from ngspice at
       tt, failing any output farther than 10 % of the supply from a rail, and runs it against
       the RTL in Icarus. The N/A of signoff's logic check is a 'tool:' row on the pending list.
     - Rows logic_bench and logic_reset (rtl bench); planted fault rtl_wrong_index.
   * - M1
     - A model built from the drawn capacitors alone is about 5 % fast, because each capacitor
       is drawn at its element value less the cells', switches' and wiring's share of the node.
     - high
     - The model bench takes the impedance matrix of the ladder's five node pairs in the whole
       transistor filter from one S-parameter analysis in each range, and every node's total
       from its inverse (``benches/lib/model.tcl``). The floating C2 and C4 come back at their
       drawn values.
     - Row model_fc (model bench) at every corner.
   * - M2
     - OpenVAF compiles cross, timer, transition, idtmod and absdelay and gets them wrong, and a
       fitted Gm(s) pole in the right half-plane stops the model.
     - medium
     - ``model/amaf.va`` blends the range input smoothly and holds the tuning map as a static
       function; the pole-zero fit keeps the pole in the left half-plane and stops at 30 MHz
       (``scripts/model_fit.py``).
     - ``tests/test_model_fit.py``; row model_fc; planted fault gm_cc_size on row model_gm_phase.
   * - T1
     - The main bench read its tones 11 to 15 us after a 1 us supply ramp, while the part was
       still starting. At ss_cold the input amplifier's outputs sat at 0.01 V until about 12 us
       and vcm rose from 1.498 to 1.592 V across the record, so start-up products at 6, 2, 3 and
       4 MHz of -20 to -26 dBc set edge_db (0.444 dB) and reject_db (36.53 dB).
     - high
     - The power-up runs without signal to 20 us. The bench prints the time after the ramp until
       the output common mode stays within 5 mV of its mean over the last 1 us, and fails if the
       part has not settled by 19 us. The tones start from the power-up's last state, held as
       initial conditions, and one period of 1 MHz is read 2 us later (``benches/main.tcl``,
       helper ``powerup`` of ``scripts/amaf_measure.py``).
     - Row main_settle (at most 18 us) with rows function, function_tt and edge (main bench) at
       every corner; ``tests/test_powerup.py``. On commit 8699e12 the main bench at tt, ss_hot,
       ss_cold and ff_cold gave settle_us of 11.64, 14.71, 14.56 and 8.95 us, edge_db of
       0.0594, 0.0645, 0.0323 and 0.1561 dB and reject_db of 45.36, 56.77, 44.35 and 41.60 dB.
   * - T2
     - After a 1 us ramp the whole filter settles much later than the bias cores' currents. At
       ss_cold the startup row's currents settle in 5.8 us, but the output common mode needs
       about 15 us and the input amplifier stays near 0.01 V until about 12 us.
     - medium
     - None in the circuit yet. Transients at ss_cold with Vcal held at 1.625 V, of the whole
       filter and of amaf_bias alone on the startup bench's loads, show nearly the same vcm
       (0.49 and 0.45 V at 7 us, 1.50 and 1.49 V at 11 us, 1.592 V at 15 us, and within 5 mV
       14.7 us after the ramp in the bias alone), so the pace is
       set inside amaf_bias, where the startup row does not look. Until the vcm follower's pair
       conducts (vcmr near 0.75 V, 7.5 us), vcm charges only through the 100 kohm start-up
       resistor, and the reference current charges the 20 pF on vcm and the 2 pF on vcmr
       together. vcmr then settles as a 385 kohm and 2 pF node with a time constant near
       1.5 us. On copies of amaf_bias alone, vcm was within 5 mV 12.2 us after the ramp with
       the 20 pF halved, 11.2 us with the 2 pF cut to 0.04 pF and 10.5 us with both, where vbg's
       own tail (time constant near 1.7 us) takes over. The input amplifier's bias cascode has its gate on vcm, so the
       amplifier starts only near 8 us, and its common-mode integrator then slews from 0 V for
       about 3.5 us with both outputs near vss. A start-up current that charges the 20 pF until
       the follower's pair conducts, less capacitance on vcmr, and a cascode gate for the input
       amplifier taken from the bias core would each shorten the start. The 20 pF is also the
       dominant pole of the vcm loop and the reservoir for the range switches' charge, so such a
       change needs the stability and range benches again.
     - Row main_settle (main bench) at every corner. The transients were run with ngspice
       alone on decks built from the netlists of commit 84a3376 and are not committed.
   * - G1
     - Sample 10 (seed 11) of a 30-sample gm run at tt stopped at the first step of two
       transients with "timestep too small". Under KLU every operating point of the gm bench
       failed and left the phase cell at a rail (phase_err_deg 24.7 and gm_rout 2.2e-7 at tt).
     - high
     - Numerical, in the bench. Every transient carried the phase cell's DC network (1 F and
       1 GH), which no transient figure reads. The AC runs hold the phase cell alone, its DC loop
       closed through a buffer and a low-pass, and the transients hold the THD cell alone
       (``benches/gm.sp``).
     - ``make gm-samples`` (record ``doc/gm_samples.rst``): all 30 samples ran, with THD 0.140 to
       0.184 %, phase error 0.790 to 0.820 degree and Gm Rout 1021 to 1095. Rows
       thd_gm_mismatch, phase_gm_mismatch and gm_rout_mismatch (8 samples), helper tests in
       ``tests/test_gm_post.py``.
   * - G2
     - The gm bench measured vfine 1.5, 1.9 and 2.3 V only, while over the Vcal that the trim
       can leave the residue loop sets vfine from 0.93 V (ff_cold) to 2.51 V (ss, 3.0 V, 70 C,
       bcs passives).
     - medium
     - The tuning bench prints the lowest and highest vfine over that Vcal, with Vcal held at
       each end of its range until vfine settles, and the gm bench runs at 0.8, 1.7 and 2.6 V.
     - Rows tuning_vfine_low and tuning_vfine_high (tuning bench, every corner) hold the range
       within 0.8 to 2.6 V. Rows thd_gm, phase_gm and gm_rout at the new levels, 0.133 to
       0.205 %, 0.690 to 0.929 degree and 897 to 1143 at the four corners.
   * - M3
     - The model's THD was optimistic against the trimmed transistor filter at tt, 1 Vpp at 1 MHz:
       0.065 % about vref in the records of f751e3e against 0.099 %, and the filter's H2 grows
       with the video level (0.154 % about vref + 0.15 V). The cells lacked their fifth-order
       term, and the input amplifier's H2 is not in the model.
     - medium
     - The model's cells act on v - a3 v^3 - a5 v^5, with a5 fitted from the extracted cell's DC
       sweep at the corner, which the model bench already ran, so no simulation is added. The
       level-dependent H2 comes from these odd-order terms at the offset that the video level
       puts on every ladder node (bench thd_levels, Verilog-A model, section Distortion against
       the video level). The input amplifier's H2 stays out of the model, which reads about 20 %
       low about vref at tt.
     - ``tests/test_model_fit.py`` (fit_odd, worst_signed_error). ``make model-records`` (record
       Model records): thd_error_0v_pct and thd_error_0p15v_pct within 30 % at tt, beside
       dg_model_pct. Bench thd_levels of ``signoff/offci/amaf_offci.toml`` at tt.
   * - M4
     - The model records ran at Vcal 1.625 V, where the slow corners' cutoff is near 4.5 MHz, so
       their group-delay spread (360 to 366 ns in full range) held the band edge.
     - medium
     - ``benches/model_records.tcl`` trims each part at 3.3 V and 27 C first and takes the
       model's parameters at the trimmed Vcal.
     - ``make model-records`` (record Model records): vcal_v, fc_trim_mhz, fc_transistor_full_mhz
       and fc_model_full_mhz at every corner, with the group delay at the trimmed cutoff.
   * - H1
     - Half range sat 2.4 % high: fc_full/fc_half was 1.955 at tt (5.884 and 3.010 MHz) and
       fc_half 3.040 MHz at ff_cold, 0.6 % from its limit. The model bench's node totals at tt
       showed why. Each half-range capacitor added its element value plus what its off switch
       hung on the node, while the full-range totals sat 3 to 7 % above their element values
       (C1 14.28 pF against 13.40 pF, L4 10.86 against 10.12 pF), and C2 and C4 sat on theirs.
     - medium
     - Every full-range capacitor is drawn at its element value less the node's measured
       parasitics, and every half-range capacitor adds the node's whole total
       (``circuits/amaf_ladder.spice``). The model bench at tt on commit bb294ed then gave full
       totals within 0.05 % of the element values, half-range totals 2.000 to 2.0003 times
       the full ones, and transistor cutoffs of 5.6994 and 2.8459 MHz at Vcal 1.625 V. The
       untrimmed cutoff at tt rose from 5.465 to 5.699 MHz, nearer the trim's target.
     - Rows fc_full, fc_half and their mismatch rows (filter bench), row model_fc. The filter
       bench at tt gave 5.8911 and 2.9394 MHz (ratio 2.004) on commit c621ea5.
   * - Q1
     - Records older than the circuit: ``doc/corner_crossings.rst`` had been made on commit
       2c20d92, before the keepers got their own gate line, and the 10 ms supply ramp's output
       common mode had no valid figure.
     - medium
     - Every record outside CI was made again on the ladder capacitors of case H1, which no
       later commit changed: the corner crossings, the drift, the second capacitors, the code
       step and the range change after power-up on commit 75174d1, the model records on
       commit f677f62, the gm bench's 30 samples on commit 678aa2a, and the supply ramps on
       commits 84a3376 and fd250dc, where every corner's 10 ms ramp now has its common mode.
     - The records in ``doc/``, each naming the run and commit that made it.
