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
* 20 us for the bias to start, then 0 to 3 V and back at 20 mV/us. Vcal is held at each end of
* its range on the way in, for 150 us at 0.502 V going up and for 15 us at 2.514 V coming down.
* Through Rsweep that puts the pin up to 0.8 mV below 0.5 V and up to 2.7 mV above 2.5 V at
* every passive corner, so the fine level range is taken slightly wide.
Vsweep sweep 0 PWL(0 0 20u 0 45u 0.502 195u 0.502 320u 3.0 344u 2.514 359u 2.514 485u 0)
Rsweep sweep vcal 1k
* With the default abstol, and with steps above 0.1 us, the run stopped at falling comparator
* edges with "timestep too small" reported in amaf_bias. With Gear's second order it still
* stopped there at ss, 3.6 V, 0 C and at fs, 3.0 V, 70 C, so the sweep uses backward Euler.
.options method=gear reltol=1e-4 abstol=1e-13 maxord=1

.control
save vdd sweep vcal vfine c0 c1 c2 xtune.vhalf xtune.tap1 xtune.tap2 xtune.tap3 xtune.tap4 xtune.tap5 xtune.tap6 xtune.tap7 xtune.t1 xtune.t2 xtune.t3 xtune.t4 xtune.t5 xtune.t6 xtune.t7
tran 0.5u 485u 20u 0.1u
set complete = 0
let finish = time[length(time) - 1]
if finish gt 484.9u
  set complete = 1
end
let half = v(vdd)[0] / 2
let down = time gt 320u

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
    let rise$k = rise
    let fall$k = fall
    if rise lt 5
      echo "rise_offset_mv_$k = $&rise_offset"
    end
    if fall gt -5
      echo "fall_offset_mv_$k = $&fall_offset"
    end
  end
end

* FINE LEVEL RANGE
* Lowest and highest vfine over every Vcal from 0.5 to 2.5 V that lies at least 30 mV from each
* trip point, the set that the trim can leave. Near zero residue the residue loop is slow: at
* 0.5 V and tt, where vfine moves by about 0.2 V per mV of Vcal, it took 80 us to settle, and
* the rising and falling sweeps differed by 0.55 V. The samples taken on the way into the range
* therefore count only from the end of each hold, where vfine must have moved by less than 1 mV
* over the last 10 us. Elsewhere the two sweeps differ by about 45 mV, far inside the range that
* the ends set.
if $complete eq 1
  let index = vector(length(time))
  let clear = (v(sweep) gt 0.5015) * (v(sweep) lt 2.5145)
  let clear = clear * (time ge 195u) * ((time le 320u) + (time ge 359u))
  foreach k 1 2 3 4 5 6 7
    let clear = clear * (abs(v(vcal) - rise$k) ge 0.03) * (abs(v(vcal) - fall$k) ge 0.03)
  end
  set settled = 1
  foreach hold 195u 359u
    let last = v(vfine)[vecmax(index * (time le $hold))]
    let before = v(vfine)[vecmax(index * (time le $hold - 10u))]
    let drift = 1000 * abs(last - before)
    echo "vfine drift over the last 10 us before $hold: $&drift mV"
    if drift ge 1
      set settled = 0
    end
  end
  let vfine_low = vecmin(v(vfine) + 10 * (1 - clear))
  let vfine_high = vecmax(v(vfine) - 10 * (1 - clear))
  if $settled eq 1
    echo "vfine_low_v = $&vfine_low"
    echo "vfine_high_v = $&vfine_high"
  else
    echo "vfine not settled at the ends of the Vcal range"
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
