.subckt dfe_chain e0p e0n o0p o0n ckp ckn e1p e1n e2p e2n e3p e3n o1p o1n o2p o2n o3p o3n ibias vcc vss  $ ibias 5 x 100 uA
xbias ibias vss cml_bias n=5  $ 7.6 mA of tails, base current 1/25 of ibias at beta 380

* CLOCK FOLLOWERS
* One pair per chain, so each follower output carries six latch clock bases.
xfe ckp ckn cke ckeb ibias vcc vss cml_follower k=4  $ 0.4 mA a side, 27 ps clock-to-Q at ss_hot
xfo ckp ckn cko ckob ibias vcc vss cml_follower k=4  $ same as the even chain

* EVEN CHAIN
* E1 and E3 capture on CKD falling, E2 on CKD rising.
xe1m e0p e0n cke ckeb e1mp e1mn ibias vcc vss cml_latch k=4 ll=2.65u  $ master drives only its slave, 750 ohm
xe1s e1mp e1mn ckeb cke e1p e1n ibias vcc vss cml_latch k=6 ll=1.67u  $ slave drives the next master and two muxes, 500 ohm
xe2m e1p e1n ckeb cke e2mp e2mn ibias vcc vss cml_latch k=4 ll=2.65u
xe2s e2mp e2mn cke ckeb e2p e2n ibias vcc vss cml_latch k=6 ll=1.67u
xe3m e2p e2n cke ckeb e3mp e3mn ibias vcc vss cml_latch k=4 ll=2.65u
xe3s e3mp e3mn ckeb cke e3p e3n ibias vcc vss cml_latch k=6 ll=1.67u

* ODD CHAIN
* O1 and O3 capture on CKD rising, O2 on CKD falling.
xo1m o0p o0n ckob cko o1mp o1mn ibias vcc vss cml_latch k=4 ll=2.65u  $ as the even chain
xo1s o1mp o1mn cko ckob o1p o1n ibias vcc vss cml_latch k=6 ll=1.67u
xo2m o1p o1n cko ckob o2mp o2mn ibias vcc vss cml_latch k=4 ll=2.65u
xo2s o2mp o2mn ckob cko o2p o2n ibias vcc vss cml_latch k=6 ll=1.67u
xo3m o2p o2n ckob cko o3mp o3mn ibias vcc vss cml_latch k=4 ll=2.65u
xo3s o3mp o3mn cko ckob o3p o3n ibias vcc vss cml_latch k=6 ll=1.67u
.ends dfe_chain
