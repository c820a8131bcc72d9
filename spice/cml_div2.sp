* DIVIDE BY TWO
.subckt cml_div2 ckp ckn ip in qp qn ibias vcc vss k=5 kf=2 $ ibias 2 x 100 uA
xbias ibias vss cml_bias n=2  $ two units keep the tail base current under 1/25 of ibias at ss_hot
xdecouple ibias vss cap_cmim w=20u l=20u  $ about 0.6 pF, holds the bias line against clock kick through the tail junctions
xclock ckp ckn cfp cfn ibias vcc vss cml_follower k={kf}  $ 2 x 200 uA drives two latch clock pairs

* TOGGLE LOOP
* ip/in change on ckp rising and qp/qn on ckp falling, so Q lags I by one input half-period.
xmaster qn qp cfp cfn ip in ibias vcc vss cml_latch k={k} ll={(3000/k-70)/257*1u}  $ 500 uA, 600 ohm load for 300 mV, toggles past 20 GHz at ss_hot
xslave ip in cfn cfp qp qn ibias vcc vss cml_latch k={k} ll={(3000/k-70)/257*1u}
.ends cml_div2
