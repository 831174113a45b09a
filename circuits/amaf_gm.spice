* Amaf transconductor
.subckt amaf_gm inp inn outp outn senp senn vcm vfine c0 c1 c2 ibias vdd vss

* BIAS
* 10 uA reference diode, long so that the 30x sinks copy it despite their lower Vds
XMB0 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 10 uA into the PMOS load reference
XMB1 vbp ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* load reference, 1/20 of a fixed load
XMB2 vbp vbp vdd vdd sg13_hv_pmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* NMOS cascode gate follows the pair's source level
* replica of the pair at 1/15 density offset by the 5 uA feed, source level without signal
XMR1 vdd vcm srep vss sg13_hv_nmos w=5.33u l=0.6u ng=1 as=1.6p ad=1.6p ps=11.3u pd=11.3u
* 25 uA sink under the replica
XMR2 srep ibias vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* 5 uA feed of the cascode bias diode
XMR3 vcasn vbp vdd vdd sg13_hv_pmos w=1.5u l=1u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
* narrow long diode, drops one Vgs plus the pair's Vds margin
XMR4 vcasn vcasn srep vss sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* PMOS cascode gate
* 5 uA feed
XMQ0 vcasp ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* narrow long diode, one Vsg below vdd plus the load's Vds margin
XMQ1 vcasp vcasp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* SINKS
* 300 uA each, 30x the reference at Vdsat 0.25 V
XMS1 sa ibias vss vss sg13_hv_nmos w=120u l=2u ng=12 as=21p ad=18p ps=144u pd=124u
XMS2 sb ibias vss vss sg13_hv_nmos w=120u l=2u ng=12 as=21p ad=18p ps=144u pd=124u

* PAIR
* wide for gm near 2 mS, so 2/gm stays small against the degeneration
XM1 da inp sa vss sg13_hv_nmos w=80u l=0.6u ng=8 as=15p ad=12p ps=103u pd=82.4u
XM2 db inn sb vss sg13_hv_nmos w=80u l=0.6u ng=8 as=15p ad=12p ps=103u pd=82.4u

* NMOS CASCODES
* wide and 1 um long: Vdsat near 0.15 V keeps them saturated hot and fast, and the
* longer channel raises their own gm ro, so Gm Rout stays above 400 at every corner
XMC1 outn vcasn da vss sg13_hv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
XMC2 outp vcasn db vss sg13_hv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u

* LOADS
* fixed part, 200 uA, 20x the reference
XMP1 pa vbp vdd vdd sg13_hv_pmos w=60u l=1u ng=6 as=10.5p ad=9p ps=72u pd=62u
XMP2 pb vbp vdd vdd sg13_hv_pmos w=60u l=1u ng=6 as=10.5p ad=9p ps=72u pd=62u
* CMFB part, 100 uA, 5x the CMFB diode, covers the mirror errors of both rails
XMP3 pa vcmfb vdd vdd sg13_hv_pmos w=30u l=1u ng=4 as=6.75p ad=4.5p ps=41.4u pd=27.6u
XMP4 pb vcmfb vdd vdd sg13_hv_pmos w=30u l=1u ng=4 as=6.75p ad=4.5p ps=41.4u pd=27.6u
* PMOS cascodes
* twice as wide and long as the first cut: at 0.5 um they had 0.63 V of Vsd against
* 0.32 V of Vdsat and 41 uS of gds hot; 160/1 halves Vdsat and gds
XMP5 outn vcasp pa vdd sg13_hv_pmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
XMP6 outp vcasp pb vdd sg13_hv_pmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u

* DEGENERATION
* The branches are drawn as bars of 14 to 17 um in one common-centroid array, so a split
* branch is written as its series bars. Each bar adds its own two heads, and the lengths keep
* every branch within 0.05 % of the single resistor it replaces.
* always-on branch, 8.8 kohm, sets the bottom of the tuning range
XRD0A sa r0m vss rppd w=1u l=16.76u b=0 m=1
XRD0B r0m sb vss rppd w=1u l=16.76u b=0 m=1
* 4G branch, 7.5 kohm in two halves, switched at its mid-point
XRD1 sa m2a vss rppd w=1u l=14.4u b=0 m=1
XRD2 m2b sb vss rppd w=1u l=14.4u b=0 m=1
* switch sits at the common mode, so its Ron barely moves the gain
XSW2 m2a c2 m2b vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
* 2G branch, 15 kohm, each half two bars
XRD3A sa r3a vss rppd w=1u l=14.26u b=0 m=1
XRD3B r3a m1a vss rppd w=1u l=14.26u b=0 m=1
XRD4A m1b r3b vss rppd w=1u l=14.26u b=0 m=1
XRD4B r3b sb vss rppd w=1u l=14.26u b=0 m=1
XSW1 m1a c1 m1b vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* G branch, 30 kohm, the coarse step, each half four bars
XRD5A sa r5a1 vss rppd w=1u l=14.22u b=0 m=1
XRD5B r5a1 r5a2 vss rppd w=1u l=14.22u b=0 m=1
XRD5C r5a2 r5a3 vss rppd w=1u l=14.22u b=0 m=1
XRD5D r5a3 m0a vss rppd w=1u l=14.22u b=0 m=1
XRD6A m0b r5b3 vss rppd w=1u l=14.22u b=0 m=1
XRD6B r5b3 r5b2 vss rppd w=1u l=14.22u b=0 m=1
XRD6C r5b2 r5b1 vss rppd w=1u l=14.22u b=0 m=1
XRD6D r5b1 sb vss rppd w=1u l=14.22u b=0 m=1
XSW0 m0a c0 m0b vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
* fine-tune triode, long so that it stays a linear resistor
XMT sa vfine sb vss sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* zero placed above the band, smallest MIM
XCC sa sb cap_cmim w=2u l=2u m=1

* CMFB
* 20 uA tails
XMF1 ta ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMF2 tb ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* sense pairs at the gates, long for a wide linear range
XMF3 xs senp ta vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF4 vcmfb vcm ta vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF5 xs senn tb vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMF6 vcmfb vcm tb vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* diodes, 20 uA each
XMF7 xs xs vdd vdd sg13_hv_pmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMF8 vcmfb vcmfb vdd vdd sg13_hv_pmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u

.ends amaf_gm
