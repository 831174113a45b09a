amaf gm: transconductor THD, Gm and integrator phase at every code
* THD cell: outputs loaded by 1 kohm of rppd to vcm (R Gm = 0.2), so the figure is the cell's own.
* Phase cell: the L4 node's share of 5.06 pF per side, sensing its own outputs as in the ladder.
* The AC runs hold the phase cell alone (cell=0) and the transients the THD cell alone (cell=1).
* The phase cell's DC loop is kept out of the transients, where its large elements stopped the
* first step of a mismatch sample with "timestep too small".
.param cell=0 amp=0.15
Xbias vbg vcm ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 iamp it0 it1 it2 it3 it4 it5 it6 it7 vdd 0 amaf_bias

.if (cell == 1)

* THD
Xthd tip tin top ton top ton vcm vf c0 c1 c2 ib0 vdd 0 amaf_gm
* The loads and the drive take vcm through a buffer and a 1 ms low-pass, because load current
* into the bias's own vcm moved the cell's reference with corner and mismatch.
Evcmf vcmf 0 vcm 0 1
Rvcmf vcmf vcmq 1k
Cvcmf vcmq 0 1u
Evcm vcml 0 vcmq 0 1
XRtp top vcml 0 rppd w=1u l=3.4u b=0 m=1
XRtn ton vcml 0 rppd w=1u l=3.4u b=0 m=1
Ctp top 0 0.2p
Ctn ton 0 0.2p
Bsp sp 0 V = v(vcmq) + amp*sin(6.283185307e6*time)
Bsn sn 0 V = v(vcmq) - amp*sin(6.283185307e6*time)
Rsp sp tip 100
Rsn sn tin 100

.else

* PHASE
Xph pip pin pop pon pop pon vcm vf c0 c1 c2 ib1 vdd 0 amaf_gm
Cpp pop 0 5.06p
Cpn pon 0 5.06p
* The cell alone is an open integrator, so a mismatch offset drives its outputs to a rail. Each
* input takes its DC from the opposite output through a buffer and a 1e6 s low-pass, which
* closes the differential loop at DC only, and its AC from a source in series. Inductors are
* not used for this, because under KLU every operating point with them failed and fell back to
* a transient one, which left the cell at a rail.
Efp fp 0 pon 0 1
Rfp fp fpl 100meg
Cfp fpl 0 10m
Vap pip fpl DC 0 AC 0.5
Efn fn 0 pop 0 1
Rfn fn fnl 100meg
Cfn fnl 0 10m
Van pin fnl DC 0 AC -0.5

.endif

* CONTROLS
* The code bits are vdd times the gain of each source, set by the runs below.
Vsup vdd 0 {vdd}
Vvf vfs 0 1.9
Rvf vfs vf 10k
Ec0 c0s 0 vdd 0 0
Rc0 c0s c0 1k
Ec1 c1s 0 vdd 0 0
Rc1 c1s c1 1k
Ec2 c2s 0 vdd 0 0
Rc2 c2s c2 1k
.options method=gear reltol=1e-4

.control
* Fine levels, the same as VFINE of the post script. The vfine range that the tuning bench finds
* at every corner and crossing lies between the outer two (rows tuning_vfine_low and
* tuning_vfine_high hold it there), and below about 0.9 V the triode is off and the cell no
* longer changes. ngspice writes a level such as 1.0 as 1 in the file names.
set levels = ( 0.8 1.7 2.6 )

* GM AND PHASE
* 10 Hz for Gm Rout, 5.5 MHz for Gm and the phase. ngspice returns only the first point of a
* linear sweep of two, so the sweep has three.
save pop pon
foreach vf $levels
  alter vvf dc = $vf
  foreach b2 0 1
    alter ec2 gain = $b2
    foreach b1 0 1
      alter ec1 gain = $b1
      foreach b0 0 1
        alter ec0 gain = $b0
        ac lin 3 10 5.5e6
        let vdiff = v(pop) - v(pon)
        wrdata gm_ac_{$b2}{$b1}{$b0}_{$vf}.txt vdiff
        destroy all
      end
    end
  end
end

* THD
* The transient starts from the operating point with the tone at zero and settles within
* 0.3 us. The post script reads the last whole period.
alterparam cell=1
reset
save top ton
foreach vf $levels
  alter vvf dc = $vf
  foreach b2 0 1
    alter ec2 gain = $b2
    foreach b1 0 1
      alter ec1 gain = $b1
      foreach b0 0 1
        alter ec0 gain = $b0
        tran 5n 1.3u 0.25u 5n
        let vout = v(top) - v(ton)
        wrdata gm_tran_{$b2}{$b1}{$b0}_{$vf}.txt vout
        destroy all
      end
    end
  end
end
.endc
.end
