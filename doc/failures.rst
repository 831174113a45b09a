Design failures
===============

Each failure met while building Amaf, with its cause and the fix that was made.

Transconductor output resistance
--------------------------------

The first transconductor had the pair's drains as its outputs, with only the PMOS loads
cascoded. Its Gm Rout came out near the pair's own gm ro / 2, far below the 400 that keeps the
lead at the L4 node inside the phase budget, because degeneration raises Rout and lowers Gm by the
same factor. NMOS cascodes were added between the pair and the outputs, with their gate taken
from a replica of the pair's source level plus one long diode drop. The gm bench prints
``gm_rout`` at every code.

Cc adds lead instead of cancelling lag
--------------------------------------

Cc across the degeneration was meant to cancel the cell's parasitic pole. With light source nodes
the cell has hardly any lag at 5.5 MHz: the source-node capacitance and the finite Rout already
give 0.1 to 0.7 degree of lead, and any Cc adds to it. Cc is now the smallest MIM (2 um by 2 um),
which keeps its zero well above the band.

Residue span leaves a gap between codes
---------------------------------------

The trim keeps Vcal 30 mV from every threshold of the part itself, and the comparators have 20 mV
of hysteresis at Vcal. With a residue span of 1.3 coarse steps over a 250 mV segment of Vcal, the
highest usable point of one code and the lowest usable point of the next left 0.12 step of
conductance that no Vcal could reach, so a part whose target fell there could not be trimmed
to it.
The span was raised to 1.6 steps, starting at 0.05 step at the bottom of each segment. The trim
test's sweep of 75 parts now trims every part within 0.4 %.

Trim stopping inside a hysteresis window
----------------------------------------

The first trim kept its clearance from the nominal thresholds. A part whose VBG is 2 % high has
its thresholds 40 mV higher, so a trim could stop inside the part's hysteresis window and come up
in the next code after a power-up. The trim now finds the part's own thresholds from the cutoff
steps in an upward and a downward sweep of Vcal and keeps its clearance from those.

Whole-filter operating point
----------------------------

The first filter bench solved each whole-filter operating point from scratch. The deck holds
6742 equations; Newton's method failed whenever a comparator and the logic behind it had to
flip, and the gmin stepping that followed took tens of seconds or ended with NaN in the bias and
the rppd nodes. A DC point inside a comparator's hysteresis window also has two solutions, and
the part's history must pick one. The bench now settles the bias and the tuning interface alone
in a transient, Vcal ramping from 0 V to its new value (from above when a comparator whose window
holds that value was high), and seeds the whole deck with those nodes and the last whole-filter
solution. That settle itself stopped with "timestep too small" at a logic edge when its steps were
0.1 us (the tenth trim run at tt). At 20 ns, 64 ramps over 0.9 to 2.45 V, approached from below and
from above, all ran at tt; a run that still stops is repeated once at 7 ns.

Open integrator in the gm bench
-------------------------------

The gm bench's phase cell is the transconductor with only its ladder capacitor on each output,
which is an integrator with no DC path across it. Under mismatch its input offset drove the
outputs to a rail, and the first mismatch run printed Gm Rout of 5 to 95 and phase errors up to
5 degrees. Each input now takes its DC from the opposite output through 1 GH and its AC from the
source through 1 F, which closes the loop at DC only; Gm Rout came back to 400 to 517 over two
samples, and the typical figures moved by less than 0.1 % (signoff sim gm --corner tt
--samples 2, against the run before the change).

DG and DP from wrong operating points
-------------------------------------

The first dgdp bench stepped the video level with alterparam inside one deck, and passed the
level's source in the supply's place. Newton's method failed at most levels, and the figures
(DG near 1e6 %) came from gains near 1e-8. The level source now goes in its own place, each level
is a deck of its own that starts from its neighbour's solution, and a gain below 0.1 at
4.43 MHz stops the bench.

Whole-filter point lost at a code step under mismatch
-----------------------------------------------------

