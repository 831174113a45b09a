amaf stability: loop gains by Tian's method
* Each loop has its own circuit and bias, and is broken by a probe pair named Vt_NAME and It_NAME.
* Both runs are written for every probe, and the post script turns them into phase margins.
.param tian=0
* INPUT AMPLIFIER DIFFERENTIAL LOOP
* Both outputs are opened at fbp and fbn, between the amplifier and its feedback network, and
* driven in antiphase, which injects the differential mode only.
Xbias_dm dm_vbg dm_vcm dm_g0 dm_g1 dm_g2 dm_g3 dm_g4 dm_g5 dm_g6 dm_g7 dm_g8 dm_g9 dm_g10 dm_iamp
+ dm_t0 dm_t1 dm_t2 dm_t3 dm_t4 dm_t5 dm_t6 dm_t7 vdd 0 amaf_bias
Vdm_in dm_vs 0 0.5
Rdm_in dm_vs dm_vin 75
Vdm_ref dm_vr 0 0.5
Rdm_ref dm_vr dm_vref 75
Xdm_amp dm_vin dm_vref dm_a dm_an dm_b dm_bn dm_vcm dm_iamp vdd 0 amaf_inamp
* ladder input gates
Cdm_p dm_a 0 0.4p
Cdm_n dm_an 0 0.4p
Vt_inamp_dm dm_a dm_b DC 0 AC {1-tian}
It_inamp_dm 0 dm_b DC 0 AC {tian}
Vt_inamp_dmn dm_an dm_bn DC 0 AC {-(1-tian)}
It_inamp_dmn 0 dm_bn DC 0 AC {-tian}

* INPUT AMPLIFIER COMMON-MODE LOOP
* Both outputs are opened at fbp and fbn and driven in phase, which opens the common-mode
* feedback through its sense resistors.
Xbias_cm cm_vbg cm_vcm cm_g0 cm_g1 cm_g2 cm_g3 cm_g4 cm_g5 cm_g6 cm_g7 cm_g8 cm_g9 cm_g10 cm_iamp
+ cm_t0 cm_t1 cm_t2 cm_t3 cm_t4 cm_t5 cm_t6 cm_t7 vdd 0 amaf_bias
Vcm_in cm_vs 0 0.5
Rcm_in cm_vs cm_vin 75
Vcm_ref cm_vr 0 0.5
Rcm_ref cm_vr cm_vref 75
Xcm_amp cm_vin cm_vref cm_a cm_an cm_b cm_bn cm_vcm cm_iamp vdd 0 amaf_inamp
* ladder input gates
Ccm_p cm_a 0 0.4p
Ccm_n cm_an 0 0.4p
Vt_inamp_cm cm_a cm_b DC 0 AC {1-tian}
It_inamp_cm 0 cm_b DC 0 AC {tian}
Vt_inamp_cmn cm_an cm_bn DC 0 AC {1-tian}
It_inamp_cmn 0 cm_bn DC 0 AC {tian}

* LADDER COMMON-MODE LOOP
* The L4 node has the least capacitance per cell. Its two cells share the node symmetrically, so
* opening both loops together equals one cell with its 5.06 pF share, probed here in both ranges.
* Both sense lines are broken and driven in phase, which injects common mode only.
Xbias_lc lc_vbg lc_vcm lc_i0 lc_i1 lc_i2 lc_i3 lc_i4 lc_i5 lc_i6 lc_i7 lc_i8 lc_i9 lc_i10 lc_iamp
+ lc_t0 lc_t1 lc_t2 lc_t3 lc_t4 lc_t5 lc_t6 lc_t7 vdd 0 amaf_bias
Vlc_vf lc_vfs 0 1.9
Rlc_vf lc_vfs lc_vf 10k

* full range, 5.06 pF a side
Xlc_full lc_vcm lc_vcm lcf_op lcf_on lcf_sp lcf_sn lc_vcm lc_vf 0 0 vdd lc_i0 vdd 0 amaf_gm
XClcf_p lcf_op 0 cap_cmim w=56.57u l=56.57u m=1
XClcf_n lcf_on 0 cap_cmim w=56.57u l=56.57u m=1
Clcf_wp lcf_op 0 0.25p
Clcf_wn lcf_on 0 0.25p
Vt_ladder_cm_full lcf_op lcf_sp DC 0 AC {1-tian}
It_ladder_cm_full 0 lcf_sp DC 0 AC {tian}
Vt_ladder_cm_fulln lcf_on lcf_sn DC 0 AC {1-tian}
It_ladder_cm_fulln 0 lcf_sn DC 0 AC {tian}

* half range, 10.12 pF a side
Xlc_half lc_vcm lc_vcm lch_op lch_on lch_sp lch_sn lc_vcm lc_vf 0 0 vdd lc_i1 vdd 0 amaf_gm
XClch_p lch_op 0 cap_cmim w=81.06u l=81.06u m=1
XClch_n lch_on 0 cap_cmim w=81.06u l=81.06u m=1
Clch_wp lch_op 0 0.25p
Clch_wn lch_on 0 0.25p
Vt_ladder_cm_half lch_op lch_sp DC 0 AC {1-tian}
It_ladder_cm_half 0 lch_sp DC 0 AC {tian}
Vt_ladder_cm_halfn lch_on lch_sn DC 0 AC {1-tian}
It_ladder_cm_halfn 0 lch_sn DC 0 AC {tian}

