bias block power-up, settling and compliance
.include spice/cml_bias.sp
.include spice/bias.sp

* LOADS WITH AMMETERS
* Each output drives n reference diodes and the decoupling that its block hangs on the line.
.subckt metered_load pin vss n=1
vmeter pin diode 0
xdiode diode vss cml_bias n={n}
.ends metered_load

.subckt metered_load_cap pin vss n=1 side=20u
vmeter pin diode 0
xdiode diode vss cml_bias n={n}
xcap diode vss cap_cmim w={side} l={side}
.ends metered_load_cap

* SUPPLY AND REFERENCE
* Both ramp from zero over 2 ns.
vsupply vdd 0 pwl(0 0 2n {vdd})
vreference reference 0 pwl(0 0 2n 5)
rreference reference iref 43k

* BLOCK
xbias iref ibctle1 ibctle2 ibsum ibseven ibsodd ibsedgee ibsedgeo ibserr ibchain ibmuxa ibmuxb ibclkrx
+ ibpid ibpie ibbufd ibbufe ibdiv5 ibdiv25 ibdmxeven0 ibdmxeven1 ibdmxeven2 ibdmxodd0 ibdmxodd1 ibdmxodd2 ibdmxedgee ibdmxedgeo ibdmxerr vdd 0 bias
xload0 ibctle1 0 metered_load n=5
xload1 ibctle2 0 metered_load n=5
xload2 ibsum 0 metered_load n=3
xload3 ibseven 0 metered_load n=2
xload4 ibsodd 0 metered_load n=2
xload5 ibsedgee 0 metered_load n=2
xload6 ibsedgeo 0 metered_load n=2
xload7 ibserr 0 metered_load_cap n=2 side=20u
xload8 ibchain 0 metered_load n=5
xload9 ibmuxa 0 metered_load n=2
xload10 ibmuxb 0 metered_load n=2
xload11 ibclkrx 0 metered_load_cap n=3 side=26u
xload12 ibpid 0 metered_load_cap n=2 side=26u
xload13 ibpie 0 metered_load_cap n=2 side=26u
xload14 ibbufd 0 metered_load_cap n=2 side=26u
xload15 ibbufe 0 metered_load_cap n=2 side=26u
xload16 ibdiv5 0 metered_load_cap n=2 side=20u
xload17 ibdiv25 0 metered_load_cap n=2 side=20u
xload18 ibdmxeven0 0 metered_load_cap n=2 side=20u
xload19 ibdmxeven1 0 metered_load_cap n=2 side=20u
xload20 ibdmxeven2 0 metered_load_cap n=2 side=20u
xload21 ibdmxodd0 0 metered_load_cap n=2 side=20u
xload22 ibdmxodd1 0 metered_load_cap n=2 side=20u
xload23 ibdmxodd2 0 metered_load_cap n=2 side=20u
xload24 ibdmxedgee 0 metered_load_cap n=2 side=20u
xload25 ibdmxedgeo 0 metered_load_cap n=2 side=20u
xload26 ibdmxerr 0 metered_load_cap n=2 side=20u

* COMPLIANCE PROBE
* Holds ibsum at a stepped voltage in the second run only. At 1 Tohm it does nothing in the first.
* The block has no DC operating point at ss_hot (its start-up loops), so both runs are transients.
rprobe ibsum probe 1e12
vprobe probe 0 pwl(0 0 18n 0 18.1n 0.3 21n 0.3 21.1n 0.6 24n 0.6 24.1n 0.8 27n 0.8 27.1n 0.95 30n 0.95)

.control
set noaskquit

* POWER-UP
* Settling is counted from the end of the ramp to within 1 % of the value at 20 ns, on every
* output and on the outputs without decoupling, whose settling is the block's own.
tran 2p 20n 0 10p uic
compose units values 5 5 3 2 2 2 2 2 5 2 2 3 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2
compose capped values 0 0 0 0 0 0 0 1 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let last = length(time) - 1
let quiet = 0
let settle = 0
let slowest = 0
let settlebare = 0
let end_error = 0
let index = vector(length(time))
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  let iout = v.xload{$n}.vmeter#branch
  let outside = abs(iout / iout[last] - 1) gt 0.01
  let lastout = vecmax(outside * index)
  if lastout >= last
    echo "output $n has no settled value at the end of the run"
    quit 1
  end
  let late = abs(iout / iout[last] - 1) * (time gt 17n)
  if vecmax(late) > quiet
    let quiet = vecmax(late)
  end
  if capped[$n] = 0
    if time[lastout + 1] > settlebare
      let settlebare = time[lastout + 1]
    end
  end
  if time[lastout + 1] > settle
    let settle = time[lastout + 1]
    let slowest = $n
  end
  let deviation = abs(iout[last] / (units[$n] * 100u) - 1) * 100
  if deviation > end_error
    let end_error = deviation
  end
