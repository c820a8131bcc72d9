demux_dev: CKD divider chain and CML 1:4 demuxes at 5 Gb/s

.include spice/cml_bias.sp
.include spice/cml_tail.sp
.include spice/cml_follower.sp
.include spice/cml_latch.sp
.include spice/cml_div2.sp
.include spice/cml_demux12.sp
.include spice/cml_demux14.sp

* SUPPLIES AND CURRENT SENSES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vsensediv1 vcc vccdiv1 0
vsensediv2 vcc vccdiv2 0
vsenseeven vcc vcceven 0
vsenseodd vcc vccodd 0

* CKD
* 5 GHz at collector level, rising at 100 ps + n * 200 ps.
vckdp ckdsp 0 pulse({vcc-0.3} {vcc} 87.5p 25p 25p 75p 200p)
vckdn ckdsn 0 pulse({vcc} {vcc-0.3} 87.5p 25p 25p 75p 200p)
rckdp ckdsp ckdp 50
rckdn ckdsn ckdn 50

* DIVIDER CHAIN
xdiv1 ckdp ckdn i1p i1n q1p q1n ibdiv1 vccdiv1 0 cml_div2
xdiv2 q1p q1n i2p i2n q2p q2n ibdiv2 vccdiv2 0 cml_div2
ibdiv1 vdd ibdiv1 200u
ibdiv2 vdd ibdiv2 200u

