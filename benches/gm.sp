amaf gm: transconductor THD, Gm and integrator phase at every code
* THD cell: outputs loaded by 1 kohm of rppd to vcm (R Gm = 0.2), so the figure is the cell's own.
* Phase cell: the L4 node's share of 5.06 pF per side, sensing its own outputs as in the ladder.
.param code=0 vfine=1.9 amp=0.15
Xbias vbg vcm ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 iamp it0 it1 it2 it3 it4 it5 it6 it7 vdd 0 amaf_bias

* THD
Xthd tip tin top ton top ton vcm vf c0 c1 c2 ib0 vdd 0 amaf_gm
* The loads return to a copy of vcm: load current into the bias's own vcm moved the cell's
* reference with corner and mismatch. Every bench source takes vcm through a 1 ms low-pass, so
* that no ideal source ties a transient to the bias: reading vcm directly, the first step of
* some mismatch samples' transients stopped with "timestep too small" at xbias.vt.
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

* PHASE
Xph pip pin pop pon pop pon vcm vf c0 c1 c2 ib1 vdd 0 amaf_gm
Cpp pop 0 5.06p
Cpn pon 0 5.06p
* The cell alone is an open integrator, so a mismatch offset drove its outputs to a rail. Each
* input takes its DC from the opposite output through 1 GH, which closes the differential loop
* at DC only (6e10 ohm at 10 Hz), and its AC from the source through 1 F.
Bap ap 0 V = v(vcmq)
Vap pipac ap DC 0 AC 0.5
Cap pipac pip 1
Lap pon pip 1e9
Ban an 0 V = v(vcmq)
Van pinac an DC 0 AC -0.5
Can pinac pin 1
Lan pop pin 1e9

* CONTROLS
Vsup vdd 0 {vdd}
Vvf vfs 0 {vfine}
Rvf vfs vf 10k
Vc0 c0s 0 {vdd*(code-2*floor(code/2))}
Rc0 c0s c0 1k
Vc1 c1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Rc1 c1s c1 1k
Vc2 c2s 0 {vdd*floor(code/4)}
Rc2 c2s c2 1k
.options method=gear reltol=1e-4

.control
foreach vf 1.5 1.9 2.3
  foreach cd 0 1 2 3 4 5 6 7
    alterparam code=$cd
    alterparam vfine=$vf
    reset
    ac dec 1 10 1e5
    let vdiff = v(pop)-v(pon)
    wrdata gm_low_{$cd}_{$vf}.txt vdiff
    ac lin 1 5.5e6 5.5e6
    let vdiff = v(pop)-v(pon)
    wrdata gm_band_{$cd}_{$vf}.txt vdiff
    tran 2n 2.2u 1u 2n
    let vout = v(top)-v(ton)
    wrdata gm_tran_{$cd}_{$vf}.txt vout
  end
end
.endc
.end