In the first sign-off run with mismatch, all eight samples at tt stopped inside the trim at its
first point in code 4, where the whole-filter operating point failed. The nodesets came from a
settle of the bias and the tuning interface in a deck of their own. ngspice draws mismatch in the
order of the instances, so that deck held other comparators, taps and divider than the whole
filter. At 1.52 V in sample 1, vhalf sat 3.6 mV above tap 4 in the small deck and comparator 4
was low, while in the whole filter it sat 4.8 mV above and the comparator was high. Every state
now comes from the whole deck. A new supply, temperature or range starts from a power-up with
Vcal held, and at the same conditions a transient moves Vcal from the last operating point to the
new value. The operating point starts from that settled state and must hold its code. All eight
samples then trimmed and met the four mismatch rows (signoff sim filter --corner tt --samples 8).

Trim too slow for CI
--------------------

A trim that walked and bisected every threshold it used took 45 whole-filter runs, 13 minutes at
tt. The trim now picks a code from segment middles, runs a secant on the fine level, and proves
30 mV of clearance from the part's own thresholds with one probe from each side. It bisects a
threshold only when neither neighbouring code can reach the target. It takes 5 to 7
measurements, about 2 minutes of one core at tt (signoff sim filter --corner tt).

The gm bench moved its own reference
------------------------------------

The gm bench's THD cell returned its 1 kohm loads to the bias's vcm, which in the filter is a
high-impedance node that only gates and parked capacitors see. The load current pulled vcm
(1.572 V at tt, 1.265 V at ff, 3.0 V, 70 C, and 1.18 to 2.54 V over the mismatch samples, against
1.600 V in the filter), and every CMFB in the cell followed it, so thd_gm read 0.413 % at ss_hot
and 8.1 % in one mismatch sample. The loads now return to a bench-side copy of vcm that draws no
current (``Evcm`` in ``benches/gm.sp``). In the gm run that followed, thd_gm is 0.124 to 0.189 %
at the four corners and 0.116 to 0.202 % over the eight samples at each of them.

Gm Rout lost when hot
---------------------

With the cell held at 1.6 V, gm_rout fell to 350 at ss_hot and to 243 to 252 at the fast and slow
corners with bcs passives at 3.0 V and 70 C. The PMOS cascodes (80/0.5) had 0.63 V of Vsd
against 0.32 V of Vdsat and 41 uS of gds hot, and the NMOS cascodes (40/0.5) lost their margin in
the same way. Raising the NMOS cascode gate through a longer replica diode was tried first and
pushed the cascodes into triode at ff, 70 C, because the narrow long diode does not track the wide
cascode. Both cascodes are now 160/1 with 16 fingers, which halves their Vdsat and gds. The gm
bench at the four corners gives gm_rout 918 (ss_hot) to 1160 (ss_cold), and 635 at ff, 3.0 V,
70 C, bcs (``make crossings``), with the Gm range unchanged (85 to 296 uA/V).

Numerical stops in the bias bipolars
------------------------------------

The tuning bench at fs, 3.0 V, 70 C, and whole-filter supply ramps of 1 ms stopped with "timestep
too small" at a pnpMPA device or the PTAT loop's gate node of amaf_bias, always at a comparator
edge or a start-up release. At the stop every bias node stood still to within 10 uV over the last
steps, and the stop moved (208 to 233 us) or went away when the maximum step, the integration
order, gmin or the method changed, so the event is numerical, not a fast event of the circuit.
Every simulation now carries rshunt=1e12 in ``signoff/amaf.toml``, 1 Tohm from each node to
ground, which is far below the devices' own leakage. The tuning bench at fs_hot then runs through
with no code error.

The whole-filter ramp of 1 ms still stopped at 0.62 ms (vdd 2.05 V) at the constant-gm core's
vbn, with a step of 1 us, 0.5 us or 0.2 us, with the trapezoidal method and with gmin raised.
The record up to the stop shows the PTAT loop's start-up letting go (bst from 1.9 to 0.68 V),
vbg rising from 0.57 to 0.93 V and the comparators flipping code 0 as vbg rises, while vbn stays
at 0.8714 V to within 0.1 mV. The same deck with backward Euler (maxord=1) runs through to code
4 and a common mode of 1.601 V, so the ramp bench integrates with backward Euler.