* SAMPLER DATA
* Two PRBS7 segments, even data changing at CKD rising + 35 ps and odd data at CKD falling + 35 ps.
vevenlow evenlow 0 {vcc-0.3}
voddlow oddlow 0 {vcc-0.3}
vevenp evensp evenlow pwl(0p 0 1322.5p 0 1347.5p 0.3 1522.5p 0.3 1547.5p 0 2522.5p 0 
+ 2547.5p 0.3 2922.5p 0.3 2947.5p 0 3722.5p 0 3747.5p 0.3 3922.5p 0.3 3947.5p 0 4122.5p 0 
+ 4147.5p 0.3 4322.5p 0.3 4347.5p 0 4922.5p 0 4947.5p 0.3 5722.5p 0.3 5747.5p 0 6122.5p 0 
+ 6147.5p 0.3 6322.5p 0.3 6347.5p 0 6922.5p 0 6947.5p 0.3 7122.5p 0.3 7147.5p 0 7322.5p 0 
+ 7347.5p 0.3 7722.5p 0.3 7747.5p 0 8122.5p 0 8147.5p 0.3 8722.5p 0.3 8747.5p 0 8922.5p 0 
+ 8947.5p 0.3 9122.5p 0.3 9147.5p 0 9322.5p 0 9347.5p 0.3 9522.5p 0.3 9547.5p 0 9922.5p 0 
+ 9947.5p 0.3)
vevenn evensn evenlow pwl(0p 0.3 1322.5p 0.3 1347.5p 0 1522.5p 0 1547.5p 0.3 2522.5p 0.3 
+ 2547.5p 0 2922.5p 0 2947.5p 0.3 3722.5p 0.3 3747.5p 0 3922.5p 0 3947.5p 0.3 4122.5p 0.3 
+ 4147.5p 0 4322.5p 0 4347.5p 0.3 4922.5p 0.3 4947.5p 0 5722.5p 0 5747.5p 0.3 6122.5p 0.3 
+ 6147.5p 0 6322.5p 0 6347.5p 0.3 6922.5p 0.3 6947.5p 0 7122.5p 0 7147.5p 0.3 7322.5p 0.3 
+ 7347.5p 0 7722.5p 0 7747.5p 0.3 8122.5p 0.3 8147.5p 0 8722.5p 0 8747.5p 0.3 8922.5p 0.3 
+ 8947.5p 0 9122.5p 0 9147.5p 0.3 9322.5p 0.3 9347.5p 0 9522.5p 0 9547.5p 0.3 9922.5p 0.3 
+ 9947.5p 0)
voddp oddsp oddlow pwl(0p 0.3 822.5p 0.3 847.5p 0 1022.5p 0 1047.5p 0.3 1222.5p 0.3 
+ 1247.5p 0 1422.5p 0 1447.5p 0.3 1622.5p 0.3 1647.5p 0 2022.5p 0 2047.5p 0.3 3022.5p 0.3 
+ 3047.5p 0 3222.5p 0 3247.5p 0.3 3422.5p 0.3 3447.5p 0 4222.5p 0 4247.5p 0.3 4822.5p 0.3 
+ 4847.5p 0 5422.5p 0 5447.5p 0.3 5622.5p 0.3 5647.5p 0 6022.5p 0 6047.5p 0.3 6222.5p 0.3 
+ 6247.5p 0 6622.5p 0 6647.5p 0.3 7022.5p 0.3 7047.5p 0 7222.5p 0 7247.5p 0.3 7622.5p 0.3 
+ 7647.5p 0 7822.5p 0 7847.5p 0.3 8022.5p 0.3 8047.5p 0 8222.5p 0 8247.5p 0.3 8622.5p 0.3 
+ 8647.5p 0 8822.5p 0 8847.5p 0.3 9622.5p 0.3 9647.5p 0 9822.5p 0 9847.5p 0.3)
voddn oddsn oddlow pwl(0p 0 822.5p 0 847.5p 0.3 1022.5p 0.3 1047.5p 0 1222.5p 0 
+ 1247.5p 0.3 1422.5p 0.3 1447.5p 0 1622.5p 0 1647.5p 0.3 2022.5p 0.3 2047.5p 0 3022.5p 0 
+ 3047.5p 0.3 3222.5p 0.3 3247.5p 0 3422.5p 0 3447.5p 0.3 4222.5p 0.3 4247.5p 0 4822.5p 0 
+ 4847.5p 0.3 5422.5p 0.3 5447.5p 0 5622.5p 0 5647.5p 0.3 6022.5p 0.3 6047.5p 0 6222.5p 0 
+ 6247.5p 0.3 6622.5p 0.3 6647.5p 0 7022.5p 0 7047.5p 0.3 7222.5p 0.3 7247.5p 0 7622.5p 0 
+ 7647.5p 0.3 7822.5p 0.3 7847.5p 0 8022.5p 0 8047.5p 0.3 8222.5p 0.3 8247.5p 0 8622.5p 0 
+ 8647.5p 0.3 8822.5p 0.3 8847.5p 0 9622.5p 0 9647.5p 0.3 9822.5p 0.3 9847.5p 0)
revenp evensp evenp 50
revenn evensn evenn 50
roddp oddsp oddp 50
roddn oddsn oddn 50

* DEMUXES UNDER TEST
xeven evenp evenn q1p q1n q2p q2n e0p e0n e1p e1n e2p e2n e3p e3n ibeven0 ibeven1 ibeven2 vcceven 0 cml_demux14
xodd oddp oddn i1p i1n q2p q2n o0p o0n o1p o1n o2p o2n o3p o3n ibodd0 ibodd1 ibodd2 vccodd 0 cml_demux14
ibeven0 vdd ibeven0 200u
ibeven1 vdd ibeven1 200u
ibeven2 vdd ibeven2 200u
ibodd0 vdd ibodd0 200u
ibodd1 vdd ibodd1 200u
ibodd2 vdd ibodd2 200u

