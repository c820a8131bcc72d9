* LATCH
* Transparent while ckp is high. dp/dn at collector level, ckp/ckn one Vbe lower.
* Load sized for 300 mV single-ended swing: rppd 70 + 257*l(um) ohm at w = 1 um.
.subckt cml_latch dp dn ckp ckn qp qn nbias vcc vss k=10 ll=0.9u
xq1 qn dp et vss npn13G2 Nx=1
xq2 qp dn et vss npn13G2 Nx=1
xq3 qn qp eh vss npn13G2 Nx=1
xq4 qp qn eh vss npn13G2 Nx=1
xq5 et ckp tail vss npn13G2 Nx=1
xq6 eh ckn tail vss npn13G2 Nx=1
xtail tail nbias vss cml_tail k={k}
xrp vcc qp vss rppd w=1u l={ll}
xrn vcc qn vss rppd w=1u l={ll}
cwp qp vss 5f  $ estimated wire load
cwn qn vss 5f  $ estimated wire load
.ends cml_latch

