Verilog-A model
===============

model/amaf.va describes the whole filter for OpenVAF, and ``make model`` compiles it into
build/model/amaf.osdi, which the [spice] osdi key of signoff/amaf.toml loads into every ngspice
run. The model writes the ladder's state equations for one side of each node (n1, l2, n3, l4 and
out). Each of the eleven cells of the ladder drives its node with
gm (1 + s/wz)/(1 + s/wp) acting on v - a3 v^3 - a5 v^5, where v is the cell's differential
input. Each cell has an internal node for its zero and pole. The terminations (g1 and g10) are
cells whose outputs return to their own inputs, as in the transistor ladder.

The input amplifier is an ideal gain of 0.6 from vin - vref to the ladder's input, and the outputs
are ideal sources at vcm plus and minus the out node. The converter's 2 pF per side therefore
counts in c5, and a load on outp and outn does not change the response.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - vin, vref
     - video input and its reference, no input current
   * - vcal
     - tuning voltage, read through the tuning map
   * - range
     - half range when above vdd/2, blended over range_width
   * - outp, outn
     - differential output at vcm
   * - vdd, vss
     - range threshold and reference

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - gm
     - 200 uS
     - one side's output current per differential input volt, at vcal_ref
   * - fz, fp
     - 1e12 Hz
     - zero and pole of Gm(s), fz negative for a zero in the right half-plane
   * - a3
     - 0
     - third-order coefficient, per V\ :sup:`2` of differential input
   * - a5
     - 0
     - fifth-order coefficient, per V\ :sup:`4` of differential input
   * - go
     - 0.5 uS
     - output conductance of one side of one cell
   * - c1, cl2, c3, cl4, c5
     - element values
     - grounded capacitance of one side of each node in full range, all parasitics included
   * - c2, c4
     - element values
     - floating capacitors, n1 to n3 and n3 to out
   * - c1_add to c5_add
     - element values
     - capacitance that half range adds to each
   * - gain, vcm
     - 0.6, 1.6 V
     - input amplifier gain and output common mode
   * - vcal_ref
     - 1.625 V
     - Vcal at which gm holds
   * - tune_step1 to tune_step7
     - 0.066
     - step of log Gm into each code from the one below
   * - tune_span
     - 1.6
     - span of the residue over one segment, in steps of the code above

The tuning map halves Vcal and counts the seven comparator thresholds at 0.375 + 0.125 k V of
vhalf with smooth steps, so the code and the residue from the segment's bottom are continuous
functions of Vcal. Since the residue spans more than one step, the cutoff falls back by part of a
step where Vcal crosses a threshold. Nothing in the model uses cross, timer, transition, idtmod or absdelay, which
OpenVAF compiles but evaluates wrongly.

Parameters at a corner
----------------------

The model bench (benches/model.tcl) takes every parameter from transistor runs at the corner,
with Vcal held at 1.625 V:

- gm, fz, fp and go from AC runs of the extracted amaf_gm at the filter's code and fine level,
  biased by amaf_bias, with its outputs held at a copy of vcm. The zero and pole are fitted up to
  30 MHz.
- a3 and a5 from a DC sweep of the same cell, fitted over 0.3 V each side of zero with a
  fifth-order polynomial whose even terms are dropped. The sweep was already part of the cell
  run, so a5 costs no simulation.
- The node capacitances from the whole transistor filter in each range. A differential AC
  current into each node pair in turn gives the impedance matrix of the five nodes at 5.5 MHz,
  and its inverse holds every capacitance on them: the drawn cap_cmim at the corner, the cells'
  inputs and outputs, the range switches and keepers, and the wiring estimates.

The model's cutoff is then compared with the transistor filter's in both ranges (row model_fc).

The model records (``make model-records``) trim each part at 3.3 V and 27 C first and then take
every parameter as above with Vcal held at the trimmed value, so that the group delay and the
distortion are those of a part tuned to 5.88 MHz.

Distortion against the video level
----------------------------------