* RESIDUE LOOP
* The probe opens the loop between the servo output (rs_a) and the replica gate (rs_b), where
* the ladder's gates hang.
Xbias_rs rs_vbg rs_vcm rs_g0 rs_g1 rs_g2 rs_g3 rs_g4 rs_g5 rs_g6 rs_g7 rs_g8 rs_g9 rs_g10 rs_amp
+ rs_t0 rs_t1 rs_t2 rs_t3 rs_t4 rs_t5 rs_t6 rs_t7 vdd 0 amaf_bias

* mid-segment residue from vbg, vseg 0.75 V and vhalf 0.8125 V
XRrs_top rs_vbg rs_vhalf 0 rppd w=1u l=241.1u b=0 m=1
XRrs_mid rs_vhalf rs_vseg 0 rppd w=1u l=38.65u b=0 m=1
XRrs_bot rs_vseg 0 0 rppd w=1u l=466.8u b=0 m=1

Xrs rs_vhalf rs_vseg rs_a rs_b rs_vcm rs_t0 vdd 0 amaf_resid
* eleven ladder triode gates with wiring
Crs_load rs_b 0 0.7p
Vt_resid rs_a rs_b DC 0 AC {1-tian}
It_resid 0 rs_b DC 0 AC {tian}

* BIAS LOOPS
* The vbg follower, the CTAT copy and the vcm follower are broken inside amaf_bias by its own 0 V probes, whose
* AC values the instance parameters set. The follower is probed bare and with the tuning
* interface's two reference ladders, 240 kohm each from 1.2 V.
Xbias_bgb bgb_vbg bgb_vcm bgb_g0 bgb_g1 bgb_g2 bgb_g3 bgb_g4 bgb_g5 bgb_g6 bgb_g7 bgb_g8 bgb_g9
+ bgb_g10 bgb_amp bgb_t0 bgb_t1 bgb_t2 bgb_t3 bgb_t4 bgb_t5 bgb_t6 bgb_t7 vdd 0 amaf_bias
+ vt_bg={1-tian} it_bg={tian}
Xbias_bgl bgl_vbg bgl_vcm bgl_g0 bgl_g1 bgl_g2 bgl_g3 bgl_g4 bgl_g5 bgl_g6 bgl_g7 bgl_g8 bgl_g9
+ bgl_g10 bgl_amp bgl_t0 bgl_t1 bgl_t2 bgl_t3 bgl_t4 bgl_t5 bgl_t6 bgl_t7 vdd 0 amaf_bias
+ vt_bg={1-tian} it_bg={tian}
XRbgl_1 bgl_vbg 0 0 rppd w=1u l=923u b=0 m=1
XRbgl_2 bgl_vbg 0 0 rppd w=1u l=923u b=0 m=1
Cbgl_w bgl_vbg 0 0.5p
Xbias_ct ct_vbg ct_vcm ct_g0 ct_g1 ct_g2 ct_g3 ct_g4 ct_g5 ct_g6 ct_g7 ct_g8 ct_g9
+ ct_g10 ct_amp ct_t0 ct_t1 ct_t2 ct_t3 ct_t4 ct_t5 ct_t6 ct_t7 vdd 0 amaf_bias
+ vt_ctat={1-tian} it_ctat={tian}
Xbias_vc vc_vbg vc_vcm vc_g0 vc_g1 vc_g2 vc_g3 vc_g4 vc_g5 vc_g6 vc_g7 vc_g8 vc_g9
+ vc_g10 vc_amp vc_t0 vc_t1 vc_t2 vc_t3 vc_t4 vc_t5 vc_t6 vc_t7 vdd 0 amaf_bias
+ vt_vcm={1-tian} it_vcm={tian}
* eleven CMFB reference gates and the parked plates' wiring
Cvc_load vc_vcm 0 1p

Vsup vdd 0 {vdd}
.options method=gear reltol=1e-4

.control
foreach run 0 1
  alterparam tian=$run
  reset
  ac dec 40 1e3 1e10
  wrdata tian_inamp_dm_{$run}.txt v(dm_a) v(dm_b) i(vt_inamp_dm)
  wrdata tian_inamp_cm_{$run}.txt v(cm_a) v(cm_b) i(vt_inamp_cm)
  wrdata tian_ladder_cm_full_{$run}.txt v(lcf_op) v(lcf_sp) i(vt_ladder_cm_full)
  wrdata tian_ladder_cm_half_{$run}.txt v(lch_op) v(lch_sp) i(vt_ladder_cm_half)
  wrdata tian_resid_{$run}.txt v(rs_a) v(rs_b) i(vt_resid)
  wrdata tian_vbg_bare_{$run}.txt v(xbias_bgb.xo) v(xbias_bgb.xog) i(v.xbias_bgb.vt_bg)
  wrdata tian_vbg_ladder_{$run}.txt v(xbias_bgl.xo) v(xbias_bgl.xog) i(v.xbias_bgl.vt_bg)
  wrdata tian_ctat_{$run}.txt v(xbias_ct.xc) v(xbias_ct.xcg) i(v.xbias_ct.vt_ctat)
  wrdata tian_vcm_{$run}.txt v(xbias_vc.vcmo) v(vc_vcm) i(v.xbias_vc.vt_vcm)
end
.endc
.end
