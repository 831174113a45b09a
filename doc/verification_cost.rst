Verification cost
=================

The whole-filter benches (filter, main, dgdp and model) now cost a sixth to a third of what they
cost before, and the gm bench about a quarter. Each bench still trims or powers up on its own,
prints the same figures and shares no result with another.

What changed
------------

- ``klu`` is in the sign-off options. The noise run selects Sparse again, since ngspice runs no
  noise analysis under KLU, and so do the long whole-filter transients (supply ramps, range
  edges and the code step), which stopped under KLU with "timestep too small" in amaf_bias
  (``doc/failures.rst``).
- A whole-filter operating point is taken directly wherever vhalf lies more than 20 mV from
  every comparator tap, where it is unique: from scratch at a power-up, and from the last point
  of the same code at the same conditions. A code change is a short transient first. Near a
  threshold, where the state depends on the way there, the power-up and Vcal move transients
  stay as they were. Every direct point is checked against its own taps and code, and one that
  fails to solve or fails the check is made again by the transient (``benches/lib/filter.tcl``).
  At the fast corners the operating point from scratch fails, so there the benches fall back
  to the transients and cost more than at tt.
- At a corner whose supply and temperature are the trim's (tt, and the mismatch samples), the
  trimmed part is measured without a second power-up, and the untrimmed cutoff is the trim's
  first step, Vcal 1.625 V from a power-up.
- Each AC run keeps its own operating point (``.options keepopinfo``) instead of running one
  more, and the half range starts from the full range's point with the range drivers at their
  new levels.
- The model bench takes the ladder's node impedance matrix and the response from one
  S-parameter analysis in each range.
- The dgdp bench steps the video level with ``alter`` in one deck.
- A mismatch sample of the filter bench skips the noise run and the untrimmed point, since its
  rows are ripple, attenuation and the two cutoffs.
- The main bench powers up without signal and then runs the tones from the settled state (case
  T1 of ``doc/design_review.rst``).
- The gm bench runs the phase cell in its AC runs only and the THD cell in its transients only,
  sets the codes with ``alter`` and saves only what its post script reads.
- scipy, which takes about a second of CPU to import, is loaded only by the two helpers that use
  it.

Side by side
------------

Each pair below was run at tt with ``signoff sim signoff/amaf.toml BENCH --corner tt
--samples 0``, the earlier bench (commit c0f8477) and then the present one (the benches of
commit 861724e), one after the other, on an 8-core machine (``nproc`` 8) that was running four
10 ms supply ramp records and two other record runs at the same time (load average 7 to 9).
The CPU time is the user time of the whole command.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU before (s)
     - CPU after (s)
     - Ratio
     - Aim
   * - filter
     - 428.8
     - 69.5
     - 0.16
     - 0.25
   * - main
     - 451.6
     - 134.1
     - 0.30
     - 0.25, not met
   * - dgdp
     - 383.4
     - 61.8
     - 0.16
     - 0.25
   * - model
     - 173.6
     - 36.2
     - 0.21
     - 0.25
   * - gm
     - 103.4
     - 27.9
     - 0.27
     - 0.50

The main bench misses its aim. Its trim costs about 45 s, its power-up to 20 us without signal
51 s and the tone run 32 s, each run alone with ngspice at tt. Three attempts are recorded:

1. The power-up and the tones in two runs, the tones from the power-up's last state held as
   initial conditions (the present bench), against one 15 us run at a 2 ns step before.
2. Looser settings of the power-up: reltol 1e-3 and 3e-4 stopped with "timestep too small" in
   amaf_bias (xbias.vbn), trtol 20 stopped too, and trtol 12 and vntol 1e-5 saved at most 7 %.
3. A coarser tone run: a 4 ns step instead of 2 ns moved reject_db by 5 dB, and a 1.5 us tone
   start instead of 2 us moved it by 0.3 dB, beyond the 0.2 dB allowed.

The power-up is set by the start-up's own events (2243 time points to 19 us at tt), and a
faster start of vcm (case T2) would shorten only the wait after them.

Figures
-------

Because the ladder capacitors were re-centred in the same change (case H1), the figures are
compared with the earlier benches run on the re-centred circuit (commit bb294ed), at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Earlier benches
     - Present benches
     - Allowed difference
   * - ripple_db
     - 0.1896
     - 0.1893
     - 0.01 dB
   * - atten_db
     - 42.423
     - 42.423
     - 0.2 dB
   * - fc_full_mhz
     - 5.8877
     - 5.8911
     - 0.1 %
   * - fc_half_mhz
     - 2.9375
     - 2.9394
     - 0.1 %
   * - fc_untrimmed_mhz
     - 5.6994
     - 5.6994
     - 0.1 %
   * - snr_db
     - 59.062
     - 59.065
     - 0.2 dB
   * - dg_pct
     - 1.0254
     - 1.0263
     - 0.05 %
   * - dp_deg
     - 0.7338
     - 0.7338
     - 0.05 degree
   * - reject_db
     - 45.247
     - 45.122
     - 0.2 dB
   * - edge_db
     - 0.0618
     - 0.0599
     - 0.01 dB
   * - power_mw
     - 30.981
     - 30.985
     - 0.1 %
   * - fc_transistor_full_mhz (model)
     - 5.6994
     - 5.6994
     - 0.1 %
   * - fc_transistor_half_mhz (model)
     - 2.8459
     - 2.8459
     - 0.1 %

The trimmed Vcal moved from 1.6746 to 1.6756 V, because the trim's sweep now has the points of
the corner's sweep, and that moves the cutoffs by 0.06 %. The model's node totals come from an
S-parameter analysis at 5.495 MHz instead of current injection at 5.5 MHz, and the floating C2
reads 2.110 pF instead of 2.112 pF. The gm bench now measures at other fine levels (case G2);
at the earlier levels, on commit 45fe298, Gm Rout moved by 0.09 %, every printed Gm by at most
0.025 %, the phase error by 0.0002 degree and THD by 0.07 % of its value.
