* 1:2 DEMUX WITH RETIMING
.subckt cml_demux12 inp inn ckp ckn out0p out0n out1p out1n ibias vcc vss k=2 kf=2 $ ibias 2 x 100 uA
xbias ibias vss cml_bias n=2  $ two units keep the tail base current under 1/25 of ibias at ss_hot
xdecouple ibias vss cap_cmim w=20u l=20u  $ about 0.6 pF, holds the bias line against clock kick through the tail junctions
xclock ckp ckn cfp cfn ibias vcc vss cml_follower k={kf}  $ 2 x 200 uA drives five latch clock pairs

* EARLY BIT, TAKEN ON CKP FALLING
xearly1 inp inn cfp cfn a1p a1n ibias vcc vss cml_latch k={k} ll={(3000/k-70)/257*1u}  $ 200 uA, 1.5 kohm load for 300 mV
xearly2 a1p a1n cfn cfp a2p a2n ibias vcc vss cml_latch k={k} ll={(3000/k-70)/257*1u}
xearly3 a2p a2n cfp cfn out0p out0n ibias vcc vss cml_latch k={k} ll={(3000/k-70)/257*1u}  $ retimes out0 onto ckp rising

* LATE BIT, TAKEN ON CKP RISING
xlate1 inp inn cfn cfp b1p b1n ibias vcc vss cml_latch k={k} ll={(3000/k-70)/257*1u}
xlate2 b1p b1n cfp cfn out1p out1n ibias vcc vss cml_latch k={k} ll={(3000/k-70)/257*1u}
.ends cml_demux12
