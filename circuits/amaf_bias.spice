* Amaf bias generator
.subckt amaf_bias vbg vcm ibias_g0 ibias_g1 ibias_g2 ibias_g3 ibias_g4 ibias_g5 ibias_g6 ibias_g7
+ ibias_g8 ibias_g9 ibias_g10 ibias_amp ibias_t0 ibias_t1 ibias_t2 ibias_t3 ibias_t4 ibias_t5
+ ibias_t6 ibias_t7 vdd vss vt_bg=0 it_bg=0 vt_ctat=0 it_ctat=0
+ vt_vcm=0 it_vcm=0

* CONSTANT-GM CORE
* K = 4 beta multiplier on XRG, 10 uA a branch
XMG1 vbn vbn vss vss sg13_hv_nmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMG2 vbp vbn gs vss sg13_hv_nmos w=40u l=4u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XRG gs vss vss rppd w=1u l=50u b=0 m=1
* long so that the supply moves the mirror ratio little
XMG3 vbp vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMG4 vbn vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u

* CONSTANT-GM START-UP
* weak pull-up, 0.3 to 0.7 uA over the corners
XMGU gst vss vdd vdd sg13_hv_pmos w=0.5u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 4 uA copy of XMG1 overrides the pull-up once the core runs
XMGD gst vbn vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMGS vbp gst vbn vss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* CASCODE BIAS
* half-size copies at 5 uA, so the output devices sit at the core's Vsd
XMGC1 vc1 vc1 vdd vdd sg13_hv_pmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMGC2 vcp vcp vc1 vdd sg13_hv_pmos w=10u l=1u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMGC3 vcp vbn vss vss sg13_hv_nmos w=5u l=4u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u

* PTAT LOOP
* 1.5 uA a branch, pair long and wide for a low offset and little DIBL
XMB1 vgn vgn ea vss sg13_hv_nmos w=40u l=8u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XMB2 vgp vgn eb vss sg13_hv_nmos w=40u l=8u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XMB3 vgn vgp vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMB4 vgp vgp vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XQA vss vss ea pnpMPA
* 36 kohm sets the PTAT current
XRB1 eb eq vss rppd w=1u l=138u b=0 m=1
* eight units around XQA
XQB1 vss vss eq pnpMPA
XQB2 vss vss eq pnpMPA
XQB3 vss vss eq pnpMPA
XQB4 vss vss eq pnpMPA
XQB5 vss vss eq pnpMPA
XQB6 vss vss eq pnpMPA
XQB7 vss vss eq pnpMPA
XQB8 vss vss eq pnpMPA

* PTAT START-UP
XMBU bst vss vdd vdd sg13_hv_pmos w=0.5u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* Sense the loop current through a replica of XMB1 and XQA rather than the gate level,
* because the loop regenerates only slowly at low current and must not be released there.
XMBD bst vgn es vss sg13_hv_nmos w=80u l=8u ng=8 as=15p ad=12p ps=103u pd=82.4u
XQS1 vss vss es pnpMPA
XQS2 vss vss es pnpMPA
* weak, so that it pushes the loop without clamping vgp
XMBS vgp bst vgn vss sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* CTAT CURRENT
* XMB6 carries the PTAT current like XMB1, so sc repeats the emitter level of XQA
XMB5 xc vgp vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMB6 xc vgn sc vss sg13_hv_nmos w=40u l=8u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
* loop probe, a 0 V break of the CTAT copy loop at XMB7's gate; AC only in the stability bench
Vt_ctat xc xcg DC 0 AC {vt_ctat}
It_ctat vss xcg DC 0 AC {it_ctat}
XMB7 sc xcg vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
* ratio to XRB1 sets the temperature coefficient
XRB2 sc vss vss rppd w=1u l=1111u b=0 m=1
XCB1 xc vdd cap_cmim w=10u l=10u m=1

* REFERENCE CURRENT SUMS
* XMB7 copy plus twice the PTAT current gives the CTAT current plus one PTAT current
XMB8 gb vgp vdd vdd sg13_hv_pmos w=40u l=10u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XMB9 gb xc vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMB10 xo vgp vdd vdd sg13_hv_pmos w=40u l=10u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XMB11 xo xc vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMB14 vcmr vgp vdd vdd sg13_hv_pmos w=40u l=10u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XMB15 vcmr xc vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6p ad=3p ps=41.2u pd=20.6u

* VBG
* replica drop above the 1.2 V resistor
XMBR gb gb tb vss sg13_hv_nmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XRBB tb vss vss rppd w=1u l=1114u b=0 m=1
* flipped follower: XMB12 carries the replica's current, so vbg repeats tb at low impedance
XMB12 xo gb vbg vss sg13_hv_nmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
* loop probe, a 0 V break of the follower loop at XMB13's gate; AC only in the stability bench
Vt_bg xo xog DC 0 AC {vt_bg}
It_bg vss xog DC 0 AC {it_bg}
XMB13 vbg xog vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 8 uA bleed keeps XMB13 on with no ladder
XRBL vbg vss vss rppd w=1u l=577u b=0 m=1
* dominant pole of the follower loop, 64 degrees or more with and without the ladder
XCB2 xo vdd cap_cmim w=60u l=60u m=1
XCBG vbg vss cap_cmim w=36.5u l=36.5u m=1

