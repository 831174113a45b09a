Bench conditions read from the logs
===================================

What was read in the decks and ngspice logs of the ``signoff sim`` runs of 2026-12-22 on the
schematic, and of the ``.ci/run`` of commit a4483d7 on 2026-12-23, and what was not.

Corner supply and temperature
-----------------------------

- filter at ss_hot: the trim decks (``trim_*.sp``) include the corner's header and then
  ``.param vdd=3.3`` and ``.temp 27``; their logs read "Doing analysis at TEMP = 27" and their
  operating points hold vdd = 3.3 V. The response deck ``full.sp`` reads TEMP = 70 with
  vdd = 3.0 V in its operating point.
- filter at ff_cold: ``full.log`` and ``noise.log`` read TEMP = 0, and ``full_op.txt`` holds
  vdd = 3.6 V.
- main at ss_cold: ``main_tran.log`` reads TEMP = 0 and the supply at 14.9 us is 3.000 V.
- The plain decks (gm, stability, startup, tuning) take {vdd} and the temperature from the header
  that signoff writes for each corner; their logs were not read for this.

Source, loads and edges
-----------------------

- Every whole-filter deck is built by ``benches/lib/top.tcl``: vin and vref each through 75 ohm
  (Rsig, Rref), and each output loaded by a cap_cmim of 36.46 um by 36.46 um, 2.0 pF at the
  kit's typical 1.5 fF/um2, as the converter's sampling capacitor.
- The main bench ramps the supply from 0 V in 1 us and runs the tuning interface, the encoder and
  the segment switches as transistors, so their edges are the circuit's own. The trim's settling
  transient ramps Vcal at 0.2 V/us and then 20 mV/us, through comparators and logic at transistor
  level.
- In the run of a4483d7 the trim no longer settles the tuning interface in a deck of its own:
  each state is a transient of the whole deck, a power-up whose supply ramps in 100 ns at a new
  condition, or a move of Vcal at 0.2 V/us at the same one.

Drawn transconductor
--------------------

- In the run of a4483d7, ``cells.spice`` of the filter bench at tt holds amaf_gm as the merged
  extraction (its devices carry the layout's diffusion areas, such as ad=54.4p on the PMOS
  cascodes against 24p in the schematic, and ng=16), and the filter bench's ``full.log`` at
  ss_hot reads TEMP = 70 with vdd = 3.0 V in ``full_op.txt``. The other benches' netlists were
  not read for this.
