interp: clock receiver, data and edge interpolators and clock buffers over 64 codes
.include spice/cml_bias.sp
.include spice/cml_tail.sp
.include spice/cml_follower.sp
.include spice/cml_latch.sp
.include spice/clk_rx.sp
.include spice/phase_interp.sp
.include spice/clk_buf.sp

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ibrx vdd ibrx 300u
ibdi vdd ibdi 200u
ibei vdd ibei 200u
ibdb vdd ibdb 200u
ibeb vdd ibeb 200u
ibld vdd ibld 100u
xbld ibld 0 cml_bias n=1  $ tail line of the load followers

* I AND Q CLOCKS
* Sines at 5 GHz, as in the lane: I rises through its midpoint at 110 ps and every 200 ps after,
* Q 50 ps later. Each holds its mid-level until then, so that the operating point has every pair
* balanced. A static low start gave the pairs a thermal offset that drifted the phase by 4 ps
* over the first 20 ns, and the four corners a period of a trapezoid restarted the time step.
vip sip 0 sin({vcc-0.15} 0.15 5e9 110p)
vin sin 0 sin({vcc-0.15} -0.15 5e9 110p)
vqp sqp 0 sin({vcc-0.15} 0.15 5e9 160p)
vqn sqn 0 sin({vcc-0.15} -0.15 5e9 160p)
rip sip ip 50
rin sin in 50
rqp sqp qp 50
rqn sqn qn 50

* CLOCK RECEIVER
xrx ip in qp qn cip cin cqp cqn ibrx vcc 0 clk_rx

* DATA INTERPOLATOR INTO CKD
* Eight follower pairs stand for the CKD fan-out (three samplers, two in the
* DFE chain, two tap muxes and the divider). Each follower output carries 35 fF
* for the latch clock bases behind it, and each CKD side 60 fF of wire.
xdi cip cin cqp cqn dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq dip din ibdi vcc vdd 0 phase_interp
xdb dip din ckdp ckdn ibdb vcc 0 clk_buf
xdl1 ckdp ckdn fd1p fd1n ibld vcc 0 cml_follower
xdl2 ckdp ckdn fd2p fd2n ibld vcc 0 cml_follower
xdl3 ckdp ckdn fd3p fd3n ibld vcc 0 cml_follower
xdl4 ckdp ckdn fd4p fd4n ibld vcc 0 cml_follower
xdl5 ckdp ckdn fd5p fd5n ibld vcc 0 cml_follower
xdl6 ckdp ckdn fd6p fd6n ibld vcc 0 cml_follower
xdl7 ckdp ckdn fd7p fd7n ibld vcc 0 cml_follower
xdl8 ckdp ckdn fd8p fd8n ibld vcc 0 cml_follower
cdwp ckdp 0 60f
cdwn ckdn 0 60f
cd1p fd1p 0 35f
cd1n fd1n 0 35f
cd2p fd2p 0 35f
cd2n fd2n 0 35f
cd3p fd3p 0 35f
cd3n fd3n 0 35f
cd4p fd4p 0 35f
cd4n fd4n 0 35f
cd5p fd5p 0 35f
cd5n fd5n 0 35f
cd6p fd6p 0 35f
cd6n fd6n 0 35f
cd7p fd7p 0 35f
cd7n fd7n 0 35f
cd8p fd8p 0 35f
cd8n fd8n 0 35f

* EDGE INTERPOLATOR INTO CKE
* Three follower pairs, loaded as above, and 30 fF of wire a side.
xei cip cin cqp cqn et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq eip ein ibei vcc vdd 0 phase_interp
xeb eip ein ckep cken ibeb vcc 0 clk_buf
xel1 ckep cken fe1p fe1n ibld vcc 0 cml_follower
xel2 ckep cken fe2p fe2n ibld vcc 0 cml_follower
xel3 ckep cken fe3p fe3n ibld vcc 0 cml_follower
cewp ckep 0 30f
cewn cken 0 30f
ce1p fe1p 0 35f
ce1n fe1n 0 35f
ce2p fe2p 0 35f
ce2n fe2n 0 35f
ce3p fe3p 0 35f
ce3n fe3n 0 35f

