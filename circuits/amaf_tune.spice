* Amaf tuning interface
.subckt amaf_tune vcal vbg c0 c1 c2 vfine vcm ibias_t0 ibias_t1 ibias_t2 ibias_t3 ibias_t4 ibias_t5
+ ibias_t6 ibias_t7 vdd vss

* VCAL DIVIDER
* four equal 50 kohm units, so vhalf sits at vcal/2 with 50 kohm source resistance
XRV1 vcal vcal1 vss rppd w=1u l=192u b=0 m=1
XRV2 vcal1 vhalf vss rppd w=1u l=192u b=0 m=1
XRV3 vhalf vcal3 vss rppd w=1u l=192u b=0 m=1
XRV4 vcal3 vss vss rppd w=1u l=192u b=0 m=1

* THRESHOLD LADDERS
* Two matched ladders from vbg, 25 kohm units of 125 mV at vhalf, 5 uA each. The comparators
* see only their own ladder, because a segment switch that couples or shorts a tap while its
* comparator is deciding feeds the decision back and can hold the comparator at mid-rail.
* The top piece is 0.6 of a unit (vbg 1.200 V over tap7 1.125 V).
XRT8 vbg tap7 vss rppd w=1u l=57.5u b=0 m=1
XRT7 tap7 tap6 vss rppd w=1u l=96u b=0 m=1
XRT6 tap6 tap5 vss rppd w=1u l=96u b=0 m=1
XRT5 tap5 tap4 vss rppd w=1u l=96u b=0 m=1
XRT4 tap4 tap3 vss rppd w=1u l=96u b=0 m=1
XRT3 tap3 tap2 vss rppd w=1u l=96u b=0 m=1
XRT2 tap2 tap1 vss rppd w=1u l=96u b=0 m=1
XRT1 tap1 tap0 vss rppd w=1u l=96u b=0 m=1
XRT0 tap0 tapb vss rppd w=1u l=96u b=0 m=1
XRTB tapb vss vss rppd w=1u l=96u b=0 m=1
XRS8 vbg seg7 vss rppd w=1u l=57.5u b=0 m=1
XRS7 seg7 seg6 vss rppd w=1u l=96u b=0 m=1
XRS6 seg6 seg5 vss rppd w=1u l=96u b=0 m=1
XRS5 seg5 seg4 vss rppd w=1u l=96u b=0 m=1
XRS4 seg4 seg3 vss rppd w=1u l=96u b=0 m=1
XRS3 seg3 seg2 vss rppd w=1u l=96u b=0 m=1
XRS2 seg2 seg1 vss rppd w=1u l=96u b=0 m=1
XRS1 seg1 seg0 vss rppd w=1u l=96u b=0 m=1
XRS0 seg0 segb vss rppd w=1u l=96u b=0 m=1
XRSB segb vss vss rppd w=1u l=96u b=0 m=1

* COMPARATORS
Xcmp1 vhalf tap1 t1 ibias_t1 vdd vss amaf_cmp
Xcmp2 vhalf tap2 t2 ibias_t2 vdd vss amaf_cmp
Xcmp3 vhalf tap3 t3 ibias_t3 vdd vss amaf_cmp
Xcmp4 vhalf tap4 t4 ibias_t4 vdd vss amaf_cmp
Xcmp5 vhalf tap5 t5 ibias_t5 vdd vss amaf_cmp
Xcmp6 vhalf tap6 t6 ibias_t6 vdd vss amaf_cmp
Xcmp7 vhalf tap7 t7 ibias_t7 vdd vss amaf_cmp

* ENCODER
Xenc t1 t2 t3 t4 t5 t6 t7 e0 e1 e2 vdd vss amaf_enc

