* Behavioural stand-ins with the blocks' own ports, for lane development only.
* They are ideal (B sources), so no signed-off run may include this file.

* PRIMITIVES

* Latch, transparent while ckp > ckn; state q is a voltage on a small node.
* The 10 uA offset breaks the symmetry that would hold a divider at its
* metastable operating point.
.subckt bh_latch dp dn ckp ckn qp qn vcc swing=0.3 tau=4p
bq 0 q i = 1e-5 + 0.01*( 0.5*(1+tanh((v(ckp)-v(ckn))/0.02))*tanh((v(dp)-v(dn))/0.02)
+ + 0.5*(1-tanh((v(ckp)-v(ckn))/0.02))*tanh(v(q)/0.05) )
rq q 0 30
cq q 0 {tau/30}
bp qp 0 v = v(vcc) - swing/2 + swing/2*tanh(v(q)/0.05)
bn qn 0 v = v(vcc) - swing/2 - swing/2*tanh(v(q)/0.05)
.ends bh_latch

* Limiting buffer with one pole, collector-level output.
.subckt bh_buffer inp inn outp outn vcc swing=0.3 tau=5p
bx x 0 v = tanh((v(inp)-v(inn))/0.05)
rx x y 1k
cy y 0 {tau/1k}
bp outp 0 v = v(vcc) - swing/2 + swing/2*v(y)
bn outn 0 v = v(vcc) - swing/2 - swing/2*v(y)
.ends bh_buffer

.subckt bh_flipflop dp dn ckp ckn qp qn vcc
xmaster dp dn ckn ckp mp mn vcc bh_latch
xslave mp mn ckp ckn qp qn vcc bh_latch
.ends bh_flipflop

.subckt bh_load ibias vss
rload ibias vss 8k
.ends bh_load

* BLOCKS

.subckt rx_term padp padn inp inn vcc vss
bcm cm 0 v = 0.62*v(vcc)
rtp padp cm 44
rtn padn cm 44
rwp padp inp 1
rwn padn inn 1
.ends rx_term

.subckt ctle_stage inp inn outp outn loadp loadn boost0 boost1 boost2 ibias vcc vdd vss
* The side currents run into the load cell, so ctle_load gives 0.794 and ctle_load_split a third of it.
xload ibias vss bh_load
bx x 0 v = v(inp)-v(inn)
cz x h 1p
rz h 0 106
bk k 0 v = 1.5*(u(v(boost0)-0.6)+2*u(v(boost1)-0.6)+4*u(v(boost2)-0.6))/7
by y 0 v = 0.794*(v(x) + v(k)*v(h))
rp y yp 1k
cp yp 0 12f
bip loadp vss i = 1.4m*(1 - tanh(v(yp)/0.333))
bin loadn vss i = 1.4m*(1 + tanh(v(yp)/0.333))
bp outp 0 v = v(loadp) - 0.78
bn outn 0 v = v(loadn) - 0.78
.ends ctle_stage

.subckt summer inp inn tapap tapan tapbp tapbn
+ tapasign tapamag0 tapamag1 tapamag2 tapamag3 tapamag4
+ tapbsign tapbmag0 tapbmag1 tapbmag2 tapbmag3 tapbmag4
+ outp outn ibias vcc vdd vss
xload ibias vss bh_load
bwa wa 0 v = 0.75e-3*(2*u(v(tapasign)-0.6)-1)*(u(v(tapamag0)-0.6)+2*u(v(tapamag1)-0.6)+4*u(v(tapamag2)-0.6)+8*u(v(tapamag3)-0.6)+16*u(v(tapamag4)-0.6))
bwb wb 0 v = 0.75e-3*(2*u(v(tapbsign)-0.6)-1)*(u(v(tapbmag0)-0.6)+2*u(v(tapbmag1)-0.6)+4*u(v(tapbmag2)-0.6)+8*u(v(tapbmag3)-0.6)+16*u(v(tapbmag4)-0.6))
by y 0 v = 0.891*(v(inp)-v(inn)) + v(wa)*tanh((v(tapap)-v(tapan))/0.05) + v(wb)*tanh((v(tapbp)-v(tapbn))/0.05)
rp y yp 1k
cp yp 0 10f
bp outp 0 v = v(vcc) - 0.15 + v(yp)/2
bn outn 0 v = v(vcc) - 0.15 - v(yp)/2
.ends summer

