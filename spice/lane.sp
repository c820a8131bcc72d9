* Receiver lane from pad to the eight 1.25 Gb/s CML outputs, with the edge and
* error samplers and their first demux stages as loads. Codes are static pins.

.subckt lane padp padn ckip ckin ckqp ckqn iref
+ boost10 boost11 boost12 boost20 boost21 boost22
+ tapapos0 tapapos1 tapasign tapamag0 tapamag1 tapamag2 tapamag3 tapamag4
+ tapbpos0 tapbpos1 tapbsign tapbmag0 tapbmag1 tapbmag2 tapbmag3 tapbmag4
+ thsign th0 th1 th2 th3 th4
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ ev0p ev0n ev1p ev1n ev2p ev2n ev3p ev3n od0p od0n od1p od1n od2p od2n od3p od3n
+ vcc vdd vss

* FRONT END
xterm padp padn inp inn vcc vss rx_term
xctle1 inp inn c1p c1n l1p l1n boost10 boost11 boost12 ibctle1 vcc vdd vss ctle_stage
xload1 l1p l1n vcc vss ctle_load_split
xctle2 c1p c1n c2p c2n l2p l2n boost20 boost21 boost22 ibctle2 vcc vdd vss ctle_stage
xload2 l2p l2n vcc vss ctle_load
xsum c2p c2n tapap tapan tapbp tapbn
+ tapasign tapamag0 tapamag1 tapamag2 tapamag3 tapamag4
+ tapbsign tapbmag0 tapbmag1 tapbmag2 tapbmag3 tapbmag4
+ sump sumn ibsum vcc vdd vss summer

* SAMPLERS
xseven sump sumn ckdp ckdn e0p e0n ibseven vcc vss sampler
xsodd sump sumn ckdn ckdp o0p o0n ibsodd vcc vss sampler
xsedgee sump sumn ckep cken xe0p xe0n ibsedgee vcc vss sampler
xsedgeo sump sumn cken ckep xo0p xo0n ibsedgeo vcc vss sampler
xserr sump sumn ckdp ckdn thsign th0 th1 th2 th3 th4 errp errn ibserr vcc vdd vss sampler_th

* FLOATING TAPS
xchain e0p e0n o0p o0n ckdp ckdn e1p e1n e2p e2n e3p e3n o1p o1n o2p o2n o3p o3n ibchain vcc vss dfe_chain
xmuxa e0p e0n e1p e1n e2p e2n e3p e3n o0p o0n o1p o1n o2p o2n o3p o3n ckdp ckdn
+ tapapos0 tapapos1 tapap tapan ibmuxa vcc vdd vss tap_mux
xmuxb e0p e0n e1p e1n e2p e2n e3p e3n o0p o0n o1p o1n o2p o2n o3p o3n ckdp ckdn
+ tapbpos0 tapbpos1 tapbp tapbn ibmuxb vcc vdd vss tap_mux

* CLOCKS
xclocks ckip ckin ckqp ckqn
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ ckdp ckdn ckep cken ibclkrx ibpid ibpie ibbufd ibbufe vcc vdd vss lane_clocks

* DIVIDERS
* One chain on CKD clocks every CML demux, edge and error ones too, so that
* no two dividers can wake up in different states. I changes on the clock's
* rising edge and Q on its falling edge.
xdiv5 ckdp ckdn k5ip k5in k5qp k5qn ibdiv5 vcc vss cml_div2
xdiv25 k5qp k5qn k25ip k25in k25qp k25qn ibdiv25 vcc vss cml_div2

* DEMUX
* Even data and error change at CKD rising, so their first stage takes Q of the
* 2.5 GHz divider, whose edges fall mid-way through the bit. Odd data takes I.
* Both second stages take Q of the 1.25 GHz divider, which switches near the
* first stage's falling clock.
xdmxeven e0p e0n k5qp k5qn k25qp k25qn ev0p ev0n ev1p ev1n ev2p ev2n ev3p ev3n
+ ibdmxeven0 ibdmxeven1 ibdmxeven2 vcc vss cml_demux14
xdmxodd o0p o0n k5ip k5in k25qp k25qn od0p od0n od1p od1n od2p od2n od3p od3n
+ ibdmxodd0 ibdmxodd1 ibdmxodd2 vcc vss cml_demux14
xdmxedgee xe0p xe0n k5qp k5qn xe0ap xe0an xe0bp xe0bn ibdmxedgee vcc vss cml_demux12
xdmxedgeo xo0p xo0n k5ip k5in xo0ap xo0an xo0bp xo0bn ibdmxedgeo vcc vss cml_demux12
xdmxerr errp errn k5qp k5qn erap eran erbp erbn ibdmxerr vcc vss cml_demux12

* BIAS
* One bias cell for each block's ibias pin, with as many 100 uA units as the block takes.
xbias iref ibctle1 ibctle2 ibsum ibseven ibsodd ibsedgee ibsedgeo ibserr ibchain ibmuxa ibmuxb
+ ibclkrx ibpid ibpie ibbufd ibbufe ibdiv5 ibdiv25 ibdmxeven0 ibdmxeven1 ibdmxeven2 ibdmxodd0 ibdmxodd1
+ ibdmxodd2 ibdmxedgee ibdmxedgeo ibdmxerr vdd vss bias
.ends lane

* Clock path, apart so that the lane bench can measure the interpolator's
* phase table on it alone.
.subckt lane_clocks ckip ckin ckqp ckqn
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ ckdp ckdn ckep cken ibclkrx ibpid ibpie ibbufd ibbufe vcc vdd vss
xclkrx ckip ckin ckqp ckqn cip cin cqp cqn ibclkrx vcc vss clk_rx
xpid cip cin cqp cqn dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ pdp pdn ibpid vcc vdd vss phase_interp
xpie cip cin cqp cqn et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ pep pen ibpie vcc vdd vss phase_interp
xbufd pdp pdn ckdp ckdn ibbufd vcc vss clk_buf
xbufe pep pen ckep cken ibbufe vcc vss clk_buf
.ends lane_clocks
