interp: clock receiver, data and edge interpolators and clock buffers over 64 codes
.include ../spice/cml_latch.sp
.include ../spice/clk_rx.sp
.include ../spice/phase_interp.sp
.include ../spice/clk_buf.sp

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ibrx vdd ibrx 300u
ibdi vdd ibdi 200u
ibei vdd ibei 200u
ibdb vdd ibdb 200u
ibeb vdd ibeb 200u
ibld vdd ibld 100u
xbld ibld 0 cml_bias n=1

* I AND Q CLOCKS
* I rises through its midpoint at 110 ps and every 200 ps after, Q 50 ps later.
vip sip 0 pulse({vcc-0.3} {vcc} 100p 20p 20p 80p 200p)
vin sin 0 pulse({vcc} {vcc-0.3} 100p 20p 20p 80p 200p)
vqp sqp 0 pulse({vcc-0.3} {vcc} 150p 20p 20p 80p 200p)
vqn sqn 0 pulse({vcc} {vcc-0.3} 150p 20p 20p 80p 200p)
rip sip ip 50
rin sin in 50
rqp sqp qp 50
rqn sqn qn 50

xrx ip in qp qn cip cin cqp cqn ibrx vcc 0 clk_rx

* DATA INTERPOLATOR INTO CKD
xdi cip cin cqp cqn dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq dip din ibdi vcc vdd 0 phase_interp
xdb dip din ckdp ckdn ibdb vcc 0 clk_buf
xdl1 ckdp ckdn fd1p fd1n ibld vcc 0 cml_follower
xdl2 ckdp ckdn fd2p fd2n ibld vcc 0 cml_follower
xdl3 ckdp ckdn fd3p fd3n ibld vcc 0 cml_follower
xdl4 ckdp ckdn fd4p fd4n ibld vcc 0 cml_follower
xdl5 ckdp ckdn fd5p fd5n ibld vcc 0 cml_follower
xdl6 ckdp ckdn fd6p fd6n ibld vcc 0 cml_follower
xdl7 ckdp ckdn fd7p fd7n ibld vcc 0 cml_follower
cdwp ckdp 0 60f
cdwn ckdn 0 60f
cd1p fd1p 0 25f
cd1n fd1n 0 25f
cd2p fd2p 0 25f
cd2n fd2n 0 25f
cd3p fd3p 0 25f
cd3n fd3n 0 25f
cd4p fd4p 0 25f
cd4n fd4n 0 25f
cd5p fd5p 0 25f
cd5n fd5n 0 25f
cd6p fd6p 0 25f
cd6n fd6n 0 25f
cd7p fd7p 0 25f
cd7n fd7n 0 25f

* EDGE INTERPOLATOR INTO CKE
xei cip cin cqp cqn et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq eip ein ibei vcc vdd 0 phase_interp
xeb eip ein ckep cken ibeb vcc 0 clk_buf
xel1 ckep cken fe1p fe1n ibld vcc 0 cml_follower
xel2 ckep cken fe2p fe2n ibld vcc 0 cml_follower
xel3 ckep cken fe3p fe3n ibld vcc 0 cml_follower
cewp ckep 0 30f
cewn cken 0 30f
ce1p fe1p 0 25f
ce1n fe1n 0 25f
ce2p fe2p 0 25f
ce2n fe2n 0 25f
ce3p fe3p 0 25f
ce3n fe3n 0 25f

* CODE SEQUENCE
* Codes 0 to 63 and then 0 again, 400 ps each, changing 200 ps after an I
* midpoint. Both interpolators take the same code.
vt0 st0 0 pwl(0p 0 600p 0 620p {vdd} 13000p {vdd} 13020p 0 13400p 0 13420p {vdd} 25800p {vdd} 25820p 0)
vt1 st1 0 pwl(0p 0 1000p 0 1020p {vdd} 12600p {vdd} 12620p 0 13800p 0 13820p {vdd} 25400p {vdd} 25420p 0)
vt2 st2 0 pwl(0p 0 1400p 0 1420p {vdd} 12200p {vdd} 12220p 0 14200p 0 14220p {vdd} 25000p {vdd} 25020p 0)
vt3 st3 0 pwl(0p 0 1800p 0 1820p {vdd} 11800p {vdd} 11820p 0 14600p 0 14620p {vdd} 24600p {vdd} 24620p 0)
vt4 st4 0 pwl(0p 0 2200p 0 2220p {vdd} 11400p {vdd} 11420p 0 15000p 0 15020p {vdd} 24200p {vdd} 24220p 0)
vt5 st5 0 pwl(0p 0 2600p 0 2620p {vdd} 11000p {vdd} 11020p 0 15400p 0 15420p {vdd} 23800p {vdd} 23820p 0)
vt6 st6 0 pwl(0p 0 3000p 0 3020p {vdd} 10600p {vdd} 10620p 0 15800p 0 15820p {vdd} 23400p {vdd} 23420p 0)
vt7 st7 0 pwl(0p 0 3400p 0 3420p {vdd} 10200p {vdd} 10220p 0 16200p 0 16220p {vdd} 23000p {vdd} 23020p 0)
vt8 st8 0 pwl(0p 0 3800p 0 3820p {vdd} 9800p {vdd} 9820p 0 16600p 0 16620p {vdd} 22600p {vdd} 22620p 0)
vt9 st9 0 pwl(0p 0 4200p 0 4220p {vdd} 9400p {vdd} 9420p 0 17000p 0 17020p {vdd} 22200p {vdd} 22220p 0)
vt10 st10 0 pwl(0p 0 4600p 0 4620p {vdd} 9000p {vdd} 9020p 0 17400p 0 17420p {vdd} 21800p {vdd} 21820p 0)
vt11 st11 0 pwl(0p 0 5000p 0 5020p {vdd} 8600p {vdd} 8620p 0 17800p 0 17820p {vdd} 21400p {vdd} 21420p 0)
vt12 st12 0 pwl(0p 0 5400p 0 5420p {vdd} 8200p {vdd} 8220p 0 18200p 0 18220p {vdd} 21000p {vdd} 21020p 0)
vt13 st13 0 pwl(0p 0 5800p 0 5820p {vdd} 7800p {vdd} 7820p 0 18600p 0 18620p {vdd} 20600p {vdd} 20620p 0)
vt14 st14 0 pwl(0p 0 6200p 0 6220p {vdd} 7400p {vdd} 7420p 0 19000p 0 19020p {vdd} 20200p {vdd} 20220p 0)
vt15 st15 0 pwl(0p 0 6600p 0 6620p {vdd} 7000p {vdd} 7020p 0 19400p 0 19420p {vdd} 19800p {vdd} 19820p 0)
vsi ssi 0 pwl(0p {vdd} 6600p {vdd} 6620p 0 19400p 0 19420p {vdd})
vsq ssq 0 pwl(0p {vdd} 13000p {vdd} 13020p 0 25800p 0 25820p {vdd})