.subckt sampler inp inn ckp ckn outp outn ibias vcc vss
xload ibias vss bh_load
xff inp inn ckp ckn outp outn vcc bh_flipflop
.ends sampler

.subckt sampler_th inp inn ckp ckn thsign th0 th1 th2 th3 th4 outp outn ibias vcc vdd vss
xload ibias vss bh_load
bth th 0 v = 5e-3*(2*u(v(thsign)-0.6)-1)*(u(v(th0)-0.6)+2*u(v(th1)-0.6)+4*u(v(th2)-0.6)+8*u(v(th3)-0.6)+16*u(v(th4)-0.6))
bip ip 0 v = v(inp) - v(th)
xff ip inn ckp ckn outp outn vcc bh_flipflop
.ends sampler_th

.subckt dfe_chain e0p e0n o0p o0n ckp ckn e1p e1n e2p e2n e3p e3n o1p o1n o2p o2n o3p o3n ibias vcc vss
xload ibias vss bh_load
xe1 e0p e0n ckn ckp e1p e1n vcc bh_flipflop
xe2 e1p e1n ckp ckn e2p e2n vcc bh_flipflop
xe3 e2p e2n ckn ckp e3p e3n vcc bh_flipflop
xo1 o0p o0n ckp ckn o1p o1n vcc bh_flipflop
xo2 o1p o1n ckn ckp o2p o2n vcc bh_flipflop
xo3 o2p o2n ckp ckn o3p o3n vcc bh_flipflop
.ends dfe_chain

.subckt tap_mux e0p e0n e1p e1n e2p e2n e3p e3n o0p o0n o1p o1n o2p o2n o3p o3n ckp ckn
+ pos0 pos1 dp dn ibias vcc vdd vss
xload ibias vss bh_load
bsel0 s0 0 v = u(v(pos0)-0.6)
bsel1 s1 0 v = u(v(pos1)-0.6)
be e 0 v = (1-v(s1))*((1-v(s0))*(v(e0p)-v(e0n)) + v(s0)*(v(e1p)-v(e1n)))
+ + v(s1)*((1-v(s0))*(v(e2p)-v(e2n)) + v(s0)*(v(e3p)-v(e3n)))
bo o 0 v = (1-v(s1))*((1-v(s0))*(v(o0p)-v(o0n)) + v(s0)*(v(o1p)-v(o1n)))
+ + v(s1)*((1-v(s0))*(v(o2p)-v(o2n)) + v(s0)*(v(o3p)-v(o3n)))
* k = 2, 4 pass E while CKD is low; k = 3, 5 pass O while CKD is low
bhigh h 0 v = 0.5*(1+tanh((v(ckp)-v(ckn))/0.02))
bm m 0 v = (1-v(s0))*((1-v(h))*v(e) + v(h)*v(o)) + v(s0)*((1-v(h))*v(o) + v(h)*v(e))
xout m 0 dp dn vcc bh_buffer
.ends tap_mux

.subckt clk_rx ip in qp qn oip oin oqp oqn ibias vcc vss
xload ibias vss bh_load
xi ip in oip oin vcc bh_buffer
xq qp qn oqp oqn vcc bh_buffer
.ends clk_rx

.subckt phase_interp ip in qp qn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq
+ outp outn ibias vcc vdd vss
xload ibias vss bh_load
bnq nq 0 v = u(v(t0)-0.6)+u(v(t1)-0.6)+u(v(t2)-0.6)+u(v(t3)-0.6)+u(v(t4)-0.6)+u(v(t5)-0.6)+u(v(t6)-0.6)+u(v(t7)-0.6)+u(v(t8)-0.6)+u(v(t9)-0.6)+u(v(t10)-0.6)+u(v(t11)-0.6)+u(v(t12)-0.6)+u(v(t13)-0.6)+u(v(t14)-0.6)+u(v(t15)-0.6)
* slowed I and Q edges make the weighted sum interpolate
rip ip0 0 1
bip ip0 0 v = v(ip)-v(in)
rfi ip0 fi 1k
cfi fi 0 25f
bqp qp0 0 v = v(qp)-v(qn)
rfq qp0 fq 1k
cfq fq 0 25f
bsum s 0 v = (2*u(v(si)-0.6)-1)*(16-v(nq))*v(fi) + (2*u(v(sq)-0.6)-1)*v(nq)*v(fq)
xout s 0 outp outn vcc bh_buffer
.ends phase_interp