The ramp of 10 ms then stopped at ss_cold at 3.6 ms (vdd 1.08 V) at vbn as the constant-gm core
came on, and at ff_cold at 2.4 ms in a pnpMPA device, with backward Euler and with gmin raised.
The same ramp saved from 3.5 ms ran past the stop, so it again depended on the step sequence.
The start-up and PTAT nodes of amaf_bias had no wiring capacitance in the schematic, only gate
and junction capacitance. Each internal node of amaf_bias now carries a wiring estimate of 20 to
50 fF, and the ss_cold deck with them ran through 3.6 ms. Between 2.2 and 2.3 V of supply, still
below the 3.0 V minimum, the residue loop's vfine jitters by about 30 mV from step to step while
vbg has not yet reached 1.2 V, which holds the step near 10 ns and makes the 10 ms ramp slow.

At the corner crossings the tuning sweep stopped the same way at ss, 3.6 V, 0 C (207.7 us, at
vbn) and, in the sign-off run, at ff_cold (219.5 us, in a pnpMPA device), both at falling
comparator edges. With backward Euler the same decks ran through with no code error, so the
tuning bench now integrates with it, and the crossings record holds the tuning bench run again at
all six crossings after that change.

Range edge throws the output common mode
----------------------------------------

With a 1 MHz tone at tt, a range edge moved the output common mode to 0.816 V (full to half)
and 1.779 V (half to full) for 1.5 to 3.4 us (0.806 and 1.742 V at ss_cold), while the
differential output settled within 1 % in under 1 us. There were two causes. The bottom plates
of the grounded half-range capacitors had no DC path in full range, so after a power-up in full
range they had followed their nodes up to about 1.5 V, and the first edge into half range pulled
that charge out of the ladder. The floating capacitors' plates were parked at vcm, a 386 kohm
node with 2 pF, and the charge that the transmission gates left on them at an edge into full
range lifted vcm from 1.600 to 1.782 V, which every CMFB followed with vcm's 0.8 us time
constant.

Parking the bottom plates at vcm would put the whole half-range capacitance on every node in
full range, so each bottom plate now has a keeper to vss, a 1 um by 250 um NMOS biased from a
cell's bias line (18 nA, 0.13 uS, 0.02 degree at 5.5 MHz). vcm is driven by a follower in
amaf_bias with 20 pF on its output, and a 100 kohm path from the reference keeps vcm tracking it
below the follower's threshold during start-up. The range bench gives 12.8 to 20.8 mV and 0.30 to
0.68 us at the four corners. A range change within about 1 ms of a power-up in full range still
dips the common mode to 0.83 V for 0.39 us at tt, because the keepers need that long to bring the
plates to vss.

Wiring at the degeneration leads the integrator phase
-----------------------------------------------------

The first drawn transconductor took every net to a metal3 trunk at the cell's edge, with sa and
sb on neighbouring tracks and trunks and the degeneration switches in the input pair's row. Its
extraction put 97 and 100 fF on sa and sb (37 fF of it between them) and 22 to 42 fF on each
switched branch end (m0a to m2b). With a switch open, its branch hangs that capacitance from the
source nodes through up to 15 kohm, so phase_gm came out 1.99 to 2.45 degree of lead at the four
corners against 0.25 degree on the schematic (signoff run of signoff/amaf_gm.toml on the first
drawn cut). The switches now sit beside the resistor array on its own top tracks, the pair's
sources use the middle contacts, the fine-tune triode moved into the pair's row, and sa and sb
get empty tracks and trunk slots beside them, nearest the devices. sa and sb now carry 43 and
46 fF and the branch ends 4.5 to 10 fF, and phase_gm is 0.66 to 0.85 degree.

Extracted fingers slow every whole-filter run
---------------------------------------------

Magic extracts each finger of a multi-finger device as a device of its own, 146 for the 33 of
amaf_gm, and the gm bench took 4.7 CPU-minutes a corner on that netlist against 1.5 on the
schematic. Eleven such cells in the whole filter would have put CI far over its budget.
``scripts/merge_fingers.py`` merges fingers that share gate, bulk, length and both diffusion
nets back into one multi-finger device and keeps every wiring capacitor. At tt the gm bench on
the merged netlist gives thd_gm 0.1450 %, gm_rout 1068.4 and phase_gm 0.777 degree, against
0.1450 %, 1068.4 and 0.750 degree on Magic's own, in 2.0 CPU-minutes.

