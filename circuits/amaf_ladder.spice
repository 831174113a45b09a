* Amaf ladder
.subckt amaf_ladder inp inn outp outn vcm vfine c0 c1 c2 range ibias_g0 ibias_g1 ibias_g2 ibias_g3 ibias_g4 ibias_g5 ibias_g6 ibias_g7 ibias_g8 ibias_g9 ibias_g10 vdd vss

* TRANSCONDUCTORS
* crossed outputs give the negative terms of the ladder equations
Xg0 inp inn n1p n1n n1p n1n vcm vfine c0 c1 c2 ibias_g0 vdd vss amaf_gm ; input
Xg1 n1p n1n n1n n1p n1n n1p vcm vfine c0 c1 c2 ibias_g1 vdd vss amaf_gm ; source termination
Xg2 l2p l2n n1n n1p n1n n1p vcm vfine c0 c1 c2 ibias_g2 vdd vss amaf_gm ; L2 current into node 1
Xg3 n1p n1n l2p l2n l2p l2n vcm vfine c0 c1 c2 ibias_g3 vdd vss amaf_gm ; node 1 into L2
Xg4 n3p n3n l2n l2p l2n l2p vcm vfine c0 c1 c2 ibias_g4 vdd vss amaf_gm ; node 3 into L2
Xg5 l2p l2n n3p n3n n3p n3n vcm vfine c0 c1 c2 ibias_g5 vdd vss amaf_gm ; L2 current into node 3
Xg6 l4p l4n n3n n3p n3n n3p vcm vfine c0 c1 c2 ibias_g6 vdd vss amaf_gm ; L4 current into node 3
Xg7 n3p n3n l4p l4n l4p l4n vcm vfine c0 c1 c2 ibias_g7 vdd vss amaf_gm ; node 3 into L4
Xg8 outp outn l4n l4p l4n l4p vcm vfine c0 c1 c2 ibias_g8 vdd vss amaf_gm ; node 5 into L4
Xg9 l4p l4n outp outn outp outn vcm vfine c0 c1 c2 ibias_g9 vdd vss amaf_gm ; L4 current into node 5
Xg10 outp outn outn outp outn outp vcm vfine c0 c1 c2 ibias_g10 vdd vss amaf_gm ; load termination

* FULL-RANGE CAPACITORS
* element value at Gm = 200 uA/V less the node's cells, switches and wiring, as the model bench
* measures the node totals at tt
* C1 13.4 pF, 11.87 pF drawn: three cell outputs, two inputs
XCC1p n1p vss cap_cmim w=88.89u l=88.89u m=1
XCC1n n1n vss cap_cmim w=88.89u l=88.89u m=1
* L2 13.55 pF, 12.29 pF drawn: two outputs, two inputs
XCL2p l2p vss cap_cmim w=90.45u l=90.45u m=1
XCL2n l2n vss cap_cmim w=90.45u l=90.45u m=1
* C3 19.74 pF, 18.32 pF drawn: two outputs, two inputs, both floating-capacitor switches
XCC3p n3p vss cap_cmim w=110.45u l=110.45u m=1
XCC3n n3n vss cap_cmim w=110.45u l=110.45u m=1
* L4 10.12 pF, 8.88 pF drawn: two outputs, two inputs
XCL4p l4p vss cap_cmim w=76.91u l=76.91u m=1
XCL4n l4n vss cap_cmim w=76.91u l=76.91u m=1
* C5 10.54 pF, 7.22 pF drawn: also less the converter's 2 pF
XCC5p outp vss cap_cmim w=69.31u l=69.31u m=1
XCC5n outn vss cap_cmim w=69.31u l=69.31u m=1
* C2 and C4 float between the node pairs on each side
XCC2p n1p n3p cap_cmim w=37.45u l=37.45u m=1 ; 2.11 pF
XCC2n n1n n3n cap_cmim w=37.45u l=37.45u m=1
XCC4p n3p outp cap_cmim w=64.03u l=64.03u m=1 ; 6.16 pF
XCC4n n3n outn cap_cmim w=64.03u l=64.03u m=1

