amaf gm drawn: integrator phase of the extracted transconductor at every code
* The L4 node's share of 5.06 pF per side, sensing its own outputs as in the ladder.
.include circuits/amaf_bias.spice
.param code=0 vfine=1.9
Xbias vbg vcm ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 iamp it0 it1 it2 it3 it4 it5 it6 it7 vdd 0 amaf_bias

Xph pip pin pop pon pop pon vcm vf c0 c1 c2 ib1 vdd 0 amaf_gm
Cpp pop 0 5.06p
Cpn pon 0 5.06p
* Each input takes its DC from the opposite output through 1 GH, so the open integrator holds
* its operating point under offset, and its AC from the source through 1 F.
Bap ap 0 V = v(vcm)
Vap pipac ap DC 0 AC 0.5
Cap pipac pip 1
Lap pon pip 1e9
Ban an 0 V = v(vcm)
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
    ac lin 1 5.5e6 5.5e6
    let vdiff = v(pop)-v(pon)
    wrdata gm_band_{$cd}_{$vf}.txt vdiff
  end
end
.endc
.end