.subckt clk_buf inp inn outp outn ibias vcc vss
xload ibias vss bh_load
xb inp inn outp outn vcc bh_buffer
.ends clk_buf

.subckt cml_div2 ckp ckn ip in qp qn ibias vcc vss k=5 kf=2
xload ibias vss bh_load
* I follows the inverted Q while ckp is high, Q follows I while ckp is low
xm qn qp ckp ckn ip in vcc bh_latch
xs ip in ckn ckp qp qn vcc bh_latch
.ends cml_div2

.subckt cml_demux12 inp inn ckp ckn out0p out0n out1p out1n ibias vcc vss k=2 kf=2
xload ibias vss bh_load
* out0 takes the bit at ckp falling, out1 the one at ckp rising,
* and both change on ckp rising
xa1 inp inn ckn ckp ap an vcc bh_flipflop
xa2 ap an ckp ckn out0p out0n vcc bh_latch
xb inp inn ckp ckn out1p out1n vcc bh_flipflop
.ends cml_demux12

* Ramped ideal units, so that a power-up from zero can run without the bias block.
.subckt bh_bias_unit out vdd vss units=1
bunit vdd out i={units}*100u*min(max(v(vdd,vss)/1.1, 0), 1)
.ends bh_bias_unit

.subckt bias iref ibctle1 ibctle2 ibsum ibseven ibsodd ibsedgee ibsedgeo ibserr ibchain ibmuxa ibmuxb ibclkrx
+ ibpid ibpie ibbufd ibbufe ibdiv5 ibdiv25 ibdmxeven0 ibdmxeven1 ibdmxeven2 ibdmxodd0 ibdmxodd1 ibdmxodd2 ibdmxedgee ibdmxedgeo ibdmxerr vdd vss
rref iref vss 5k
xunitctle1 ibctle1 vdd vss bh_bias_unit units=5
xunitctle2 ibctle2 vdd vss bh_bias_unit units=5
xunitsum ibsum vdd vss bh_bias_unit units=3
xunitseven ibseven vdd vss bh_bias_unit units=2
xunitsodd ibsodd vdd vss bh_bias_unit units=2
xunitsedgee ibsedgee vdd vss bh_bias_unit units=2
xunitsedgeo ibsedgeo vdd vss bh_bias_unit units=2
xunitserr ibserr vdd vss bh_bias_unit units=2
xunitchain ibchain vdd vss bh_bias_unit units=5
xunitmuxa ibmuxa vdd vss bh_bias_unit units=2
xunitmuxb ibmuxb vdd vss bh_bias_unit units=2
xunitclkrx ibclkrx vdd vss bh_bias_unit units=3
xunitpid ibpid vdd vss bh_bias_unit units=2
xunitpie ibpie vdd vss bh_bias_unit units=2
xunitbufd ibbufd vdd vss bh_bias_unit units=2
xunitbufe ibbufe vdd vss bh_bias_unit units=2
xunitdiv5 ibdiv5 vdd vss bh_bias_unit units=2
xunitdiv25 ibdiv25 vdd vss bh_bias_unit units=2
xunitdmxeven0 ibdmxeven0 vdd vss bh_bias_unit units=2
xunitdmxeven1 ibdmxeven1 vdd vss bh_bias_unit units=2
xunitdmxeven2 ibdmxeven2 vdd vss bh_bias_unit units=2
xunitdmxodd0 ibdmxodd0 vdd vss bh_bias_unit units=2
xunitdmxodd1 ibdmxodd1 vdd vss bh_bias_unit units=2
xunitdmxodd2 ibdmxodd2 vdd vss bh_bias_unit units=2
xunitdmxedgee ibdmxedgee vdd vss bh_bias_unit units=2
xunitdmxedgeo ibdmxedgeo vdd vss bh_bias_unit units=2
xunitdmxerr ibdmxerr vdd vss bh_bias_unit units=2
.ends bias

.subckt cml_latch dp dn ckp ckn qp qn nbias vcc vss k=10 ll=0.9u
xl dp dn ckp ckn qp qn vcc bh_latch
.ends cml_latch