* CODE SEQUENCE
* Codes 0 to 63 and then 0 again, both interpolators alike. A slot is two clock
* periods plus one mean step (403.125 ps), so that every code is read about
* 300 ps after its bits change, and the settling left over is the same for all.
vt0 st0 0 pwl(0p 0 1083.125p 0 1103.125p {vdd} 13580p {vdd} 13600p 0 13983.125p 0 14003.125p {vdd} 26480p {vdd} 26500p 0)
vt1 st1 0 pwl(0p 0 1486.25p 0 1506.25p {vdd} 13176.875p {vdd} 13196.875p 0 14386.25p 0 14406.25p {vdd} 26076.875p {vdd} 26096.875p 0)
vt2 st2 0 pwl(0p 0 1889.375p 0 1909.375p {vdd} 12773.75p {vdd} 12793.75p 0 14789.375p 0 14809.375p {vdd} 25673.75p {vdd} 25693.75p 0)
vt3 st3 0 pwl(0p 0 2292.5p 0 2312.5p {vdd} 12370.625p {vdd} 12390.625p 0 15192.5p 0 15212.5p {vdd} 25270.625p {vdd} 25290.625p 0)
vt4 st4 0 pwl(0p 0 2695.625p 0 2715.625p {vdd} 11967.5p {vdd} 11987.5p 0 15595.625p 0 15615.625p {vdd} 24867.5p {vdd} 24887.5p 0)
vt5 st5 0 pwl(0p 0 3098.75p 0 3118.75p {vdd} 11564.375p {vdd} 11584.375p 0 15998.75p 0 16018.75p {vdd} 24464.375p {vdd} 24484.375p 0)
vt6 st6 0 pwl(0p 0 3501.875p 0 3521.875p {vdd} 11161.25p {vdd} 11181.25p 0 16401.875p 0 16421.875p {vdd} 24061.25p {vdd} 24081.25p 0)
vt7 st7 0 pwl(0p 0 3905p 0 3925p {vdd} 10758.125p {vdd} 10778.125p 0 16805p 0 16825p {vdd} 23658.125p {vdd} 23678.125p 0)
vt8 st8 0 pwl(0p 0 4308.125p 0 4328.125p {vdd} 10355p {vdd} 10375p 0 17208.125p 0 17228.125p {vdd} 23255p {vdd} 23275p 0)
vt9 st9 0 pwl(0p 0 4711.25p 0 4731.25p {vdd} 9951.875p {vdd} 9971.875p 0 17611.25p 0 17631.25p {vdd} 22851.875p {vdd} 22871.875p 0)
vt10 st10 0 pwl(0p 0 5114.375p 0 5134.375p {vdd} 9548.75p {vdd} 9568.75p 0 18014.375p 0 18034.375p {vdd} 22448.75p {vdd} 22468.75p 0)
vt11 st11 0 pwl(0p 0 5517.5p 0 5537.5p {vdd} 9145.625p {vdd} 9165.625p 0 18417.5p 0 18437.5p {vdd} 22045.625p {vdd} 22065.625p 0)
vt12 st12 0 pwl(0p 0 5920.625p 0 5940.625p {vdd} 8742.5p {vdd} 8762.5p 0 18820.625p 0 18840.625p {vdd} 21642.5p {vdd} 21662.5p 0)
vt13 st13 0 pwl(0p 0 6323.75p 0 6343.75p {vdd} 8339.375p {vdd} 8359.375p 0 19223.75p 0 19243.75p {vdd} 21239.375p {vdd} 21259.375p 0)
vt14 st14 0 pwl(0p 0 6726.875p 0 6746.875p {vdd} 7936.25p {vdd} 7956.25p 0 19626.875p 0 19646.875p {vdd} 20836.25p {vdd} 20856.25p 0)
vt15 st15 0 pwl(0p 0 7130p 0 7150p {vdd} 7533.125p {vdd} 7553.125p 0 20030p 0 20050p {vdd} 20433.125p {vdd} 20453.125p 0)
vsi ssi 0 pwl(0p {vdd} 7130p {vdd} 7150p 0 20030p 0 20050p {vdd})
vsq ssq 0 pwl(0p {vdd} 13580p {vdd} 13600p 0 26480p 0 26500p {vdd})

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

* KLU solves each Newton step faster; at tt it printed the same figures as the default solver in
* about three quarters of the time.
.options method=gear klu

.control
tran 1p 27.08n 0 5p
let ckd = v(ckdp) - v(ckdn)
let cke = v(ckep) - v(cken)

* PHASE PER CODE
* A code is read at the first rising CKD and CKE zero crossing at least
* 200 ps after its bits change and at the falling crossing after it, against
* the I midpoints (110 ps + n x 200 ps). The phase is the rising crossing with
* the duty-cycle error taken out, the mean of the two less a quarter period.
* Limiter offsets from mismatch leave the operating point unbalanced, and the
* rising crossing alone then drifted up to 3 ps over the run as the pairs warmed.
* The meas lines print to /dev/null so that the log holds only the figures
* below. A missing crossing still fails the run.
let period = 200e-12
let ideal = period / 64
let slot = 403.125e-12
let phase = vector(130)
let missing = 0
let s = 0
while s < 65
  let from = 880e-12 + slot * s
  let tdata = -1
  let tedge = -1
  let fdata = -1
  let fedge = -1
  meas tran tdata when ckd=0 rise=1 from=$&from > /dev/null
  meas tran tedge when cke=0 rise=1 from=$&from > /dev/null
  meas tran fdata when ckd=0 fall=1 from=$&tdata > /dev/null
  meas tran fedge when cke=0 fall=1 from=$&tedge > /dev/null
  let missing = missing + (tdata lt 0) + (tedge lt 0) + (fdata lt 0) + (fedge lt 0)
  let phase[s] = (tdata + fdata - period / 2) / 2 - 110e-12
  let phase[s + 65] = (tedge + fedge - period / 2) / 2 - 110e-12
  let s = s + 1
end

* UNWRAP AND STEP STATISTICS
* Slot 0 only starts the circuit. Code 0 is read in slot 64, after code 63, so
* the last step is the real wrap from 63 to 0.
foreach first 0 65
  let ph = phase[$first + 1, $first + 64]
  let ph[0] = ph[0] - period * floor(ph[0] / period)
  let i = 1
  while i < 64
    let d = ph[i] - ph[i - 1]
    let ph[i] = ph[i - 1] + d - period * floor(d / period + 0.5)
    let i = i + 1
  end
  let table = vector(64)
  let table[0] = ph[63] - period
  let i = 1
  while i < 64
    let table[i] = ph[i - 1]
    let i = i + 1
  end
  if table[0] < 0
    let table = table + period
  end
  let step = vector(64)
  let i = 0
  while i < 63
    let step[i] = table[i + 1] - table[i]
    let i = i + 1
  end
  let step[63] = table[0] + period - table[63]
  let maxstep = vecmax(step) * 1e12
  let minstep = vecmin(step) * 1e12
  let reversals = mean(step lt 0) * 64
  let fit = table - ideal * vector(64)
  let inl = (vecmax(fit) - vecmin(fit)) / 2 * 1e12
  if missing > 0
    let maxstep = 999
    let reversals = 64
  end
  let i = 0
  while i < 64
    let pps = table[i] * 1e12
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
