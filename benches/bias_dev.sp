bias development testbench
.include spice/cml_bias.sp
.include spice/cml_tail.sp
.include spice/cml_follower.sp
.include spice/cml_latch.sp
.include spice/bias.sp

* LOAD WITH AMMETER
.subckt metered_load pin vss
vmeter pin diode 0
xdiode diode vss cml_bias n=1
.ends metered_load

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vsweepsupply vdds 0 {vdd}
iref vdd iref 100u
isweepref vdds irefs 100u

* ALL OUTPUTS LOADED
xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23
+ ib24 ib25 ib26 ib27 ib28 ib29 ib30 ib31 ib32 ib33 ib34 ib35 ib36 ib37 ib38 ib39 ib40 ib41 ib42 ib43 ib44 ib45 ib46 ib47 vdd 0 bias
xload0 ib0 0 metered_load
xload1 ib1 0 metered_load
xload2 ib2 0 metered_load
xload3 ib3 0 metered_load
xload4 ib4 0 metered_load
xload5 ib5 0 metered_load
xload6 ib6 0 metered_load
xload7 ib7 0 metered_load
xload8 ib8 0 metered_load
xload9 ib9 0 metered_load
xload10 ib10 0 metered_load
xload11 ib11 0 metered_load
xload12 ib12 0 metered_load
xload13 ib13 0 metered_load
xload14 ib14 0 metered_load
xload15 ib15 0 metered_load
xload16 ib16 0 metered_load
xload17 ib17 0 metered_load
xload18 ib18 0 metered_load
xload19 ib19 0 metered_load
xload20 ib20 0 metered_load
xload21 ib21 0 metered_load
xload22 ib22 0 metered_load
xload23 ib23 0 metered_load
xload24 ib24 0 metered_load
xload25 ib25 0 metered_load
xload26 ib26 0 metered_load
xload27 ib27 0 metered_load
xload28 ib28 0 metered_load
xload29 ib29 0 metered_load
xload30 ib30 0 metered_load
xload31 ib31 0 metered_load
xload32 ib32 0 metered_load
xload33 ib33 0 metered_load
xload34 ib34 0 metered_load
xload35 ib35 0 metered_load
xload36 ib36 0 metered_load
xload37 ib37 0 metered_load
xload38 ib38 0 metered_load
xload39 ib39 0 metered_load
xload40 ib40 0 metered_load
xload41 ib41 0 metered_load
xload42 ib42 0 metered_load
xload43 ib43 0 metered_load
xload44 ib44 0 metered_load
xload45 ib45 0 metered_load
xload46 ib46 0 metered_load
xload47 ib47 0 metered_load

* ONE OUTPUT SWEPT
* Open outputs rise to vdd and carry no current, so the gate line is set by the reference alone.
xsweep irefs sweep0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23
+ sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 sw32 sw33 sw34 sw35 sw36 sw37 sw38 sw39 sw40 sw41 sw42 sw43 sw44 sw45 sw46 sw47 vdds 0 bias
vout sweep0 0 0

.control
op

* LOADED OUTPUTS
* The spread reads zero with nominal models and shows mismatch when run with samples.
let imin = 1
let imax = 0
let isum = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47
  let icur = v.xload{$n}.vmeter#branch
  let isum = isum + icur
  if icur > imax
    let imax = icur
  end
  if icur < imin
    let imin = icur
  end
end
let loaded_mean_ua = isum / 48 * 1e6
let loaded_spread_pct = (imax - imin) / (isum / 48) * 100
let load_pin_v = v(ib0)
let iref_v = v(iref)
let supply_ma = -vsupply#branch * 1e3
echo "loaded_mean_ua = $&loaded_mean_ua"
echo "loaded_spread_pct = $&loaded_spread_pct"
echo "load_pin_v = $&load_pin_v"
echo "iref_v = $&iref_v"
echo "supply_ma = $&supply_ma"

* COMPLIANCE SWEEP
dc vout 0 0.95 0.01
let iout = vout#branch * 1e6
if length(iout) < 96
  quit 1
end
let iout_0v_ua = iout[0]
let iout_0v3_ua = iout[30]
let iout_0v6_ua = iout[60]
let iout_0v9_ua = iout[90]
let iout_0v95_ua = iout[95]
let compliance_error_pct = vecmax(abs(iout / 100 - 1)) * 100
echo "iout_0v_ua = $&iout_0v_ua"
echo "iout_0v3_ua = $&iout_0v3_ua"
echo "iout_0v6_ua = $&iout_0v6_ua"
echo "iout_0v9_ua = $&iout_0v9_ua"
echo "iout_0v95_ua = $&iout_0v95_ua"
echo "compliance_error_pct = $&compliance_error_pct"
.endc
.end
