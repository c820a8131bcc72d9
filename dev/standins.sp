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

.subckt ctle_stage inp inn outp outn boost0 boost1 boost2 ibias vcc vdd vss
xload ibias vss bh_load
bx x 0 v = v(inp)-v(inn)
cz x h 1p
rz h 0 106
bk k 0 v = 1.5*(u(v(boost0)-0.6)+2*u(v(boost1)-0.6)+4*u(v(boost2)-0.6))/7
by y 0 v = 0.794*(v(x) + v(k)*v(h))
rp y yp 1k
cp yp 0 12f
bp outp 0 v = 0.62*v(vcc) + 0.5*tanh(v(yp)/0.5)*0.5
bn outn 0 v = 0.62*v(vcc) - 0.5*tanh(v(yp)/0.5)*0.5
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

.subckt bias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23 ib24 ib25 ib26 ib27 ib28 ib29 ib30 ib31 ib32 ib33 ib34 ib35 ib36 ib37 ib38 ib39 ib40 ib41 ib42 ib43 ib44 ib45 ib46 ib47 ib48 ib49 ib50 ib51 ib52 ib53 ib54 ib55 ib56 ib57 ib58 ib59 ib60 ib61 ib62 ib63 ib64 vdd vss
rref iref vss 5k
i0 vdd ib0 100u
i1 vdd ib1 100u
i2 vdd ib2 100u
i3 vdd ib3 100u
i4 vdd ib4 100u
i5 vdd ib5 100u
i6 vdd ib6 100u
i7 vdd ib7 100u
i8 vdd ib8 100u
i9 vdd ib9 100u
i10 vdd ib10 100u
i11 vdd ib11 100u
i12 vdd ib12 100u
i13 vdd ib13 100u
i14 vdd ib14 100u
i15 vdd ib15 100u
i16 vdd ib16 100u
i17 vdd ib17 100u
i18 vdd ib18 100u
i19 vdd ib19 100u
i20 vdd ib20 100u
i21 vdd ib21 100u
i22 vdd ib22 100u
i23 vdd ib23 100u
i24 vdd ib24 100u
i25 vdd ib25 100u
i26 vdd ib26 100u
i27 vdd ib27 100u
i28 vdd ib28 100u
i29 vdd ib29 100u
i30 vdd ib30 100u
i31 vdd ib31 100u
i32 vdd ib32 100u
i33 vdd ib33 100u
i34 vdd ib34 100u
i35 vdd ib35 100u
i36 vdd ib36 100u
i37 vdd ib37 100u
i38 vdd ib38 100u
i39 vdd ib39 100u
i40 vdd ib40 100u
i41 vdd ib41 100u
i42 vdd ib42 100u
i43 vdd ib43 100u
i44 vdd ib44 100u
i45 vdd ib45 100u
i46 vdd ib46 100u
i47 vdd ib47 100u
i48 vdd ib48 100u
i49 vdd ib49 100u
i50 vdd ib50 100u
i51 vdd ib51 100u
i52 vdd ib52 100u
i53 vdd ib53 100u
i54 vdd ib54 100u
i55 vdd ib55 100u
i56 vdd ib56 100u
i57 vdd ib57 100u
i58 vdd ib58 100u
i59 vdd ib59 100u
i60 vdd ib60 100u
i61 vdd ib61 100u
i62 vdd ib62 100u
i63 vdd ib63 100u
i64 vdd ib64 100u
.ends bias

.subckt cml_latch dp dn ckp ckn qp qn nbias vcc vss k=10 ll=0.9u
xl dp dn ckp ckn qp qn vcc bh_latch
.ends cml_latch