* CODE BITS THROUGH 1 KOHM
rdt0 st0 dt0 1k
rdt1 st1 dt1 1k
rdt2 st2 dt2 1k
rdt3 st3 dt3 1k
rdt4 st4 dt4 1k
rdt5 st5 dt5 1k
rdt6 st6 dt6 1k
rdt7 st7 dt7 1k
rdt8 st8 dt8 1k
rdt9 st9 dt9 1k
rdt10 st10 dt10 1k
rdt11 st11 dt11 1k
rdt12 st12 dt12 1k
rdt13 st13 dt13 1k
rdt14 st14 dt14 1k
rdt15 st15 dt15 1k
rdsi ssi dsi 1k
rdsq ssq dsq 1k

ret0 st0 et0 1k
ret1 st1 et1 1k
ret2 st2 et2 1k
ret3 st3 et3 1k
ret4 st4 et4 1k
ret5 st5 et5 1k
ret6 st6 et6 1k
ret7 st7 et7 1k
ret8 st8 et8 1k
ret9 st9 et9 1k
ret10 st10 et10 1k
ret11 st11 et11 1k
ret12 st12 et12 1k
ret13 st13 et13 1k
ret14 st14 et14 1k
ret15 st15 et15 1k
resi ssi esi 1k
resq ssq esq 1k

.options method=gear
.control
tran 1p 26.2n 0 2p
let ckd = v(ckdp) - v(ckdn)
let cke = v(ckep) - v(cken)

* PHASE PER CODE
* Each code is read at the first rising CKD and CKE crossing that comes at
* least 200 ps after its bits changed, against the I midpoints at 110 ps + n x 200 ps.
let period = 200e-12
let ideal = period / 64
let phase = vector(130)
let missing = 0
let s = 0
while s < 65
  let from = 400e-12 * (s + 1)
  let tdata = -1
  let tedge = -1
  meas tran tdata when ckd=0 rise=1 from=$&from > /dev/null
  meas tran tedge when cke=0 rise=1 from=$&from > /dev/null
  let missing = missing + (tdata lt 0) + (tedge lt 0)
  let phase[s] = tdata - 110e-12
  let phase[s + 65] = tedge - 110e-12
  let s = s + 1
end

* UNWRAP AND STEP STATISTICS
* Slot 64 repeats code 0, so the last step is the real wrap from 63 to 0.
foreach first 0 65
  let ph = phase[$first, $first + 64]
  let ph[0] = ph[0] - period * floor(ph[0] / period)
  let step = vector(64)
  let i = 1
  while i < 65
    let d = ph[i] - ph[i - 1]
    let d = d - period * floor(d / period + 0.5)
    let ph[i] = ph[i - 1] + d
    let step[i - 1] = d
    let i = i + 1
  end
  let maxstep = vecmax(step) * 1e12
  let minstep = vecmin(step) * 1e12
  let reversals = mean(step lt 0) * 64
  let fit = ph[0, 63] - ideal * vector(64)
  let inl = (vecmax(fit) - vecmin(fit)) / 2 * 1e12
  if missing > 0
    let maxstep = 999
    let reversals = 64
  end
  let i = 0
  while i < 64
    let pps = ph[i] * 1e12
    if $first = 0
      echo data phase code $&i : $&pps ps
    else
      echo edge phase code $&i : $&pps ps
    end
    let i = i + 1
  end
  if $first = 0
    echo data_max_step_ps = $&maxstep
    echo data_min_step_ps = $&minstep
    echo data_reversals = $&reversals
    echo data_inl_ps = $&inl
  else
    echo edge_max_step_ps = $&maxstep
    echo edge_min_step_ps = $&minstep
    echo edge_reversals = $&reversals
    echo edge_inl_ps = $&inl
  end
end
.endc

.end