* HALF-RANGE CAPACITORS
* the whole element value again, plus what its off switch hung on the node in full range, so
* that half range doubles each node total that the model bench measures at tt
* A keeper holds each bottom plate at vss in full range, where its switch is off. At 18 nA and
* 0.13 uS it costs 0.02 degree at 5.5 MHz, but after a power-up in full range the plates take
* about 1 ms to come down, and a range change before that moves the common mode.
* The keepers' gates sit on their own line kb. Their gate capacitance carries almost the whole
* node signal from the plate, and on the cells' bias diodes it modulated the sinks with the
* signal, which with the DC level gave 4.9 % of differential gain.
XCC1hp n1p bC1p cap_cmim w=95.16u l=95.16u m=1
XCC1hn n1n bC1n cap_cmim w=95.16u l=95.16u m=1
* bottom-plate switch, Ron C under 0.1 degree at 2.94 MHz
XSC1p bC1p rng vss vss sg13_hv_nmos w=240u l=0.45u ng=24 as=39p ad=36p ps=268u pd=247u
XSC1n bC1n rng vss vss sg13_hv_nmos w=240u l=0.45u ng=24 as=39p ad=36p ps=268u pd=247u
* keeper, 1/2000 of a cell's bias diode
XQC1p bC1p kb vss vss sg13_hv_nmos w=1u l=250u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XQC1n bC1n kb vss vss sg13_hv_nmos w=1u l=250u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCL2hp l2p bL2p cap_cmim w=96.69u l=96.69u m=1
XCL2hn l2n bL2n cap_cmim w=96.69u l=96.69u m=1
* bottom-plate switch, Ron C under 0.1 degree at 2.94 MHz
XSL2p bL2p rng vss vss sg13_hv_nmos w=240u l=0.45u ng=24 as=39p ad=36p ps=268u pd=247u
XSL2n bL2n rng vss vss sg13_hv_nmos w=240u l=0.45u ng=24 as=39p ad=36p ps=268u pd=247u
XQL2p bL2p kb vss vss sg13_hv_nmos w=1u l=250u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XQL2n bL2n kb vss vss sg13_hv_nmos w=1u l=250u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCC3hp n3p bC3p cap_cmim w=113.22u l=113.22u m=1
XCC3hn n3n bC3n cap_cmim w=113.22u l=113.22u m=1
* bottom-plate switch, Ron C under 0.1 degree at 2.94 MHz
XSC3p bC3p rng vss vss sg13_hv_nmos w=320u l=0.45u ng=32 as=51p ad=48p ps=350u pd=330u
XSC3n bC3n rng vss vss sg13_hv_nmos w=320u l=0.45u ng=32 as=51p ad=48p ps=350u pd=330u
XQC3p bC3p kb vss vss sg13_hv_nmos w=1u l=250u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XQC3n bC3n kb vss vss sg13_hv_nmos w=1u l=250u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCL4hp l4p bL4p cap_cmim w=83.93u l=83.93u m=1
XCL4hn l4n bL4n cap_cmim w=83.93u l=83.93u m=1
* bottom-plate switch, Ron C under 0.1 degree at 2.94 MHz
XSL4p bL4p rng vss vss sg13_hv_nmos w=180u l=0.45u ng=18 as=30p ad=27p ps=206u pd=185u
XSL4n bL4n rng vss vss sg13_hv_nmos w=180u l=0.45u ng=18 as=30p ad=27p ps=206u pd=185u
XQL4p bL4p kb vss vss sg13_hv_nmos w=1u l=250u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XQL4n bL4n kb vss vss sg13_hv_nmos w=1u l=250u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCC5hp outp bC5p cap_cmim w=82.7u l=82.7u m=1
XCC5hn outn bC5n cap_cmim w=82.7u l=82.7u m=1
* bottom-plate switch, Ron C under 0.1 degree at 2.94 MHz
XSC5p bC5p rng vss vss sg13_hv_nmos w=180u l=0.45u ng=18 as=30p ad=27p ps=206u pd=185u
XSC5n bC5n rng vss vss sg13_hv_nmos w=180u l=0.45u ng=18 as=30p ad=27p ps=206u pd=185u
XQC5p bC5p kb vss vss sg13_hv_nmos w=1u l=250u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XQC5n bC5n kb vss vss sg13_hv_nmos w=1u l=250u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* floating second capacitors are switched at both ends and parked at vcm in full range
XCC2hp fC2ap fC2bp cap_cmim w=37.45u l=37.45u m=1
XTC2apn n1p rng fC2ap vss sg13_hv_nmos w=40u l=0.45u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XTC2app n1p rngb fC2ap vdd sg13_hv_pmos w=80u l=0.45u ng=8 as=15p ad=12p ps=103u pd=82.4u
XKC2ap fC2ap rngb vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XTC2bpn n3p rng fC2bp vss sg13_hv_nmos w=40u l=0.45u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XTC2bpp n3p rngb fC2bp vdd sg13_hv_pmos w=80u l=0.45u ng=8 as=15p ad=12p ps=103u pd=82.4u
XKC2bp fC2bp rngb vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCC2hn fC2an fC2bn cap_cmim w=37.45u l=37.45u m=1
XTC2ann n1n rng fC2an vss sg13_hv_nmos w=40u l=0.45u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XTC2anp n1n rngb fC2an vdd sg13_hv_pmos w=80u l=0.45u ng=8 as=15p ad=12p ps=103u pd=82.4u
XKC2an fC2an rngb vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XTC2bnn n3n rng fC2bn vss sg13_hv_nmos w=40u l=0.45u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XTC2bnp n3n rngb fC2bn vdd sg13_hv_pmos w=80u l=0.45u ng=8 as=15p ad=12p ps=103u pd=82.4u
XKC2bn fC2bn rngb vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCC4hp fC4ap fC4bp cap_cmim w=64.03u l=64.03u m=1
XTC4apn n3p rng fC4ap vss sg13_hv_nmos w=100u l=0.45u ng=10 as=18p ad=15p ps=124u pd=103u
XTC4app n3p rngb fC4ap vdd sg13_hv_pmos w=200u l=0.45u ng=20 as=33p ad=30p ps=227u pd=206u
XKC4ap fC4ap rngb vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XTC4bpn outp rng fC4bp vss sg13_hv_nmos w=100u l=0.45u ng=10 as=18p ad=15p ps=124u pd=103u
XTC4bpp outp rngb fC4bp vdd sg13_hv_pmos w=200u l=0.45u ng=20 as=33p ad=30p ps=227u pd=206u
XKC4bp fC4bp rngb vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCC4hn fC4an fC4bn cap_cmim w=64.03u l=64.03u m=1
XTC4ann n3n rng fC4an vss sg13_hv_nmos w=100u l=0.45u ng=10 as=18p ad=15p ps=124u pd=103u
XTC4anp n3n rngb fC4an vdd sg13_hv_pmos w=200u l=0.45u ng=20 as=33p ad=30p ps=227u pd=206u
XKC4an fC4an rngb vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XTC4bnn outn rng fC4bn vss sg13_hv_nmos w=100u l=0.45u ng=10 as=18p ad=15p ps=124u pd=103u
XTC4bnp outn rngb fC4bn vdd sg13_hv_pmos w=200u l=0.45u ng=20 as=33p ad=30p ps=227u pd=206u
XKC4bn fC4bn rngb vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* KEEPER BIAS
* 200 kohm from the first cell's bias diode into 2 pF, so the plates' signal stays off every
* cell's bias; the keepers draw no DC
XRK1 ibias_g0 kb1 vss rppd w=1u l=192u b=0 m=1
XRK2 kb1 kb2 vss rppd w=1u l=192u b=0 m=1
XRK3 kb2 kb3 vss rppd w=1u l=192u b=0 m=1
XRK4 kb3 kb vss rppd w=1u l=192u b=0 m=1
XCK kb vss cap_cmim w=36.5u l=36.5u m=1

* RANGE DRIVERS
* small first stage keeps the range pin light
XI1n ra range vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XI1p ra range vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* rng drives 2.3 mm of switch gates
XI2n rng ra vss vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XI2p rng ra vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XI3n rngb rng vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XI3p rngb rng vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6p ad=3p ps=41.2u pd=20.6u

* WIRING ESTIMATES
Cwn1p n1p vss 90f
Cwn1n n1n vss 90f
Cwl2p l2p vss 90f
Cwl2n l2n vss 90f
Cwn3p n3p vss 90f
Cwn3n n3n vss 90f
Cwl4p l4p vss 90f
Cwl4n l4n vss 90f
Cwoutp outp vss 90f
Cwoutn outn vss 90f
.ends amaf_ladder