* OTHER LANE CLOCK LOADS
* The error demux and both edge demuxes hang on the same divider outputs. Each is stood in for
* by its clock follower, with 20 fF per side for the five latch clock pairs it drives.
xloaderror1 q1p q1n le1p le1n ibload vcc 0 cml_follower k=2
xloadedgeeven q1p q1n lee1p lee1n ibload vcc 0 cml_follower k=2
xloadedgeodd i1p i1n leo1p leo1n ibload vcc 0 cml_follower k=2
xloaderror20 q2p q2n le20p le20n ibload vcc 0 cml_follower k=2
xloaderror21 q2p q2n le21p le21n ibload vcc 0 cml_follower k=2
xloadbias ibload 0 cml_bias n=2
ibload vdd ibload 200u
cerror1p le1p 0 20f
cerror1n le1n 0 20f
cedgeevenp lee1p 0 20f
cedgeevenn lee1n 0 20f
cedgeoddp leo1p 0 20f
cedgeoddn leo1n 0 20f
cerror20p le20p 0 20f
cerror20n le20n 0 20f
cerror21p le21p 0 20f
cerror21n le21n 0 20f

* CML2CMOS INPUT STAND-INS
couteven0p e0p 0 10f
couteven0n e0n 0 10f
couteven1p e1p 0 10f
couteven1n e1n 0 10f
couteven2p e2p 0 10f
couteven2n e2n 0 10f
couteven3p e3p 0 10f
couteven3n e3n 0 10f
coutodd0p o0p 0 10f
coutodd0n o0n 0 10f
coutodd1p o1p 0 10f
coutodd1n o1n 0 10f
coutodd2p o2p 0 10f
coutodd2n o2n 0 10f
coutodd3p o3p 0 10f
coutodd3n o3n 0 10f

.control
save ckdp ckdn i1p i1n q1p q1n i2p i2n q2p q2n evenp evenn oddp oddn ibdiv1 ibeven0
save xeven.earlyp xeven.earlyn xeven.latep xeven.laten xodd.earlyp xodd.earlyn xodd.latep xodd.laten
save xeven.xfirst.cfp xeven.xfirst.cfn xeven.xsecond0.cfp xeven.xsecond0.cfn xeven.xsecond1.cfp xeven.xsecond1.cfn
save xodd.xfirst.cfp xodd.xfirst.cfn xodd.xsecond0.cfp xodd.xsecond0.cfn xodd.xsecond1.cfp xodd.xsecond1.cfn
save e0p e0n e1p e1n e2p e2n e3p e3n o0p o0n o1p o1n o2p o2n o3p o3n
save vsensediv1#branch vsensediv2#branch vsenseeven#branch vsenseodd#branch

* The step limit is 5 ps because 10 ps stalls the transient near 0.43 ns.
tran 2p 10n 0 5p
if time[length(time)-1] lt 9.99n
  echo "transient stopped early"
  quit 1
end
linearize
compose evenbits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1
compose oddbits values 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1

* COMPARISON WINDOW
let step = 2p
let tfirst = 2.4n
let tlast = 9.8n
let npoint = length(time)
let ifirst = floor((tfirst - time[0]) / step + 0.5)
let ilast = floor((tlast - time[0]) / step + 0.5)

* SIGNALS
let s_ckd = v(ckdp) - v(ckdn)
let s_i1 = v(i1p) - v(i1n)
let s_q1 = v(q1p) - v(q1n)
let s_i2 = v(i2p) - v(i2n)
let s_q2 = v(q2p) - v(q2n)
foreach dm even odd
  let s_{$dm}_first_data = v({$dm}p) - v({$dm}n)
  let s_{$dm}_second0_data = v(x{$dm}.earlyp) - v(x{$dm}.earlyn)
  let s_{$dm}_second1_data = v(x{$dm}.latep) - v(x{$dm}.laten)
  foreach st first second0 second1
    let s_{$dm}_{$st}_clock = v(x{$dm}.x{$st}.cfp) - v(x{$dm}.x{$st}.cfn)
  end
end
let s_even_out0 = v(e0p) - v(e0n)
let s_even_out1 = v(e1p) - v(e1n)
let s_even_out2 = v(e2p) - v(e2n)
let s_even_out3 = v(e3p) - v(e3n)
let s_odd_out0 = v(o0p) - v(o0n)
let s_odd_out1 = v(o1p) - v(o1n)
let s_odd_out2 = v(o2p) - v(o2n)
let s_odd_out3 = v(o3p) - v(o3n)