end
if quiet > 0.005
  echo "an output still moves by more than 0.5 % over the last 3 ns"
  quit 1
end
let supply_ma = -vsupply#branch[last] * 1e3
let iref_ua = i(vreference)[last] * -1e6
let iref_v = v(iref)[last]
echo "supply_ma = $&supply_ma"
echo "iref_ua = $&iref_ua"
echo "iref_v = $&iref_v"
let settle_ns = (settle - 2n) * 1e9
let end_error_pct = end_error
echo "settle_ns = $&settle_ns"
let settle_bare_ns = (settlebare - 2n) * 1e9
echo "settle_bare_ns = $&settle_bare_ns"
echo "slowest_output = $&slowest"
echo "end_error_pct = $&end_error_pct"

* DEVICE VOLTAGES
* The widest spread between any two block nodes, rails included, bounds every device.
let top = vecmax(v(vdd))
let bottom = 0
if vecmax(v(iref)) > top
  let top = vecmax(v(iref))
end
foreach node refgate refdrain ncas ngate linedrain boost boostb boostdrive compareref comparetail xfeed.diode xfeed.gate xfeed.casgate xfeed.sinkdrain xfeed.outmid xfeed.sense xfeed.kick
  let high = vecmax(v(xbias.$node))
  let low = vecmin(v(xbias.$node))
  if high > top
    let top = high
  end
  if low < bottom
    let bottom = low
  end
end
foreach unit ctle1 ctle2 sum seven sodd sedgee sedgeo serr chain muxa muxb clkrx pid pie bufd bufe div5 div25 dmxeven0 dmxeven1 dmxeven2 dmxodd0 dmxodd1 dmxodd2 dmxedgee dmxedgeo dmxerr
  foreach node diode gate casgate sinkdrain outmid sense kick
    let high = vecmax(v(xbias.xunit{$unit}.{$node}))
    let low = vecmin(v(xbias.xunit{$unit}.{$node}))
    if high > top
      let top = high
    end
    if low < bottom
      let bottom = low
    end
  end
  let high = vecmax(v(ib{$unit}))
  if high > top
    let top = high
  end
end
foreach unit serr clkrx pid pie bufd bufe div5 div25 dmxeven0 dmxeven1 dmxeven2 dmxodd0 dmxodd1 dmxodd2 dmxedgee dmxedgeo dmxerr
  foreach node sensec sensee flag flagb hysteresis kickg
    let high = vecmax(v(xbias.xstart{$unit}.{$node}))
    let low = vecmin(v(xbias.xstart{$unit}.{$node}))
    if high > top
      let top = high
    end
    if low < bottom
      let bottom = low
    end
  end
end
let lv_peak_v = top - bottom
echo "lv_peak_v = $&lv_peak_v"

* COMPLIANCE
* Output ibsum (3 units) against three times the reference current, read at the end of
* each 3 ns step of its pin voltage.
setplot tran1
alter rprobe = 1m
tran 2p 30n 0 10p uic
let iout = v.xload2.vmeter#branch + i(vprobe)
let iin = i(vreference) * -3
let ratio = iout / iin
meas tran ratio_0v0 find ratio at=17.9n
meas tran ratio_0v3 find ratio at=20.9n
meas tran ratio_0v6 find ratio at=23.9n
meas tran ratio_0v8 find ratio at=26.9n
meas tran ratio_0v95 find ratio at=29.9n
compose ratios values $&ratio_0v0 $&ratio_0v3 $&ratio_0v6 $&ratio_0v8 $&ratio_0v95
let error_pct = vecmax(abs(ratios - 1)) * 100
let error_0v_pct = (ratio_0v0 - 1) * 100
let error_0v95_pct = (ratio_0v95 - 1) * 100
echo "error_pct = $&error_pct"
echo "error_0v_pct = $&error_0v_pct"
echo "error_0v95_pct = $&error_0v95_pct"
.endc
.end
