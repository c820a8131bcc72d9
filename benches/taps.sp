LESTAP floating taps settling into the summer at positions 2 to 5
.include ../spice/cml_latch.sp
.include ../spice/sampler.sp
.include ../spice/dfe_chain.sp
.include ../spice/tap_mux.sp
.include ../spice/summer.sp

.param posa0=0 posa1=0 maga=0
.param dhi={vcc-0.9175} dlo={vcc-1.0425}

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ibsum vdd ibsum 200u
ibeven vdd ibeven 200u
ibodd vdd ibodd 200u
ibedgee vdd ibedgee 200u
ibedgeo vdd ibedgeo 200u
iberr vdd iberr 200u
ibchain vdd ibchain 500u
ibmuxa vdd ibmuxa 200u
ibmuxb vdd ibmuxb 200u

* CKD AND CKE
* CKD rises through its midpoint at 600 ps, the sampling instant of bit 0, and every 200 ps after.
vckdp sckdp 0 pulse({vcc-0.3} {vcc} 190p 20p 20p 80p 200p)
vckdn sckdn 0 pulse({vcc} {vcc-0.3} 190p 20p 20p 80p 200p)
rckdp sckdp ckdp 50
rckdn sckdn ckdn 50
vckep sckep 0 pulse({vcc-0.3} {vcc} 240p 20p 20p 80p 200p)
vcken scken 0 pulse({vcc} {vcc-0.3} 240p 20p 20p 80p 200p)
rckep sckep ckep 50
rcken scken cken 50

* SUMMER INPUT
* Bit n is centred on its sampling instant, 250 mVppd at the CTLE output common mode.
vinp sinp 0 pwl(0 {dlo} 1340p {dlo} 1360p {dhi} 1940p {dhi} 1960p {dlo} 2640p {dlo} 2660p {dhi}
+ 3340p {dhi} 3360p {dlo} 4040p {dlo} 4060p {dhi} 4140p {dhi} 4160p {dlo} 4240p {dlo}
+ 4260p {dhi} 4440p {dhi} 4460p {dlo} 4540p {dlo} 4560p {dhi} 4640p {dhi} 4660p {dlo}
+ 4840p {dlo} 4860p {dhi} 5140p {dhi} 5160p {dlo} 5340p {dlo} 5360p {dhi} 5440p {dhi}
+ 5460p {dlo} 5540p {dlo} 5560p {dhi} 5640p {dhi} 5660p {dlo} 5740p {dlo} 5760p {dhi}
+ 5940p {dhi} 5960p {dlo})
vinn sinn 0 pwl(0 {dhi} 1340p {dhi} 1360p {dlo} 1940p {dlo} 1960p {dhi} 2640p {dhi} 2660p {dlo}
+ 3340p {dlo} 3360p {dhi} 4040p {dhi} 4060p {dlo} 4140p {dlo} 4160p {dhi} 4240p {dhi}
+ 4260p {dlo} 4440p {dlo} 4460p {dhi} 4540p {dhi} 4560p {dlo} 4640p {dlo} 4660p {dhi}
+ 4840p {dhi} 4860p {dlo} 5140p {dlo} 5160p {dhi} 5340p {dhi} 5360p {dlo} 5440p {dlo}
+ 5460p {dhi} 5540p {dhi} 5560p {dlo} 5640p {dlo} 5660p {dhi} 5740p {dhi} 5760p {dlo}
+ 5940p {dlo} 5960p {dhi})
rinp sinp inp 50
rinn sinn inn 50

* TAP CODES
* Tap a runs at full scale with positive sign and position k. Tap b is at zero, a load only.
vcode1 one 0 {vdd}
vcode0 zero 0 0
vmaga maga 0 {vdd*maga}
vposa0 posa0 0 {vdd*posa0}
vposa1 posa1 0 {vdd*posa1}
rasign one asign 1k
ram0 maga am0 1k
ram1 maga am1 1k
ram2 maga am2 1k
ram3 maga am3 1k
ram4 maga am4 1k
rbsign one bsign 1k
rbm0 zero bm0 1k
rbm1 zero bm1 1k
rbm2 zero bm2 1k
rbm3 zero bm3 1k
rbm4 zero bm4 1k
rapos0 posa0 apos0 1k
rapos1 posa1 apos1 1k
rbpos0 zero bpos0 1k
rbpos1 zero bpos1 1k

* SUMMER AND SAMPLERS
* A plain sampler stands in for the error sampler's load.
xsum inp inn tapap tapan tapbp tapbn asign am0 am1 am2 am3 am4 bsign bm0 bm1 bm2 bm3 bm4
+ sump sumn ibsum vcc vdd 0 summer
xeven sump sumn ckdp ckdn e0p e0n ibeven vcc 0 sampler
xodd sump sumn ckdn ckdp o0p o0n ibodd vcc 0 sampler
xedgee sump sumn ckep cken xe0p xe0n ibedgee vcc 0 sampler
xedgeo sump sumn cken ckep xo0p xo0n ibedgeo vcc 0 sampler
xerr sump sumn ckdp ckdn errp errn iberr vcc 0 sampler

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
compose bits values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 0 1 0 1 1 0 1 0 0 1 1 1 0 0 1 0 1 0 1 1 0 0 0 0
let nbits = 58
let before = vector(nbits)*0
let sample = vector(nbits)*0
let wrong = 0
let worst = 100
let settled = vector(4)*0

* REFERENCE WITH TAP A AT ZERO
alterparam maga=0
reset
tran 1p 6350p
linearize v(sump) v(sumn)
let vd = v(sump) - v(sumn)
let n = 0
while n < nbits
  let tick = 600 + 100*n
  let before[n] = vd[tick]
  let sample[n] = vd[tick-15]
  let n = n + 1
end

* TAP A AT EACH POSITION
foreach k 2 3 4 5
  if $k = 2
    alterparam posa0=0
    alterparam posa1=0
  end
  if $k = 3
    alterparam posa0=1
    alterparam posa1=0
  end
  if $k = 4
    alterparam posa0=0
    alterparam posa1=1
  end
  if $k = 5
    alterparam posa0=1
    alterparam posa1=1
  end
  alterparam maga=1
  reset
  tran 1p 6350p
  linearize v(sump) v(sumn)
  let vd = v(sump) - v(sumn)

  * the tap's bit at each sampling instant, from bit k on
  let n = $k
  while n < nbits
    let tick = 600 + 100*n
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

  * steps passed by the even chain (from bits 8 and 14) and the odd chain (21 and 28)
  let case = 0
  foreach first 8 14 21 28
    let n = $first + $k
    let tick = 600 + 100*n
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
