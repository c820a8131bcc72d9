* LESTAP CTLE boost and DC gain against boost code, both stages into the summer
.include spice/cml_bias.sp
.include spice/cml_tail.sp
.include spice/rx_term.sp
.include spice/ctle_stage.sp
.include spice/ctle_load.sp
.include spice/ctle_load_split.sp
.include spice/summer.sp

.param code=7

* The summer alone loads the second stage. With the lane's five samplers on the summer output
* the operating point failed at ss_hot under every option tried and at some codes at tt, while
* at ff_cold, where it converged, they moved the boost and DC gain at codes 0 and 7 by less than
* 0.001 dB: the summer's cascodes keep them off its input.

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
xctle1 inp inn c1p c1n l1p l1n boost0 boost1 boost2 ibctle1 vcc vdd 0 ctle_stage
xload1 l1p l1n vcc 0 ctle_load_split
xctle2 c1p c1n c2p c2n l2p l2n boost0 boost1 boost2 ibctle2 vcc vdd 0 ctle_stage
xload2 l2p l2n vcc 0 ctle_load

* SUMMER, TAPS AT ZERO
* The tap data inputs sit at the tap mux's levels, a full step apart.
vtapp stapp vcc 0
vtapn stapn vcc -0.3
rtapap stapp tapap 50
rtapan stapn tapan 50
rtapbp stapp tapbp 50
rtapbn stapn tapbn 50
rzero 0 zero 1k
xsum c2p c2n tapap tapan tapbp tapbn zero zero zero zero zero zero zero zero zero zero zero zero
+ sump sumn ibsum vcc vdd 0 summer

.control
set noaskquit
setplot const
let dc = vector(8)*0 + 1e9
let boost = vector(8)*0 + 1e9

* AC PER CODE
* Point 0 of the sweep is 10 MHz and the last is 5 GHz. Only the new plot is kept, so a code
* whose operating point fails leaves its entries at 1e9 instead of the previous code's.
* Such a code is tried once more with a larger gmin and a shunt on every node.
let c = 0
while c < 8
  foreach attempt 1 2
    if dc[c] > 1e8
      alterparam code = $&c
      reset
      if $attempt = 2
        option gmin=1e-10 rshunt=1e12
      end
      destroy all
      ac lin 500 10meg 5g
      let gain = db(v(c2p)-v(c2n)) - db(v(inp)-v(inn))
      let dc[c] = gain[0]
      let boost[c] = gain[length(gain)-1] - gain[0]
      unlet gain
    end
  end
  let c = c + 1
end
if vecmax(dc) > 1e8
  echo "ctle: the operating point failed at some code"
  quit 1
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
