* LESTAP CTLE boost and DC gain against boost code, both stages into the summer
.include spice/cml_bias.sp
.include spice/cml_tail.sp
.include spice/cml_follower.sp
.include spice/cml_latch.sp
.include spice/rx_term.sp
.include spice/ctle_stage.sp
.include spice/summer.sp
.include spice/sampler.sp
.include spice/sampler_th.sp

.param code=7

* The summer with its samplers has no operating point under the default options. A gmin of
* 1e-10 S and a 1 Tohm shunt on every node let it converge at tt and ff_cold and change no
* gain. At ss_hot the operating point still fails.
.options gmin=1e-10 rshunt=1e12

* SUPPLIES AND BIAS
* Each bias pin is fed from 20 V through a resistor rather than from an ideal source, because
* an ideal source into the reference diode gives a NaN from the self-heating limiter in the
* first Newton step. The pins sit near 0.9 V, so the current stays within 0.5 % of its units.
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vfeed feed 0 20
rbctle1 feed ibctle1 38.2k  $ 500 uA
rbctle2 feed ibctle2 38.2k  $ 500 uA
rbsum feed ibsum 63.7k  $ 300 uA
rbeven feed ibeven 95.5k  $ 200 uA
rbodd feed ibodd 95.5k  $ 200 uA
rbedgee feed ibedgee 95.5k  $ 200 uA
rbedgeo feed ibedgeo 95.5k  $ 200 uA
rberr feed iberr 95.5k  $ 200 uA

* BOOST CODE, BOTH STAGES
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*floor(code/4)}
rcode0 code0 boost0 1k
rcode1 code1 boost1 1k
rcode2 code2 boost2 1k

* SOURCE
* The common mode sits at the rx_term divider ratio, as the transmitter's does in the lane.
vcm srccm 0 {0.62*vcc}
vsrcp srcp srccm dc 0 ac 0.5
vsrcn srcn srccm dc 0 ac -0.5
rsrcp srcp padp 50
rsrcn srcn padn 50
cpadp padp 0 200f  $ estimated wire load, pad
cpadn padn 0 200f  $ estimated wire load, pad

* FRONT END AS IN THE LANE
xterm padp padn inp inn vcc 0 rx_term
xctle1 inp inn c1p c1n boost0 boost1 boost2 ibctle1 vcc vdd 0 ctle_stage
xctle2 c1p c1n c2p c2n boost0 boost1 boost2 ibctle2 vcc vdd 0 ctle_stage

* SUMMER, TAPS AT FULL SCALE
* The tap DACs and the threshold DAC run at full code, so that every one of their tails carries
* current; at code zero their emitter-switched tails are left to leakage. Taps a and b at +31
* and -31 on the same tap data cancel at the summer output.
vtapp stapp vcc 0
vtapn stapn vcc -0.3
rtapap stapp tapap 50
rtapan stapn tapan 50
rtapbp stapp tapbp 50
rtapbn stapn tapbn 50
rzero 0 zero 1k
rone vdd one 1k
xsum c2p c2n tapap tapan tapbp tapbn one one one one one one zero one one one one one
+ sump sumn ibsum vcc vdd 0 summer

* SAMPLERS, CLOCKS AT THEIR CROSSING
* Both clock sides sit at the crossing level, halfway between track and hold, which is the
* mean load of a running sampler. With one clock side held high the latches in hold left the
* operating point without convergence at some codes.
vckd sckd vcc -0.15
rckdp sckd ckdp 50
rckdn sckd ckdn 50
vcke scke vcc -0.15
rckep scke ckep 50
rcken scke cken 50
xeven sump sumn ckdp ckdn e0p e0n ibeven vcc 0 sampler
xodd sump sumn ckdn ckdp o0p o0n ibodd vcc 0 sampler
xedgee sump sumn ckep cken xe0p xe0n ibedgee vcc 0 sampler
xedgeo sump sumn cken ckep xo0p xo0n ibedgeo vcc 0 sampler
xerr sump sumn ckdp ckdn one one one one one one errp errn iberr vcc vdd 0 sampler_th

.control
set noaskquit
setplot const
let dc = vector(8)
let boost = vector(8)

* AC PER CODE
* Point 0 of the sweep is 10 MHz and the last is 5 GHz.
let c = 0
while c < 8
  alterparam code = $&c
  reset
  ac lin 500 10meg 5g
  let gain = db(v(c2p)-v(c2n)) - db(v(inp)-v(inn))
  let dc[c] = gain[0]
  let boost[c] = gain[length(gain)-1] - gain[0]
  let c = c + 1
end

let c = 0
while c < 8
  set name = "$&c"
  let value = boost[c]
  echo "boost_code{$name}_db = $&value"
  let value = dc[c]
  echo "dc_code{$name}_db = $&value"
  let c = c + 1
end
let value = boost[7]
echo "boost_max_db = $&value"
let value = dc[0]
echo "dc_gain_db = $&value"
let value = vecmax(dc) - vecmin(dc)
echo "dc_spread_db = $&value"
.endc
.end
