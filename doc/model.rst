Verilog-A model
===============

model/amaf.va describes the whole filter for OpenVAF, and ``make model`` compiles it into
build/model/amaf.osdi, which the [spice] osdi key of signoff/amaf.toml loads into every ngspice
run. The model writes the ladder's state equations for one side of each node (n1, l2, n3, l4 and
out). Each of the eleven cells of the ladder drives its node with
gm (1 + s/wz)/(1 + s/wp) acting on v - a3 v^3, where v is the cell's differential input. Each
cell has an internal node for its zero and pole. The terminations (g1 and g10) are cells whose
outputs return to their own inputs, as in the transistor ladder.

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
- a3 from a DC sweep of the same cell, fitted over 0.3 V each side of zero.
- The node capacitances from the whole transistor filter in each range. A differential AC
  current into each node pair in turn gives the impedance matrix of the five nodes at 5.5 MHz,
  and its inverse holds every capacitance on them: the drawn cap_cmim at the corner, the cells'
  inputs and outputs, the range switches and keepers, and the wiring estimates.

The model's cutoff is then compared with the transistor filter's in both ranges (row model_fc).