* ZERO CROSSINGS
* t_NAME holds the crossing times of s_NAME, and u_NAME is 1 where the crossing rises.
foreach sig ckd i1 q1 i2 q2 even_out0 even_first_data even_second0_data even_second1_data even_first_clock even_second0_clock even_second1_clock odd_first_data odd_second0_data odd_second1_data odd_first_clock odd_second0_clock odd_second1_clock
  let wave = s_{$sig}
  let high = wave gt 0
  let change = abs(high[1,npoint-1] - high[0,npoint-2])
  let count = avg(change) * (vector(npoint-1) + 1)
  let total = floor(count[npoint-2] + 0.5)
  if total lt 1
    echo "no crossing on $sig"
    quit 1
  end
  let t_{$sig} = vector(total) * 0
  let u_{$sig} = vector(total) * 0
  let k = 1
  while k le total
    let i = floor(mean(count lt (k - 0.5)) * (npoint-1) + 0.5)
    let t_{$sig}[k-1] = time[i] + wave[i] / (wave[i] - wave[i+1]) * step
    let u_{$sig}[k-1] = wave[i+1] gt wave[i]
    let k = k + 1
  end
end

* SUPPLY CURRENTS
let current = mean(i(vsensediv1)[ifirst,ilast]) * 1e3
echo "div1_ma = $&current"
let current = mean(i(vsensediv2)[ifirst,ilast]) * 1e3
echo "div2_ma = $&current"
let current = mean(i(vsenseeven)[ifirst,ilast]) * 1e3
echo "demux14_even_ma = $&current"
let current = mean(i(vsenseodd)[ifirst,ilast]) * 1e3
echo "demux14_odd_ma = $&current"
let vbias = vecmax(v(ibdiv1)[ifirst,ilast])
echo "ibias_div_v = $&vbias"
let vbias = vecmax(v(ibeven0)[ifirst,ilast])
echo "ibias_demux_v = $&vbias"

* CLOCK-TO-Q
* Mean delay from a clock crossing at the block pins to the output crossing that follows it.
let r_i1 = t_ckd
let r_q1 = t_ckd
let r_i2 = t_q1
let r_q2 = t_q1
let r_even_second0_data = t_q1
let r_even_second1_data = t_q1
let r_even_out0 = t_q2
foreach sig i1 q1 i2 q2 even_second0_data even_second1_data even_out0
  let reference = r_{$sig}
  let output = t_{$sig}
  let delay = 0
  let tally = 0
  let k = 0
  while k lt length(output)
    if (output[k] gt tfirst) and (output[k] lt tlast)
      let delay = delay + output[k] - vecmax(reference * (reference lt output[k]))
      let tally = tally + 1
    end
    let k = k + 1
  end
  if tally lt 1
    echo "no output crossing on $sig"
    quit 1
  end
  let d_{$sig} = delay / tally * 1e12
end
let delay = (d_i1 + d_q1) / 2
echo "div1_tcq_ps = $&delay"
let delay = (d_i2 + d_q2) / 2
echo "div2_tcq_ps = $&delay"
let delay = (d_even_second0_data + d_even_second1_data) / 2
echo "demux_first_tcq_ps = $&delay"
echo "demux_second_tcq_ps = $&d_even_out0"

* OUTPUT SWING
* Smallest differential level three quarters of the way between two crossings, which keeps
* clear of the clock kick at the half-way point, in single-ended terms.
foreach sig i1 i2 even_second0_data even_out0
  let crossing = t_{$sig}
  let wave = s_{$sig}
  let level = 1
  let k = 0
  while k lt length(crossing) - 1
    if (crossing[k] gt tfirst) and (crossing[k+1] lt tlast)
      let i = floor((0.25 * crossing[k] + 0.75 * crossing[k+1] - time[0]) / step + 0.5)
      if abs(wave[i]) lt level
        let level = abs(wave[i])
      end
    end
    let k = k + 1
  end
  let swing_{$sig} = level * 1e3
