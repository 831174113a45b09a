Amaf datasheet
==============

Amaf is a fifth-order elliptic gm-C anti-aliasing filter for video, built on IHP SG13G2 from
sg13_hv devices, rppd resistors and cap_cmim capacitors. It passes video to 5.0 MHz, has its
-3 dB point at 5.88 MHz and rejects at least 35 dB from 8 MHz, so a 13.5 MS/s converter can
sample its output without oversampling. The range pin halves the bandwidth to 2.94 MHz.

The input amplifier (amaf_inamp) turns the single-ended video into a differential signal at
0.6 of its level. A doubly terminated ladder of eleven identical transconductors (amaf_gm) and
cap_cmim integrates it, and its last node drives the converter's 2 pF per side. Each
transconductor is a source-degenerated pair whose degeneration holds three binary-weighted rppd
branches, switched by the code c2 c1 c0, and a triode device driven by the fine level vfine. A
capacitor across the degeneration puts a zero on the cell's parasitic pole, and every cell has
its own common-mode feedback. The tuning interface (amaf_tune) halves Vcal, compares it with
seven thresholds scaled from the bandgap and encodes the thermometer (amaf_enc). A residue loop
(amaf_resid) then sets vfine so that the triode tracks the rest of the degeneration. The bias
(amaf_bias) holds a constant-gm core for the currents and a bandgap for vbg and the 1.6 V
common mode vcm, each with its own start-up.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V, 0 V
   * - vin
     - input
     - video, 1 Vpp around vref, from a 75 ohm source
   * - vref
     - input
     - video reference level, 0.5 V nominal, from a 75 ohm source
   * - vcal
     - input
     - tuning voltage, 0.5 to 2.5 V, held after the trim; a higher Vcal gives a higher cutoff
   * - range
     - input
     - low for full bandwidth (5.88 MHz), high for half bandwidth (2.94 MHz)
   * - outp, outn
     - output
     - differential output at a common mode of 1.6 V, into 2 pF per side

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - 0 to 70 C
   * - Input
     - 1 Vpp from 75 ohm, 0.3 Vpp differential at the output
   * - Load
     - 2 pF on each output (the converter's sampling capacitance)
   * - Trim
     - once, at 3.3 V and 27 C, then Vcal held over supply and temperature
   * - Range changes
     - any time from 5 ms after power-up

After a power-up in full range the bottom plates of the half-range capacitors reach vss through
their keepers, which takes about 1 ms at tt and about 2.5 ms at ss_cold. A range change earlier
than that moves the output common mode further than in normal operation (to about 0.83 V for
0.4 us at tt within the first millisecond, in a run of the range deck with the range pin low
from power-up, outside signoff, before the keepers got their own gate line). With the first range change 5 ms after power-up the
common mode moves by 6.6 to 8.5 mV and is back within 5 mV in under 0.012 us at the four corners
(``doc/range_powerup.rst``, from ``make range-powerup``).

Results
-------

Every row of the specification and of the project is printed below with its limit, its worst
value over the corners (tt, ss_hot, ss_cold, ff_cold and, where the row asks for it, eight
mismatch samples at tt), where that value occurred and the margin to the limit. The last column
says what was simulated. amaf_gm is drawn, so every transistor figure uses its Magic
extraction, and the other blocks are schematics with estimated wire loads.

.. include:: datasheet_results.rst

The filter, main and dgdp rows use parts trimmed at 3.3 V and 27 C and measured at the corner
with Vcal held. The main rows read the part once its output common mode has settled after the
supply ramp, 8.9 to 14.7 us after it (row main_settle). The model rows use a fixed Vcal of
1.625 V (see Model). Untrimmed, at Vcal = 1.625 V, the cutoff spreads from 4.70 MHz (ss_hot) to
7.01 MHz (ff_cold). After the trim it lies between 5.82 and 5.94 MHz in full range and between
2.89 and 2.97 MHz in half range at the four corners, and between 5.886 and 5.893 MHz over the
eight mismatch samples.

The stretch rows are not all met. Ripple is within 0.25 dB at three corners and 0.272 dB at
ff_cold. Differential gain is 1.03 % and differential phase 0.73 degree at tt, against 0.5 each.
The model with the transconductor's third- and fifth-order terms gives 0.92 % and 0.58 degree
at the trimmed Vcal (``doc/model.rst``), so the cells' odd-order terms, which the video level's
offset on every ladder node turns into even-order distortion, make up most of both.

.. image:: datasheet_response.png

.. image:: datasheet_passband.png

Tuning and trim
---------------

The cutoff is set once per part through Vcal. The trim procedure (``scripts/trim.tcl``) takes a
measurement callback, which sets Vcal and returns the gain at a list of frequencies, so the same
procedure drives ngspice here and bench instruments on silicon. It finds the -3 dB point at
each step against the 100 kHz gain and proceeds as follows:

- the code is chosen from the cutoff at segment middles, starting from the middle of code 4
  and stepping by the cutoff error over one code's step, until a middle lies within 0.3 of a
  step of the target or two neighbours bracket it;
- the Vcal inside that code is solved on a line through the measured points, and a probe
  30 mV beyond each comparator's trip point tells from its cutoff whether the part's own
  threshold leaves that much clearance, so that hysteresis, supply and temperature cannot change
  the trimmed code;
- where the code's window ends short of the target, the neighbouring code is solved too and the
  nearer result is kept;
- a trim took 5 to 9 measurements in the sign-off run, and it prints one line a step (Vcal,
  code, fine level, cutoff).

.. image:: datasheet_tuning.png

The calibration curve above comes from the Verilog-A model through its tuning map (the
comparator thresholds, each code's Gm from the extracted cell and a residue span of 1.6 code
steps), with Vcal swept over the whole pin range at each corner. The shaded band is the
specification's window of 5.88 MHz within 4 %. Every corner reaches it inside the pin range,
the slow corners near the top of it. The transistor trims of the sign-off run chose Vcal
1.676 V at tt (code 4), 2.195 V at ss_hot and ss_cold (code 6) and 1.197 V at ff_cold (code 2).

Each code selects a set of degeneration branches. The code lines reach the switch gates
through a 100 kohm and 1 pF low-pass (about 140 ns). The static CMOS encoder passes through
other codes, 000 among them, for 1 to 3 ns at a thermometer step, and the low-pass keeps such an
excursion below 3 % of the supply at the gates. A code step in a running filter (Vcal from 1.45 to 1.55 V, code 3 to 4, with a 1 MHz tone of
about 44 mV at the output) moves the output by 0.83 to 1.62 mV while the residue loop settles,
and the output is back within 1 % of the tone in 0.60 to 1.11 us at the four corners
(``doc/code_step.rst``, from ``make code-step``).

Linearity and group delay
-------------------------

The transconductor alone meets thd_gm at 0.6 Vpp differential at every corner, code and fine
level (results table). The filter's own THD against input level comes from the Verilog-A model,
whose third- and fifth-order coefficients a3 and a5 are fitted to the extracted cell at each
corner, at each corner's trimmed Vcal (records in ``doc/model_records.rst``, from
``make model-records``). The crosses are the transistor filter at 1 Vpp from the same records.