* VCM
XRBC vcmr vss vss rppd w=1u l=1484u b=0 m=1
XCBC vcmr vss cap_cmim w=36.5u l=36.5u m=1
* Follower, so that the parking switches of the ladder and the CMFB gates cannot pull vcm.
* 40 uA tail, four copies of XMG1
XMV0 vt vbn vss vss sg13_hv_nmos w=40u l=4u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
* pair, gm about 0.22 mS, 2 um long for a low offset
XMV1 vx vcmr vt vss sg13_hv_nmos w=40u l=2u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
XMV2 vcmo vcm vt vss sg13_hv_nmos w=40u l=2u ng=4 as=9p ad=6p ps=61.8u pd=41.2u
* mirror, its pole far above the 1.3 MHz unity gain
XMV3 vx vx vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMV4 vcmo vx vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
* loop probe, a 0 V break at the follower's output; AC only in the stability bench
Vt_vcm vcmo vcm DC 0 AC {vt_vcm}
It_vcm vss vcm DC 0 AC {it_vcm}
* 20 pF, the dominant pole (117 degrees at tt, ss_cold and ff_cold) and the reservoir for the
* switch charge, about 0.5 pC at a range edge
XCBV vcm vss cap_cmim w=115u l=115u m=1
* Start-up path, 100 kohm. Below the pair's threshold the follower holds vcm at vss, and
* transients that released it abruptly stopped with "timestep too small" at vbn. It lowers the
* DC loop gain to 14, so the follower's offset reaches vcm about five times and vcm sits
* 12 mV higher at tt (17 mV at ff_cold).
XRBV vcmr vcm vss rppd w=1u l=385u b=0 m=1

* OUTPUTS
* 10 uA each, cascoded so that the current holds from 3.0 to 3.6 V
XMO0 co0 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK0 ibias_g0 vcp co0 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO1 co1 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK1 ibias_g1 vcp co1 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO2 co2 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK2 ibias_g2 vcp co2 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO3 co3 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK3 ibias_g3 vcp co3 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO4 co4 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK4 ibias_g4 vcp co4 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO5 co5 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK5 ibias_g5 vcp co5 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO6 co6 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK6 ibias_g6 vcp co6 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO7 co7 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK7 ibias_g7 vcp co7 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO8 co8 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK8 ibias_g8 vcp co8 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO9 co9 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK9 ibias_g9 vcp co9 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO10 co10 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK10 ibias_g10 vcp co10 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO11 co11 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK11 ibias_amp vcp co11 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO12 co12 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK12 ibias_t0 vcp co12 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO13 co13 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK13 ibias_t1 vcp co13 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO14 co14 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK14 ibias_t2 vcp co14 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO15 co15 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK15 ibias_t3 vcp co15 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO16 co16 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK16 ibias_t4 vcp co16 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO17 co17 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK17 ibias_t5 vcp co17 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO18 co18 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK18 ibias_t6 vcp co18 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMO19 co19 vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
XMK19 ibias_t7 vcp co19 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u

* WIRING ESTIMATES
* Every internal node carries its wiring too. Without it the start-up and PTAT nodes had only
* gate and junction capacitance, and slow supply ramps stopped in the solver at their release.
Cwvbn vbn vss 50f
Cwgs gs vss 50f
Cwgst gst vss 20f
Cwbst bst vss 20f
Cwvgn vgn vss 50f
Cwea ea vss 30f
Cweb eb vss 30f
Cweq eq vss 50f
Cwes es vss 30f
Cwsc sc vss 30f
Cwgb gb vss 30f
Cwtb tb vss 30f
Cwxo xo vss 20f
Cwvc1 vc1 vss 20f
Cwvt vt vss 30f
Cwvx vx vss 30f
Cwvcmo vcmo vss 20f
Cwvcmr vcmr vss 30f
Cwvbp vbp vss 100f
Cwvcp vcp vss 100f
Cwvgp vgp vss 50f
Cwxc xc vss 50f
Cwg0 ibias_g0 vss 30f
Cwg1 ibias_g1 vss 30f
Cwg2 ibias_g2 vss 30f
Cwg3 ibias_g3 vss 30f
Cwg4 ibias_g4 vss 30f
Cwg5 ibias_g5 vss 30f
Cwg6 ibias_g6 vss 30f
Cwg7 ibias_g7 vss 30f
Cwg8 ibias_g8 vss 30f
Cwg9 ibias_g9 vss 30f
Cwg10 ibias_g10 vss 30f
Cwamp ibias_amp vss 30f
Cwt0 ibias_t0 vss 30f
Cwt1 ibias_t1 vss 30f
Cwt2 ibias_t2 vss 30f
Cwt3 ibias_t3 vss 30f
Cwt4 ibias_t4 vss 30f
Cwt5 ibias_t5 vss 30f
Cwt6 ibias_t6 vss 30f
Cwt7 ibias_t7 vss 30f
.ends amaf_bias
