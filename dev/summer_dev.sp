* LESTAP summer gain, bandwidth, common mode and tap settling
.include spice/cml_bias.sp
.include spice/cml_tail.sp
.include spice/cml_follower.sp
.include spice/cml_latch.sp
.include spice/sampler.sp
.include spice/sampler_th.sp
.include spice/summer.sp

* SUPPLIES AND BIAS
* The operating point of the summer with its samplers does not converge, so the run starts
* from zero with the rails and bias currents ramping up over 4 ns. The tap DAC gate line
* takes close to 20 ns to charge, so nothing is measured before 25 ns.
vvcc vcc 0 pwl(0 0 4n {vcc})
vvdd vdd 0 pwl(0 0 4n {vdd})
vmcc vcc vccsum 0
vmdd vdd vddsum 0
ibsum vdd ibsum pwl(0 0 4n 300u)
ibeven vdd ibeven pwl(0 0 4n 200u)
ibodd vdd ibodd pwl(0 0 4n 200u)
ibedgee vdd ibedgee pwl(0 0 4n 200u)
ibedgeo vdd ibedgeo pwl(0 0 4n 200u)
iberr vdd iberr pwl(0 0 4n 200u)

* MAIN INPUT
* 20 mV differential step at 27 ns, 50 ohm a side from the CTLE output common mode.
vinp sinp 0 pwl(0 1.55 27n 1.55 27.005n 1.56)
vinn sinn 0 pwl(0 1.55 27n 1.55 27.005n 1.54)
rinp sinp inp 50
rinn sinn inn 50

* TAP DATA
* Tap a steps from -1 to +1 at 25 ns with a 20 ps edge, collector-level CML through 50 ohm.
vtapap stapap vcc pwl(0 -0.3 25n -0.3 25.02n 0)
vtapan stapan vcc pwl(0 0 25n 0 25.02n -0.3)
vtapbp stapbp vcc 0
vtapbn stapbn vcc -0.3
rtapap stapap tapap 50
rtapan stapan tapan 50
rtapbp stapbp tapbp 50
rtapbn stapbn tapbn 50

* CODES
* Tap a at +31. Tap b goes from 0 to +31 at 30 ns to show the common-mode shift with code.
vbcode bcode 0 pwl(0 0 30n 0 30.05n {vdd})
rasign vdd asign 1k
ram0 vdd am0 1k
ram1 vdd am1 1k
ram2 vdd am2 1k
ram3 vdd am3 1k
ram4 vdd am4 1k
rbsign vdd bsign 1k
rbm0 bcode bm0 1k
rbm1 bcode bm1 1k
rbm2 bcode bm2 1k
rbm3 bcode bm3 1k
rbm4 bcode bm4 1k
rthsign 0 thsign 1k
rth0 0 th0 1k
rth1 0 th1 1k
rth2 0 th2 1k
rth3 0 th3 1k
rth4 0 th4 1k

* SAMPLER CLOCKS
* Held still, with the even masters transparent and the odd ones holding as they are in the lane
* between clock edges. A transparent master loads the summer with its Miller capacitance.
vckp ckp vcc -0.3
vckn ckn vcc 0

* SUMMER AND SAMPLERS
xsum inp inn tapap tapan tapbp tapbn asign am0 am1 am2 am3 am4 bsign bm0 bm1 bm2 bm3 bm4
+ sump sumn ibsum vccsum vddsum 0 summer
xeven sump sumn ckp ckn e0p e0n ibeven vcc 0 sampler
xodd sump sumn ckn ckp o0p o0n ibodd vcc 0 sampler
xedgee sump sumn ckp ckn xe0p xe0n ibedgee vcc 0 sampler
xedgeo sump sumn ckn ckp xo0p xo0n ibedgeo vcc 0 sampler
xerr sump sumn ckp ckn thsign th0 th1 th2 th3 th4 errp errn iberr vcc vdd 0 sampler_th
cwp sump 0 20f  $ estimated wire load
cwn sumn 0 20f  $ estimated wire load

.options method=gear
.control
set noaskquit
let stop = 0
tran 1p 32n 0 5p uic
let stop = time[length(time)-1]
if stop < 31.99e-9
  echo "summer_dev: the transient stopped early"
  quit 1
end

* Every figure is read from a 1 ps grid, so index k is k ps.
linearize v(sump) v(sumn) v(inp) v(inn) v(vcc) i(vmcc) i(vmdd)
let vo = v(sump) - v(sumn)
let vi = v(inp) - v(inn)
let cm = (v(sump) + v(sumn))/2

* COMMON MODE AND CURRENT
let out_cm_v = cm[26950]
let cm_drop_mv = 1000*(v(vcc)[26950] - out_cm_v)
let cm_shift_mv = 1000*(cm[31900] - cm[29950])
let i_vcc_ma = 1000*i(vmcc)[26950]
let i_vdd_ma = 1000*i(vmdd)[26950]

* TAP SETTLING
* Share of the step reached 45 ps after the tap data edge crosses its midpoint at 25010 ps.
let tap_step_mv = 1000*(vo[26950] - vo[24990])
let settled_pct = 100*(vo[25055] - vo[24990])/(vo[26950] - vo[24990])

* DC GAIN
let gain_db = 20*log10((vo[29950] - vo[26950])/(vi[29950] - vi[26950]))

* BANDWIDTH
* Output over input spectrum of the input step, from the sample-to-sample differences.
let first = 26990
let last = 28990
let dy = vo[first+1,last] - vo[first,last-1]
let dx = vi[first+1,last] - vi[first,last-1]
let tt = time[first,last-1]
let ydc = mean(dy)
let xdc = mean(dx)
let bw_ghz = 0
let before = 1
let f = 0.25e9
while f < 60e9
  let yr = mean(dy*cos(2*pi*f*tt))
  let yi = mean(dy*sin(2*pi*f*tt))
  let xr = mean(dx*cos(2*pi*f*tt))
  let xi = mean(dx*sin(2*pi*f*tt))
  let h = sqrt((yr*yr + yi*yi)/(xr*xr + xi*xi))/(ydc/xdc)
  if h < 0.7071
    let bw_ghz = (f - 0.25e9*(0.7071 - h)/(before - h))/1e9
    break
  end
  let before = h
  let f = f + 0.25e9
end

print gain_db bw_ghz out_cm_v cm_drop_mv cm_shift_mv tap_step_mv settled_pct i_vcc_ma i_vdd_ma
quit 0
.endc
.end
