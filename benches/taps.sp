LESTAP floating taps settling into the summer at positions 2 to 5
.include spice/cml_bias.sp
.include spice/cml_tail.sp
.include spice/cml_follower.sp
.include spice/cml_latch.sp
.include spice/sampler.sp
.include spice/sampler_th.sp
.include spice/dfe_chain.sp
.include spice/tap_mux.sp
.include spice/summer.sp

* The transient stopped with a time step too small at CKD edges at tt, ff_cold and ff_hot_low,
* after the kit's HBT self-heating limiter received a NaN in a Newton step. ngspice named the
* last npn of the netlist each time, so the name does not place the fault. A 1 Tohm shunt on
* every node, as in the sampler and thdac benches, a truncation tolerance of 1 instead of 7
* (shorter steps across the edges) and reltol 1e-4 let every corner run. Trapezoidal integration
* with the same options took 23 to 34 % less CPU time than gear at tt, ss_hot and ff_cold and moved
* no settled share by more than 0.5 points; without trtol 1 it stopped at 21 ns at tt.
.options method=trap klu rshunt=1e12 trtol=1 reltol=1e-4  $ KLU as in the lane runs
.param high=-0.9175 low=-1.0425  $ under vcc, 250 mVppd at the CTLE output common mode

* SUPPLIES AND BIAS
* The run starts from zero with the rails ramping up over 4 ns, and every source rides on its
* rail, because the operating point of the summer with its samplers does not converge. The
* clocks start at 20 ns. The summer's tap DAC reference gate line (about 5 ns) is then within
* 10 mV of its final level, but it and the npn self-heating nodes still move, and clocks from
* 12 ns moved the settled shares by up to 0.9 points. One power-up serves five segments of 5 ns:
* tap a at zero, then tap a at positions 2, 3, 4 and 5. The five power-ups of separate runs had
* taken a quarter of the time.
vvcc vcc 0 pwl(0 0 4n {vcc})
vvdd vdd 0 pwl(0 0 4n {vdd})
ibsum vdd ibsum pwl(0 0 4n 200u)
ibeven vdd ibeven pwl(0 0 4n 200u)
ibodd vdd ibodd pwl(0 0 4n 200u)
ibedgee vdd ibedgee pwl(0 0 4n 200u)
ibedgeo vdd ibedgeo pwl(0 0 4n 200u)
iberr vdd iberr pwl(0 0 4n 200u)
ibchain vdd ibchain pwl(0 0 4n 500u)
ibmuxa vdd ibmuxa pwl(0 0 4n 200u)
ibmuxb vdd ibmuxb pwl(0 0 4n 200u)

* CKD AND CKE
* CKD rises through its midpoint at 20600 ps, the sampling instant of bit 0, and every 200 ps after.
vckdp sckdp vcc pulse(-0.3 0 20190p 20p 20p 80p 200p)
vckdn sckdn vcc pulse(0 -0.3 20190p 20p 20p 80p 200p)
rckdp sckdp ckdp 50
rckdn sckdn ckdn 50
vckep sckep vcc pulse(-0.3 0 20240p 20p 20p 80p 200p)
vcken scken vcc pulse(0 -0.3 20240p 20p 20p 80p 200p)
rckep sckep ckep 50
rcken scken cken 50

* SUMMER INPUT
* Bit n of a segment is centred on its sampling instant; the pattern repeats every 5 ns from
* the first segment at 20 ns.
vinp sinp vcc pwl(0 {low} 20000p {low} 21340p {low} 21360p {high} 21840p {high} 21860p {low} 22440p {low}
+ 22460p {high} 22940p {high} 22960p {low} 23440p {low} 23460p {high} 23540p {high} 23560p {low}
+ 23640p {low} 23660p {high} 23840p {high} 23860p {low} 24040p {low} 24060p {high}
+ 24140p {high} 24160p {low} 24240p {low} 24260p {high} 24540p {high} 24560p {low} 25000p {low}) r=20000p
vinn sinn vcc pwl(0 {high} 20000p {high} 21340p {high} 21360p {low} 21840p {low} 21860p {high} 22440p {high}
+ 22460p {low} 22940p {low} 22960p {high} 23440p {high} 23460p {low} 23540p {low} 23560p {high}
+ 23640p {high} 23660p {low} 23840p {low} 23860p {high} 24040p {high} 24060p {low}
+ 24140p {low} 24160p {high} 24240p {high} 24260p {low} 24540p {low} 24560p {high} 25000p {high}) r=20000p
rinp sinp inp 50
rinn sinn inn 50

