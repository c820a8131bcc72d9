* ctle_stage gain against boost code, operating point and large-signal step
.include spice/rx_term.sp
.include spice/ctle_stage.sp

.param code=0 step=0

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vsense1 vcc vcc1 0
vsense2 vcc vcc2 0
vsenseterm vcc vccterm 0
iref1 vdd ibias1 500u
iref2 vdd ibias2 500u
iref3 vdd ibias3 500u

* BOOST CODE
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*floor(code/4)}
rcode0 code0 boost0 1k
rcode1 code1 boost1 1k
rcode2 code2 boost2 1k

* SOURCE
* The source common mode sits at the rx_term divider ratio, so little DC flows in the termination.
* step is the differential EMF, set below for +-190 mV at the stage 1 input, 30 ps edges.
vcm srccm 0 {0.614*vcc}
vsrcp srcp srccm dc 0 ac 0.5 pulse({-step/2} {step/2} 1n 30p 30p 10n 20n)
vsrcn srcn srccm dc 0 ac -0.5 pulse({step/2} {-step/2} 1n 30p 30p 10n 20n)
rsrcp srcp padp 50
rsrcn srcn padn 50
cpadp padp 0 200f  $ estimated wire load, pad
cpadn padn 0 200f  $ estimated wire load, pad

* TWO STAGES AND THE SUMMER STAND-IN
xterm padp padn inp inn vccterm 0 rx_term
xstage1 inp inn midp midn boost0 boost1 boost2 ibias1 vcc1 vdd 0 ctle_stage
xstage2 midp midn outp outn boost0 boost1 boost2 ibias2 vcc2 vdd 0 ctle_stage
xload outp outn loadp loadn 0 0 0 ibias3 vcc vdd 0 ctle_stage

.control
set noaskquit
let single_dc = vector(8)
let single_hf = vector(8)
let double_dc = vector(8)
let double_hf = vector(8)
let single_bw = vector(8)
let attenuation = vector(8)

* AC PER CODE
* Point 60 of the sweep is 5 GHz.
let c = 0
while c < 8
  alterparam code = $&c
  reset
  ac dec 20 5meg 50g
  let single = db(v(midp)-v(midn)) - db(v(inp)-v(inn))
  let double = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
  let attenuation[c] = abs(v(inp)[0]-v(inn)[0])
  let single_dc[c] = single[0]
  let single_hf[c] = single[60] - single[0]
  let double_dc[c] = double[0]
  let double_hf[c] = double[60] - double[0]
  let peak = vecmax(single)
  let k = 0
  let bw = 0
  while k < length(single)
    if single[k] > peak - 3
      let bw = frequency[k]
    end
    let k = k + 1
  end
  let single_bw[c] = real(bw)/1e9
  let c = c + 1
end

let c = 0
while c < 8
  set name = "$&c"
  let value = single_dc[c]
  echo "dc{$name}_db = $&value"
  let value = single_hf[c]
  echo "boost{$name}_db = $&value"
  let value = single_bw[c]
  echo "bw{$name}_ghz = $&value"
  let value = double_dc[c]
  echo "two_dc{$name}_db = $&value"
  let value = double_hf[c]
  echo "two_boost{$name}_db = $&value"
  let c = c + 1
end
let value = single_dc[0]
echo "dc_gain_db = $&value"
let value = double_dc[0]
echo "two_dc_gain_db = $&value"

* OPERATING POINT
alterparam code = 4
reset
op
let value = (v(inp)+v(inn))/2
echo "cm_in_v = $&value"
let value = (v(midp)+v(midn))/2
echo "cm_stage1_v = $&value"
let value = (v(outp)+v(outn))/2
echo "cm_stage2_v = $&value"
let value = v(ibias1)
echo "ibias_line_v = $&value"
let value = abs(i(vsense1))*1000
echo "stage1_vcc_ma = $&value"
let value = abs(i(vsense2))*1000
echo "stage2_vcc_ma = $&value"
let value = abs(i(vsenseterm))*1000
echo "term_vcc_ma = $&value"

* STEP AT CODE 7
* The settled levels give the large-signal gain. The peaks follow a 30 ps edge with no channel
* in front, so they show the overshoot limit and not a normal operating condition.
let stepemf = 0.19/attenuation[0]
alterparam code = 7
alterparam step = $&stepemf
reset
tran 2p 4n 0 2p
let din = v(inp)-v(inn)
let dmid = v(midp)-v(midn)
let dout = v(outp)-v(outn)
let sin = din[length(din)-1]
let smid = dmid[length(dmid)-1]
let sout = dout[length(dout)-1]
let value = sin*1000
echo "step_in_mv = $&value"
let value = smid*1000
echo "step_stage1_mv = $&value"
let value = sout*1000
echo "step_stage2_mv = $&value"
let value = db(smid/sin)
echo "step_stage1_gain_db = $&value"
let value = db(sout/sin)
echo "step_two_gain_db = $&value"
let value = vecmax(dmid)*1000
echo "step_stage1_peak_mv = $&value"
let value = vecmax(dout)*1000
echo "step_stage2_peak_mv = $&value"
.endc
.end