The ladder passes DC at half gain, so the video level puts a differential offset on every ladder
node (45 mV for vin 0.15 V above vref) and 0.6 times the level on the input cell. A cell whose
transfer is odd about zero has an even part about that offset, so the filter's H2 grows with
the level. The model's THD must agree with the transistor filter's within 30 % at tt for 1 Vpp
at 1 MHz, both about vref and about vref + 0.15 V (the records' thd_error figures).

We took the harmonics of the trimmed transistor filter at tt at the ladder's input (the input
amplifier's outputs) and at every ladder node with bench thd_levels
(``signoff sim signoff/offci/amaf_offci.toml thd_levels --corner tt`` on commit 6f071d4, Vcal
1.6746 V, code 4, 623 s of CPU):

.. list-table::
   :header-rows: 1

   * - Node
     - H2 about vref (dBc)
     - H3 about vref (dBc)
     - H2 about vref + 0.15 V (dBc)
     - H3 about vref + 0.15 V (dBc)
   * - ladder input
     - -66.5
     - -77.1
     - -70.0
     - -82.1
   * - n1
     - -68.3
     - -62.7
     - -59.7
     - -62.2
   * - l2
     - -66.2
     - -60.0
     - -58.2
     - -59.5
   * - n3
     - -67.4
     - -62.2
     - -58.8
     - -61.7
   * - l4
     - -66.4
     - -59.9
     - -58.1
     - -59.3
   * - out
     - -66.9
     - -61.1
     - -58.2
     - -60.6

What these runs show:

- The H2 that grows with the level arises in the ladder. The input amplifier's own H2 falls
  with the level.
- The extracted cell's static transfer needs no output-side term. A DC sweep of the cell at the
  same code and fine level, with its outputs held at seven differential levels from -0.3 to
  0.3 V, kept its second-order coefficient within 3e-4 per V of its first-order one and moved
  its a3 by 0.2 % (ngspice alone on the netlists of that run, as were the input amplifier runs
  below).
- The model already turns its cubic into H2 at the offset. It lacked the cell's fifth-order
  term, a5 = 0.040 per V\ :sup:`4` beside a3 = 0.036 per V\ :sup:`2` at tt, both compressive,
  while the input cell swings from -0.21 to 0.39 V at 1 Vpp about vref + 0.15 V. With a5 the
  model's H2 there is -56.8 dBc and its H3 about vref -62.1 dBc, against -58.6 and -63.1 dBc in
  runs with a5 set to zero.
  The ladder alone gives about -56.6 dBc there, taking the input amplifier's share out of the
  output's H2 as a phasor (its share about vref, scaled by the amplifier's own H2 at each level).
- The input amplifier's H2 at 1 MHz has a larger part in quadrature with its fundamental than in
  phase, and is 6 dB above what its DC transfer gives (-72.9 dBc from a DC sweep of amaf_inamp
  with its bias, the same amplifier giving -66.5 dBc in a transient of its own), so it comes
  from the amplifier's loop at 1 MHz and not from a static curve. The model's input amplifier
  is an ideal gain and leaves it out. About vref it is the whole of the filter's H2, so the
  model reads low there (about 20 % at tt). About vref + 0.15 V it is opposite in sign to the
  ladder's H2, so the model reads a little high.

The same odd-order terms give most of the differential gain. The dgdp bench on the transistors
gave 1.03 % and 0.73 degree at tt (``signoff sim signoff/amaf.toml dgdp --corner tt`` on commit
fcc4946, Vcal 1.6746 V). The model at that Vcal gave 0.92 % and 0.58 degree (dg_model_pct and
dp_model_deg in the records), and 0.77 % and 0.55 degree in a run with a5 set to zero. What makes
up the rest was not run.

The cells' polynomial is written out as a sum of powers. OpenVAF compiled the same polynomial,
factored as v (1 - v^2 (a3 + a5 v^2)) in all six cell inputs, in line or as an analog function,
into a model whose AC gain was 1 % off at 1 MHz and 3 % off at 3 MHz, with a3 and a5 at zero.
With one to three of the inputs factored the gain was right. The sum of powers gives the gain of
a direct solution of the same state equations (numpy) to seven digits, at vref and with the
input held 0.3 V above it.