* CODES
* Tap b sits at zero, as a load. Tap a is off in the first segment and at full scale with
* positive sign from the second, at positions 2, 3, 4 and 5 in turn. Each code changes 150 ps
* after the last sample of a segment, 0.9 ns before the next segment's first tap bit.
vmagsel magsel 0 pwl(0 0 24850p 0 24870p 1)
vp0sel p0sel 0 pwl(0 0 29850p 0 29870p 1 34850p 1 34870p 0 39850p 0 39870p 1)
vp1sel p1sel 0 pwl(0 0 34850p 0 34870p 1)
bmaga maga 0 v=v(vdd)*v(magsel)
bposa0 posa0 0 v=v(vdd)*v(p0sel)
bposa1 posa1 0 v=v(vdd)*v(p1sel)
rasign vdd asign 1k
ram0 maga am0 1k
ram1 maga am1 1k
ram2 maga am2 1k
ram3 maga am3 1k
ram4 maga am4 1k
rbsign vdd bsign 1k
rbm0 0 bm0 1k
rbm1 0 bm1 1k
rbm2 0 bm2 1k
rbm3 0 bm3 1k
rbm4 0 bm4 1k
rapos0 posa0 apos0 1k
rapos1 posa1 apos1 1k
rbpos0 0 bpos0 1k
rbpos1 0 bpos1 1k
rthsign 0 thsign 1k
rth0 0 th0 1k
rth1 0 th1 1k
rth2 0 th2 1k
rth3 0 th3 1k
rth4 0 th4 1k

* SUMMER AND SAMPLERS
xsum inp inn tapap tapan tapbp tapbn asign am0 am1 am2 am3 am4 bsign bm0 bm1 bm2 bm3 bm4
+ sump sumn ibsum vcc vdd 0 summer
xeven sump sumn ckdp ckdn e0p e0n ibeven vcc 0 sampler
xodd sump sumn ckdn ckdp o0p o0n ibodd vcc 0 sampler
xedgee sump sumn ckep cken xe0p xe0n ibedgee vcc 0 sampler
xedgeo sump sumn cken ckep xo0p xo0n ibedgeo vcc 0 sampler
xerr sump sumn ckdp ckdn thsign th0 th1 th2 th3 th4 errp errn iberr vcc vdd 0 sampler_th

* FLOATING TAPS
xchain e0p e0n o0p o0n ckdp ckdn e1p e1n e2p e2n e3p e3n o1p o1n o2p o2n o3p o3n ibchain vcc 0 dfe_chain
xmuxa e0p e0n e1p e1n e2p e2n e3p e3n o0p o0n o1p o1n o2p o2n o3p o3n ckdp ckdn
+ apos0 apos1 tapap tapan ibmuxa vcc vdd 0 tap_mux
xmuxb e0p e0n e1p e1n e2p e2n e3p e3n o0p o0n o1p o1n o2p o2n o3p o3n ckdp ckdn
+ bpos0 bpos1 tapbp tapbn ibmuxb vcc vdd 0 tap_mux

* DEMUX INPUTS
cdep e0p 0 8f
cden e0n 0 8f
cdop o0p 0 8f
cdon o0n 0 8f

.control
set noaskquit
setplot const
compose bits values 0 0 0 0 0 0 0 0 1 1 1 1 1 0 0 0 0 0 0 1 1 1 1 1 0 0 0 0 0 1 0 1 1 0 0 1 0 1 1 1 0 0 0
let nbits = 43
let before = vector(nbits)*0
let sample = vector(nbits)*0
let settled = vector(4)*0
let last = vector(1)
let wrong = 0
let worst = 100

* ONE RUN, FIVE SEGMENTS
* Sample times are indices on a 1 ps grid that starts when the clocks do, and each segment
* 5000 indices after the one before.
tran 1p 44850p 20000p 10p uic
let last[0] = time[length(time)-1]
linearize v(sump) v(sumn)
let vd = v(sump) - v(sumn)
if last < 44849e-12
  echo "taps: the run stopped early"
  quit 1
end

* REFERENCE WITH TAP A AT ZERO
let n = 0
while n < nbits
  let tick = 600 + 100*n
  let before[n] = vd[tick]
  let sample[n] = vd[tick-15]
  let n = n + 1
end

* TAP A AT EACH POSITION
foreach k 2 3 4 5
  let off = ($k - 1)*5000
  let settled[0] = 0
  let settled[1] = 0
  let settled[2] = 0
  let settled[3] = 0

  * tap bit at every sampling instant from bit k on
  let n = $k
  while n < nbits
    let tick = off + 600 + 100*n
    let tap = vd[tick-15] - sample[n]
    let want = bits[n-$k]
    if tap > 0
      if want < 0.5
        let wrong = wrong + 1
      end
    else
      if want > 0.5
        let wrong = wrong + 1
      end
    end
    let n = n + 1
  end

  * settled share of each step, even chain from bits 8 and 24, odd from 13 and 19
  let case = 0
  foreach first 8 24 13 19
    let n = $first + $k
    let tick = off + 600 + 100*n
    let vstart = vd[tick-100] - before[n-1]
    let vnow = vd[tick-15] - sample[n]
    let vend = vd[tick+3*100-15] - sample[n+3]
    let settled[case] = 100*(vnow-vstart)/(vend-vstart)
    let case = case + 1
  end
  let even = settled[0]
  if settled[1] < even
    let even = settled[1]
  end
  let odd = settled[2]
  if settled[3] < odd
    let odd = settled[3]
  end
  echo "settled_k{$k}_even_pct = $&even"
  echo "settled_k{$k}_odd_pct = $&odd"
  if even < worst
    let worst = even
  end
  if odd < worst
    let worst = odd
  end
end

echo "min_settled_pct = $&worst"
echo "wrong_bits = $&wrong"
.endc
.end