* CODE LINE LOW-PASS
* The encoder passes through other codes, 000 among them, for 1 to 3 ns at a thermometer step.
* 100 kohm into 1 pF plus the switch gates gives about 140 ns, so such an excursion moves a
* degeneration switch gate by under 3 % of the supply and no branch changes state.
XRE0A e0 e0m vss rppd w=1u l=192u b=0 m=1
XRE0B e0m c0 vss rppd w=1u l=192u b=0 m=1
XCE0 c0 vss cap_cmim w=25.82u l=25.82u m=1
XRE1A e1 e1m vss rppd w=1u l=192u b=0 m=1
XRE1B e1m c1 vss rppd w=1u l=192u b=0 m=1
XCE1 c1 vss cap_cmim w=25.82u l=25.82u m=1
XRE2A e2 e2m vss rppd w=1u l=192u b=0 m=1
XRE2B e2m c2 vss rppd w=1u l=192u b=0 m=1
XCE2 c2 vss cap_cmim w=25.82u l=25.82u m=1

* SEGMENT SELECT
* inverted thermometer
XI1N u1 t1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI1P u1 t1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XI2N u2 t2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI2P u2 t2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XI3N u3 t3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI3P u3 t3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XI4N u4 t4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI4P u4 t4 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XI5N u5 t5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI5P u5 t5 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XI6N u6 t6 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI6P u6 t6 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XI7N u7 t7 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI7P u7 t7 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* one-hot selects, sb_k = !(t_k u_k+1), s_k = !sb_k
* On a falling code the new select goes through one more gate than the old one, so it breaks
* before it makes. A rising code overlaps for a few ns, which only shorts two taps of the
* selector's own ladder.
XB0N sb0 u1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XB0P sb0 u1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB1A sb1 t1 sb1s vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB1B sb1s u2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB1C sb1 t1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB1D sb1 u2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB2A sb2 t2 sb2s vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB2B sb2s u3 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB2C sb2 t2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB2D sb2 u3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB3A sb3 t3 sb3s vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB3B sb3s u4 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB3C sb3 t3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB3D sb3 u4 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB4A sb4 t4 sb4s vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB4B sb4s u5 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB4C sb4 t4 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB4D sb4 u5 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB5A sb5 t5 sb5s vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB5B sb5s u6 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB5C sb5 t5 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB5D sb5 u6 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB6A sb6 t6 sb6s vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB6B sb6s u7 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB6C sb6 t6 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB6D sb6 u7 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XB7N s7 u7 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XB7P s7 u7 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS0N s0 sb0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS0P s0 sb0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS1N s1 sb1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS1P s1 sb1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS2N s2 sb2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS2P s2 sb2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS3N s3 sb3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS3P s3 sb3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS4N s4 sb4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS4P s4 sb4 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS5N s5 sb5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS5P s5 sb5 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS6N s6 sb6 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS6P s6 sb6 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* segment switches, seg k to vseg
XG0N seg0 s0 vseg vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG0P seg0 sb0 vseg vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG1N seg1 s1 vseg vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG1P seg1 sb1 vseg vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG2N seg2 s2 vseg vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG2P seg2 sb2 vseg vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG3N seg3 s3 vseg vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG3P seg3 sb3 vseg vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG4N seg4 s4 vseg vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG4P seg4 sb4 vseg vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG5N seg5 s5 vseg vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG5P seg5 sb5 vseg vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG6N seg6 s6 vseg vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG6P seg6 sb6 vseg vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG7N seg7 s7 vseg vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XG7P seg7 u7 vseg vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* RESIDUE LOOP
Xresid vhalf vseg vfine vfine vcm ibias_t0 vdd vss amaf_resid

* WIRING ESTIMATES
Cwvh vhalf vss 60f
Cwvs vseg vss 30f
Cws0 seg0 vss 20f
Cws1 seg1 vss 20f
Cws2 seg2 vss 20f
Cws3 seg3 vss 20f
Cws4 seg4 vss 20f
Cws5 seg5 vss 20f
Cws6 seg6 vss 20f
Cws7 seg7 vss 20f
Cwt1 tap1 vss 20f
Cwt2 tap2 vss 20f
Cwt3 tap3 vss 20f
Cwt4 tap4 vss 20f
Cwt5 tap5 vss 20f
Cwt6 tap6 vss 20f
Cwt7 tap7 vss 20f
Cwc0 c0 vss 50f
Cwc1 c1 vss 50f
Cwc2 c2 vss 50f
Cwe0 e0 vss 20f
Cwe1 e1 vss 20f
Cwe2 e2 vss 20f
.ends amaf_tune