.. image:: datasheet_thd.png

The video level puts a differential offset on every ladder node, and the cells' odd-order terms
turn it into second harmonic, so the distortion grows with the level. At 1 Vpp the model reads
14 to 29 % below the transistor filter about vref, because it leaves out the input amplifier's
own second harmonic, and 3 to 15 % above it about vref + 0.15 V. The figures below are the
model's, and the THD at 1 Vpp is given for both, from ``make model-records`` on commit f677f62.
The group delay is taken at 100 kHz, and its spread over the passband to 5 MHz in full range and
to 2.5 MHz in half range.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD, 0.5 Vpp, model (%)
     - THD, 1 Vpp, model (%)
     - THD, 1 Vpp, transistors (%)
     - Delay, full (ns)
     - Spread, full (ns)
     - Delay, half (ns)
     - Spread, half (ns)
   * - tt
     - 0.018
     - 0.079
     - 0.099
     - 84
     - 102
     - 168
     - 207
   * - ss_hot
     - 0.021
     - 0.089
     - 0.104
     - 85
     - 117
     - 171
     - 246
   * - ss_cold
     - 0.030
     - 0.131
     - 0.159
     - 83
     - 97
     - 167
     - 204
   * - ff_cold
     - 0.015
     - 0.065
     - 0.091
     - 84
     - 96
     - 166
     - 187

Half range
----------

In half range a second capacitor of the element's whole value is switched onto every ladder
node. Grounded capacitors are switched at their bottom plates, and the floating ones (C2 and
C4) at both ends, with their plates parked at vcm in full range. A range change while running
moves the output common mode by at most the excursion in the results table, and it recovers
within the recovery time there.

Model
-----

The Verilog-A model (``model/amaf.va``, compiled by OpenVAF) writes the ladder's state
equations with each cell's Gm(s) = gm (1 + s/wz)/(1 + s/wp) acting on v - a3 v^3 - a5 v^5, and
each node's capacitance as the transistor filter has it, parasitics included. The model bench
takes gm, the zero and pole, a3, a5 and the output conductance from the extracted amaf_gm at
the code and fine level of Vcal = 1.625 V, and the node capacitances from one S-parameter
analysis of the whole transistor filter in each range. It then compares the model's cutoff with the transistor filter's at that Vcal, without a
trim. Row model_fc holds the worse of the two ranges.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Where
     - What it is used for
   * - Schematics
     - ``circuits/``
     - every block, one SPICE subcircuit a file
   * - Layout
     - ``layout/amaf_gm.tcl``
     - amaf_gm drawn in Magic from the kit's generators; DRC, LVS and extraction
   * - Verilog-A model
     - ``model/amaf.va``
     - the ladder's state equations with each cell's Gm(s) and third- and fifth-order terms,
       parameters from the extracted amaf_gm at each corner; long records
   * - RTL
     - ``rtl/amaf_enc.sv``
     - the encoder's function, checked against the transistor encoder on all 128 words
   * - Flow
     - ``flow/``
     - the encoder through the kit's OpenROAD flow at the slow and fast corners

.. image:: amaf_gm_layout.png
