* CLOCK FOLLOWER PAIR
* Clock paths only: data enters every two-level stage at collector level.
* The 120 mV drop under each output keeps the tail below vce_max at ff_cold.
.subckt cml_follower ip in op on nbias vcc vss k=4
xqp vcc ip op vss npn13G2 Nx=1
xqn vcc in on vss npn13G2 Nx=1
xrp op tp vss rppd w={k*0.25u} l=0.9u  $ 1.2 kohm / k, carries k x 100 uA
xrn on tn vss rppd w={k*0.25u} l=0.9u
xtp tp nbias vss cml_tail k={k}
xtn tn nbias vss cml_tail k={k}
cwp op vss 4f  $ estimated wire load
cwn on vss 4f  $ estimated wire load
.ends cml_follower