end
echo "swing_div1_mv = $&swing_i1"
echo "swing_div2_mv = $&swing_i2"
echo "swing_first_mv = $&swing_even_second0_data"
echo "swing_out_mv = $&swing_even_out0"

* SETUP AND HOLD
* Data crossings at each stage input against the clock crossings at its latches.
let worst = 1
foreach dm even odd
  foreach st first second0 second1
    let data = t_{$dm}_{$st}_data
    let edge = t_{$dm}_{$st}_clock
    let setup = 1
    let hold = 1
    let k = 0
    while k lt length(edge)
      let instant = edge[k]
      if (instant gt tfirst) and (instant lt tlast)
        let before = data lt instant
        if mean(before) gt 0
          let gap = instant - vecmax(data * before)
          if gap lt setup
            let setup = gap
          end
        end
        let after = data gt instant
        if mean(after) gt 0
          let gap = vecmin(data * after + (1 - after)) - instant
          if gap lt hold
            let hold = gap
          end
        end
      end
      let k = k + 1
    end
    if setup lt worst
      let worst = setup
    end
    if hold lt worst
      let worst = hold
    end
    let setup = setup * 1e12
    let hold = hold * 1e12
    echo "setup_{$dm}_{$st}_ps = $&setup"
    echo "hold_{$dm}_{$st}_ps = $&hold"
  end
end
let worst = worst * 1e12
echo "window_min_ps = $&worst"

* OUTPUT BITS
* The outputs are sampled mid-way between ck1g25 rising edges. Group m must carry input bits
* 4m + offset to 4m + offset + 3 on out0 to out3, and the offset with the fewest errors is kept.
* Latency runs from the start of the bit on out0 at the demux input to the ck1g25 edge at the
* second-stage latches that loads it.
let s_even_bits = evenbits
let s_odd_bits = oddbits
let s_even_first_bit = 135p
let s_odd_first_bit = 235p
let errors = 0
let bits = 0
foreach dm even odd
  let expect = s_{$dm}_bits
  let edge = t_{$dm}_second0_clock
  let rising = u_{$dm}_second0_clock * (edge gt tfirst)
  let start = vecmin(edge * rising + (1 - rising)) + 400p
  let groups = floor((tlast - start) / 800p) + 1
  let out0 = vector(groups) * 0
  let out1 = vector(groups) * 0
  let out2 = vector(groups) * 0
  let out3 = vector(groups) * 0
  let m = 0
  while m lt groups
    let i = floor((start + m * 800p - time[0]) / step + 0.5)
    let out0[m] = s_{$dm}_out0[i] gt 0
    let out1[m] = s_{$dm}_out1[i] gt 0
    let out2[m] = s_{$dm}_out2[i] gt 0
    let out3[m] = s_{$dm}_out3[i] gt 0
    let m = m + 1
  end
  let best = 4 * groups + 1
  let found = 0
  let offset = 0
  while offset le length(expect) - 4 * groups
    let wrong = 0
    let m = 0
    while m lt groups
      let j = 4 * m + offset
      let wrong = wrong + abs(out0[m] - expect[j]) + abs(out1[m] - expect[j+1]) + abs(out2[m] - expect[j+2]) + abs(out3[m] - expect[j+3])
      let m = m + 1
    end
    if wrong lt best
      let best = wrong
      let found = offset
    end
    let offset = offset + 1
  end
  let latency = (start - 400p - s_{$dm}_first_bit - found * 200p) * 1e12
  echo "latency_{$dm}_ps = $&latency"
  echo "errors_{$dm} = $&best"
  let errors = errors + best
  let bits = bits + 4 * groups
end
echo "errors = $&errors"
echo "bits = $&bits"
.endc

.end