gm bench transients lost under mismatch
---------------------------------------

In the first clean-clone CI run of this design, three of the eight mismatch samples of the gm bench
stopped at the first step of one transient (2e-11 s, "timestep too small" at xbias.vt, the vcm
follower's tail), so thd_gm_mismatch had no value. The bench's sources read v(vcm) directly:
the THD drive, the phase cell's DC references and the load copy all tied ideal sources to the
bias's vcm node. They now read vcm through a 1 ms low-pass (1 kohm and 1 uF), which holds the
DC point and takes the bias out of the transient's ideal loops. The failing sample's deck then
ran all 24 transients, with thd at the codes that had passed unchanged to three digits, and the
next CI run measured every sample (0.133 to 0.172 %).

Model transconductor fit with a pole in the right half-plane
------------------------------------------------------------

The first fit of Gm(s) = gm (1 + s/wz)/(1 + s/wp) took the extracted cell's transadmittance from
100 kHz to 100 MHz. There the cell's magnitude rises by 1.7 % while its phase lags by 0.45
degree, which one real zero and pole cannot follow, and the fit at tt returned a nearly
cancelling pair in the right half-plane (fz -65 MHz, fp -66 MHz). The compiled model refused
both negative values as out of bounds, and the model run stopped. The fit now stops at 30 MHz,
about five cutoffs, and keeps the pole in the left half-plane. The zero may lie in either
half-plane, so the model takes a negative fz. At tt the fit gives a lag of 0.015 degree at 5.5
MHz, against 0.014 degree read from the sweep itself.

Range change soon after a power-up
----------------------------------

The bottom plates of the half-range capacitors float up with the ladder nodes while the part
powers up in full range, and their keepers (18 nA, sized for 0.02 degree at 5.5 MHz) bring them
back to vss only slowly. A range change within about 1 ms of such a power-up dipped the output
common mode to 0.83 V for 0.39 us at tt (a run of the range deck with the range pin low from
power-up, outside signoff, before the keepers got their own gate line). With the edge 2 ms after power-up (signoff sim runs of
the range_powerup bench on the tree of commit 3ccf2a0) the plates still sat at 257 mV at ss_cold
and the common mode moved by 37.9 mV, against 7.2 to 11.8 mV at the other corners. A faster
keeper costs phase in every run, so the datasheet asks for 5 ms between power-up and the first
range change, where ``make range-powerup`` gives 6.3 to 8.2 mV at the four corners.
After the keeper line kb was added, the run of that record at tt stopped 5.5 us into the
power-up with "timestep too small" at xbias.vbn under Gear's second order, so the record
integrates with backward Euler, as the ramp benches do.

Range bench stopped after the code-line low-pass
------------------------------------------------

Once the encoder's outputs reached the switch gates through 100 kohm and 1 pF, the range bench
at tt stopped 0.52 us into its supply ramp with "timestep too small" at xbias.vbn (clean-clone
run of ``.ci/run`` on commit 9fdc11b), while the other three corners and every other bench ran.
It is the same numerical stop in the bias core's start-up that the tuning and ramp benches met
under Gear's second order. With backward Euler the range bench ran at all four corners, but at
about three times the CPU time, and the next clean-clone run (commit a5dea0d) took 182
CPU-minutes in all. After the keeper line below was added, the bench ran at all four corners
with Gear's second order again (signoff sim at each corner), so it keeps Gear. The stop is
numerical and comes and goes with small changes of the circuit.

Bottom-plate keepers modulated the cells' bias
----------------------------------------------

dg rose from 1.55 % on the first cut to 4.91 % at tt (clean-clone run of ``.ci/run`` on commit
a4483d7), and the gain at 4.43 MHz rose almost linearly with the video level (0.2861, 0.2912
and 0.3002 at -0.2, 0 and +0.5 V), which a p/n-symmetric ladder driven differentially cannot
do. Probing the level decks of the dgdp bench at tt showed 19 mV of the signal on the cells'
bias diodes (ibias_g5 and ibias_g9, per volt of input) at 4.43 MHz. The bottom-plate keepers of
the half-range capacitors had their gates on those diodes. A plate carries almost the whole
node signal through its 13 pF, and the keeper's gate capacitance passed it on to the diode, so
every sink of the cell was modulated by the signal. With the DC level on the ladder's nodes
that modulation became differential gain. Driving the input amplifier differentially changed
nothing, and the model with the extracted cell's cubic term gave only 0.67 %. The keepers now
share one gate line, kb, fed from the first cell's diode through 200 kohm and held by 2 pF,
and the same decks gave 19 mV down to 0.15 mV on the diodes and a gain spread of 1.0 %.

Start-up on the 10 ms supply ramp
---------------------------------

The whole-filter start-up on a 10 ms supply ramp took three attempts (bench ramp_slow,
``benches/ramps.tcl``):

1. The numerical stops in the bias core above (3.6 ms at ss_cold, 2.4 ms at ff_cold), after which
   every internal node of amaf_bias got its wiring estimate.
2. ``signoff sim`` of ramp_slow on the tree of commit 03c0634 gave no result at any corner: at tt
   and ss_hot ngspice ended within 2 s of its initial transient solution, and at ss_cold and
   ff_cold the end-of-ramp measures failed with "out of interval" after about 100 minutes. The
   bench's log check reports the first pattern that it finds, here "Error:" from the measures,
   so whether the transient itself ended early was not read from those logs.
3. ``make ramps`` on commit e3ebf4c. That commit keeps only the seven vectors that the measures
   read (a 10 ms run of the earlier deck at tt, with every node saved, grew from 283 MB to 559 MB
   of memory between its second and fifth minute) and reads the end-of-run figures 1 us before
   the stop time. All four corners came up at code 4 with vbg at 1.2002 V (tt), 1.1928 V
   (ss_hot), 1.1922 V (ss_cold) and 1.2068 V (ff_cold), the same to four digits as after the
   1 ms ramp, in 130 (ff_cold) to 178 minutes (ss_hot) a corner with eight runs sharing 8 cores. Its common-mode figures,
   ramp_10ms_cm_v and ramp_10ms_settle_us, are not valid: the bench averaged the common mode over
   the last 4 us, which held no accepted point at the 10 us step of that ramp, and ngspice
   returned 0 (a small RC deck at a 10 us step gave the same: 0 from the 4 us average and 1.6 V
   from ``find`` at the end). The bench now reads the common mode with ``find`` at the end
   instant, and run by hand on the tt netlists of that run it gave the record's 1 us figures
   again (1.6132 V, settled 9.72 us after the ramp); the 10 ms ramp has not been rerun with it, so its common mode after the ramp has no
   figure. The record marks those two figures not valid (``make ramps-record`` with
   ``RAMPS_VOID`` naming them and the reason).

Probes of the same deck with other settings, run with ngspice alone: with reltol 1e-3 it
stopped with "timestep too small" in amaf_bias at 2.66 ms (tt), 2.15 ms (ss_hot) and 3.61 ms
(ss_cold), and at tt also with gmin 1e-9 or 1e-10, with itl4 100 or with the trapezoidal method.
With reltol 1e-3 and a 1 us step it passed that point and stopped at 5.26 ms (tt), 6.58 ms
(ss_hot) and 6.71 ms (ss_cold), vdd 1.7 to 2.0 V, in amaf_bias while the PTAT loop started: at
tt bst fell from 1.69 to 0.67 V and vgn rose from 1.13 to 1.43 V within 6 us, the nodes still
moving at the stop (in pnpMPA device xqb1). With reltol 1e-4 and the 10 us step the tt deck
passed 3.2 ms in 2 minutes; with reltol 1e-4 and a 1 us step the decks of tt, ss_hot and
ss_cold were stopped unfinished after 65 minutes. The bench keeps reltol 1e-4 and the 10 us step, with which the
corners of attempt 3 ran through.

Main bench read a part still starting
-------------------------------------

The main bench recorded its three tones 11 to 15 us after a 1 us supply ramp. At ss_cold the
part was still starting then: the input amplifier's outputs sat at 0.01 V until about 12 us and
vcm rose from 1.498 to 1.592 V across the record. Products at 6, 2, 3 and 4 MHz of -20 to
-26 dBc then set edge_db (0.444 dB) and reject_db (36.53 dB), while the filter's own AC ripple
there is 0.157 dB. The bench now powers the part up without signal to 20 us and prints the time
after the ramp until the output common mode stays within 5 mV of its mean over the last 1 us
(row main_settle, at most 18 us). A part that has not settled by 19 us fails the bench. The tones
then start from the last state of the power-up, and one period of 1 MHz is read after 2 us.

Operating point moved the half-range bottom plates
--------------------------------------------------

The first hand-off from the power-up to the tone run gave the power-up's last node voltages to
ngspice as nodesets. In full range the bottom plates of the grounded half-range capacitors
(bC1, bL2, bC3, bL4 and bC5) are held only by their keepers, and 18 us after the ramp at tt they
still sat near 1.59 V, while the operating point put them at vss. That changed the junction
capacitance of the off switches on every ladder node: reject_db came out at 60.0 dB instead of
45.3 dB and edge_db at 0.048 dB instead of 0.060 dB. The tone run now holds the power-up's node
voltages as initial conditions, and its figures agree with one continuous run, tones started
at 12 us, within 0.1 dB (reject_db) and 0.001 dB (edge_db).

Main bench above its cost budget
--------------------------------

The main bench's power-up transient was to cost at most a quarter of the earlier bench's. Its
decks of commit 8699e12 at tt, run with ngspice alone on one core of a shared 8-core machine,
took 59.1 s (power-up to 20 us) and 34.3 s (tones) of CPU time, against 259.1 s for the earlier
bench's single 15 us run at a 2 ns step without KLU, so about 36 % of it. The power-up alone
sets a floor: probes of it at tt without signal took 2243 time points and 8233 Newton iterations
to 19 us at a 50 ns step (54 s), and 57 s at a 20 ns step. With reltol 1e-3, or with trtol 20,
the power-up stopped with "timestep too small" in amaf_bias (at vbn, or in xqa). The tone run
cannot take a coarser step: started from an operating point at tt, a 4 ns step instead of 2 ns
moved reject_db from 60.0 to 65.3 dB and edge_db from 0.048 to 0.068 dB. This is not fixed. A shorter start of vcm (case T2) would shorten the
power-up that the bench must wait for, but not the start-up events that cost most of it.

gm bench stopped in a mismatch sample, and railed its phase cell under KLU
--------------------------------------------------------------------------

A 30-sample run of the gm bench at tt on commit c0f8477 measured 29 samples. Sample 10 (seed 11)
stopped at the first step of two transients (vfine 1.9 V, codes 3 and 4) with "timestep too
small" at xbias.vt and at an input device of the phase cell. That sample's deck, run alone with
ngspice for those two points, stopped at 5.7 ps in the same way, from an operating point that
looked normal (phase cell offset 11 mV, vcm 1.618 V, vbg 1.206 V). The stop went away when the
transient left out the phase cell and its DC network, when that network's 1 F capacitors were
1 mF or its 1 GH inductors 10 MH, and when the copy of vcm that drove the capacitors was a
constant. It also went away with the THD cell left out, so it is numerical, and no circuit was
changed. No transient figure reads the phase cell, yet every transient carried its network, and
the 1 ms low-pass of the earlier note had only moved the stop to another sample.

Under KLU (commit 84a3376) every operating point of the same deck failed and fell back to a
transient one, which cannot move current through 1 GH. That left the phase cell at a rail (inputs
at 0.13 V, outputs at 3.27 V), and the gm run at tt on that commit printed phase_err_deg 24.7 and
gm_rout 2.2e-7, so rows phase_gm and gm_rout missed, in 394 s of CPU. With 0 V sources or 1 ohm
in place of the inductors the operating point converged at once.

The bench's AC runs now hold the phase cell alone. Each input takes its DC from the opposite
output through a buffer and a 1e6 s low-pass and its AC from a source in series. The transients
hold the THD cell alone. The seed-11 deck then ran every point under KLU and under Sparse with
the same figures, and every one of 30 samples ran (``make gm-samples`` on commit 678aa2a,
record ``doc/gm_samples.rst``, at the fine levels of the next note). With the codes set by ``alter`` instead of a reload for each point, a
1.3 us transient and only the vectors that the post script reads saved, the bench at tt took
27 s of CPU instead of 102 s on commit c0f8477, measured one after the other on the same
machine, with the same figures at the old fine levels.

gm bench fine levels inside the residue loop's range
----------------------------------------------------

The gm bench measured the transconductor at vfine 1.5, 1.9 and 2.3 V only, while the residue
loop can leave vfine anywhere from 0.93 to 2.51 V over the Vcal that the trim can leave (at least
30 mV from each trip point of the part, from 0.5 to 2.5 V). The tuning bench now prints that
range at its corner. Its 20 mV/us sweep is too fast for the residue loop near zero residue, where
the rising and falling sweeps differed by 0.55 V of vfine at Vcal 0.5 V, so the bench holds Vcal
at each end of the range until vfine has settled. The range at each corner, from ``signoff sim``
of the tuning bench (the four locked corners on commit 678aa2a, the six crossings of
``signoff/offci/amaf_offci.toml`` on the deck of commit c19941b before its settling check was
tightened):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest vfine (V)
     - Highest vfine (V)
   * - tt
     - 1.290
     - 2.238
   * - ss_hot
     - 1.325
     - 2.370
   * - ss_cold
     - 1.390
     - 2.185
   * - ff_cold
     - 0.926
     - 2.175
   * - ss_cold_36
     - 1.369
     - 2.166
   * - ff_hot_30
     - 1.053
     - 2.378
   * - ss_hot_bcs
     - 1.287
     - 2.509
   * - ff_hot_wcs
     - 1.004
     - 2.247
   * - sf_hot
     - 1.319
     - 2.341
   * - fs_hot
     - 1.309
     - 2.300

The gm bench now runs at 0.8, 1.7 and 2.6 V. Below about 0.9 V the triode is off and the cell no
longer changes (at tt every figure at 0.8 V equalled that at 0.9 V to four digits). The lowest
level raised phase_gm at ss_hot from 0.882 to 0.929 degree (code 0), and the highest raised
thd_gm at ss_cold from 0.189 to 0.205 % (code 7), in ``signoff sim`` runs of the gm bench on
commits 45fe298 (old levels) and 678aa2a. Rows tuning_vfine_low and tuning_vfine_high hold the
tuning bench's range inside the outer levels at every corner.

Model THD optimistic about vref
-------------------------------

The model records of commit f751e3e gave 0.065 % THD at tt for 1 Vpp at 1 MHz about vref, where
the trimmed transistor filter gave 0.099 %, and 0.154 % about vref + 0.15 V. The records ran
about vref only, at the untrimmed Vcal, and with the cells' cubic alone. The model already makes
the H2 that grows with the video level from its odd-order terms at the ladder's offset. What it
lacked was the cell's fifth-order term, and it leaves out the input amplifier's H2 (-66.5 dBc at
1 MHz), which is the filter's whole H2 about vref. The cells now carry a5, fitted with a3 from
the same DC sweep, and the records compare the model with the transistor filter at both levels
at the trimmed Vcal. The model still reads about 20 % low about vref at tt, because of the
amplifier.

Factored polynomial in the Verilog-A model
------------------------------------------

With the cells' polynomial factored as v (1 - v^2 (a3 + a5 v^2)) in all six cell inputs, the
model compiled by OpenVAF had an AC gain 1 % high at 1 MHz and 3 % low at 3 MHz, with a3 and a5
at zero, against a direct solution of the same state equations. The expanded sum of powers, and
the factored form in up to three of the inputs, gave the right gain. Why is not known. The model
keeps the sum of powers, and its gain was checked against the direct solution at vref and with
the input held 0.3 V above it.

Whole-filter operating points at a quarter of the cost
-------------------------------------------------------

The whole-filter benches started every measurement from a transient: a 12 us power-up at each new
supply, temperature or range (58 s of CPU with KLU at tt) and a Vcal move of about 3 us before
each trim step (11 s). An operating point is unique wherever vhalf sits more than 20 mV from
every tap, so there the benches now take it directly. Four attempts at that failed first, each
in a deck of the filter bench at tt run with ngspice alone:

- An operating point at Vcal 1.875 V (code 5) from the nodesets of the point at 1.625 V (code 4)
  failed gmin and source stepping and the transient operating point after 67 s. With the
  tuning interface's nodes left out of the nodesets it failed too, and with only the bias
  core's nodes given it stopped with "timestep too small". From no nodesets at all it took
  18 to 23 s of gmin stepping and landed on the transient's point (plates aside) within
  0.1 mV. A code change is therefore a short transient, and a point of a code already visited
  starts from that code's last point.
- Every analysis of a deck takes its own operating point from the deck's nodesets. A deck that
  took an AC response and five single-point AC runs from scratch went through gmin stepping six
  times (3 minutes). A power-up from scratch now runs alone, unless its deck holds a single AC
  analysis.
- The half-range point from the full-range nodesets went into gmin stepping (36 s), because
  the nodesets held the range drivers (ra, rng, rngb) at the old range. They now start at the
  new range's logic levels, and the point takes 4.5 s.
- The model's S-parameter deck, whose ports sit across the ladder's node pairs, failed gmin
  stepping, source stepping and the transient operating point from scratch ("singular matrix"
  in a degeneration resistor of xg9). Its power-up runs in a deck without the ports.

- The first records made with direct points (``make crossings``, ``make drift`` and
  ``make second-caps`` on commit 02bfd5a) lost runs at ff_cold, ff_hot_30, ff_hot_wcs, fs_hot
  and, in the drift bench at 0 C, at tt: the operating point from scratch failed gmin stepping,
  source stepping and the transient operating point (at ff even at 3.3 V and 27 C, whatever
  itl1, gminfactor or gminsteps), and the bench stopped. A direct point that fails to solve is
  now made again by the transient, and after one failure from scratch the rest of the run
  powers up by transients. The filter bench at ff_cold then took 249 s of CPU against about
  75 s where the direct points solve.

- The first clean-clone ``.ci/run`` with direct points (commit fd5cb08) failed three ways. The
  model run at ss_cold went from a failed gmin and source stepping into ngspice's transient
  operating point and had not ended after 20 minutes, so the bench timed out. In mismatch
  sample 5 at tt, the trim's probe 30 mV below the trimmed Vcal (1.7723 V, reached from the
  middle of the code below) had no operating point from the move's end, under KLU or Sparse,
  and from the same deck with itl1 10000 or gminfactor 3. And the range bench at tt stopped
  under KLU with "timestep too small" at xbias.vbn, as code_step did at ff_cold. The benches'
  decks now switch ngspice's transient operating point off (``optran 1 1 1 0 1u 0``), so such
  a point fails at once and the bench makes it again: from scratch on KLU and then on Sparse
  (KLU solved tt where Sparse failed, Sparse solved the model's point at ss_cold in 16 s), then
  by a transient, then by a transient on Sparse that holds the new Vcal for 40 us. The probe of
  sample 5 sat just above the bottom of its segment, where the residue loop settles in tens of
  us: vfine was still moving at the end of the 2 us hold, and from the end of a 38 us hold the
  operating point solved in 6 s (vfine 0.827 V, code 5). The range and code-step transients
  run on Sparse.

The AC run of each step now keeps its own operating point (``.options keepopinfo``) instead of
running one more, and scipy, which took a second of CPU to import, is loaded only by the two
helpers that use it.

KLU stopped the 10 ms supply ramp at ss_cold
--------------------------------------------

With ``klu`` in the sign-off options, ``make ramps`` on commit 84a3376 stopped the 10 ms ramp at
ss_cold 1.95 ms into the run with "timestep too small" at xdut.xbias.vbn. The supply ramp decks
now select Sparse again. Under Sparse the same ramp had run through at every corner on commit
e3ebf4c, with the earlier ladder capacitors. The record ``doc/startup_ramps.rst`` has every
corner's 10 ms ramp with its common mode: at tt and ss_hot from the runs under KLU, which ran
through, and at ss_cold and ff_cold from runs under Sparse (commit fd250dc), on the same
circuit.
