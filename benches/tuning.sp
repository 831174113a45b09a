amaf tuning: thermometer code over a slow Vcal sweep up and down
.include circuits/amaf_tune.spice

* BIAS
Xbias vbg vcm ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 iamp it0 it1 it2 it3 it4 it5 it6 it7
+ vdd 0 amaf_bias
XL0 ib0 ib0 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XL1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XL2 ib2 ib2 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XL3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XL4 ib4 ib4 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XL5 ib5 ib5 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XL6 ib6 ib6 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XL7 ib7 ib7 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XL8 ib8 ib8 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XL9 ib9 ib9 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XL10 ib10 ib10 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XLA iamp iamp 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* TUNING INTERFACE
Xtune vcal vbg c0 c1 c2 vfine vcm it0 it1 it2 it3 it4 it5 it6 it7 vdd 0 amaf_tune
* eleven switch gates and wiring on each code line, eleven triode gates on vfine
Cc0 c0 0 0.5p
Cc1 c1 0 0.5p
Cc2 c2 0 0.5p
Cvf vfine 0 0.7p

* SOURCES
Vsup vdd 0 {vdd}
* 20 us for the bias to start, then 0 to 3 V and back at 20 mV/us
Vsweep sweep 0 PWL(0 0 20u 0 170u 3.0 320u 0)
Rsweep sweep vcal 1k
* With the default abstol, and with steps above 0.1 us, the run stopped at falling comparator
* edges with "timestep too small" reported in amaf_bias. With Gear's second order it still
* stopped there at ss, 3.6 V, 0 C and at fs, 3.0 V, 70 C, so the sweep uses backward Euler.
.options method=gear reltol=1e-4 abstol=1e-13 maxord=1

.control
save vdd vcal c0 c1 c2 xtune.vhalf xtune.tap1 xtune.tap2 xtune.tap3 xtune.tap4 xtune.tap5 xtune.tap6 xtune.tap7 xtune.t1 xtune.t2 xtune.t3 xtune.t4 xtune.t5 xtune.t6 xtune.t7
tran 0.5u 320u 20u 0.1u
set complete = 0
let finish = time[length(time) - 1]
if finish gt 319.9u
  set complete = 1
end
let half = v(vdd)[0] / 2
let down = time gt 170u

* TRANSITIONS
* Vcal at each comparator's trip, against twice its own tap. The first sample past an edge lies
* within a few ns of it, because the edge forces short time steps.
if $complete eq 1
  foreach k 1 2 3 4 5 6 7
    let high = v(xtune.t$k) gt half
    let rise = vecmin(v(vcal) + 10 * (1 - high) + 10 * down)
    let fall = vecmax(v(vcal) - 10 * high - 10 * (1 - down))
    let tap = 2 * mean(v(xtune.tap$k))
    let rise_offset = 1000 * (rise - tap)
    let fall_offset = 1000 * (fall - tap)
    if rise lt 5
      echo "rise_offset_mv_$k = $&rise_offset"
    end
    if fall gt -5
      echo "fall_offset_mv_$k = $&fall_offset"
    end
  end
end

* CODE CHECK
* One sample every 10 mV of Vcal. Samples within 15 mV of a tap at vhalf are skipped, because
* there the code depends on the direction of the sweep.
linearize
let half = v(vdd)[0] / 2
let vh = v(xtune.vhalf)
let expected = vh * 0
let near = vh * 0
foreach k 1 2 3 4 5 6 7
  let expected = expected + (vh gt v(xtune.tap$k))
  let near = near + (abs(vh - v(xtune.tap$k)) lt 0.015)
end
let code = 4 * (v(c2) gt half) + 2 * (v(c1) gt half) + (v(c0) gt half)
let wrong = (near eq 0) * (code ne expected)
let code_errors = floor(mean(wrong) * length(wrong) + 0.5)
if $complete eq 1
  echo "code_errors = $&code_errors"
else
  echo "sweep stopped early"
end
.endc
.end
