* CML primitives shared by the samplers, the DFE chain, the dividers and the demuxes

* REFERENCE DIODE, n x 100 uA
* The block's ibias pin sinks n bias units here, and the pin becomes the tail bias line.
* Tails copy it at equal current density (m units of Nx=1 with w scaled), so the
* 114 mV of rppd degeneration sets the ratio and not the Vbe spread.
.subckt cml_bias ibias vss n=1
xq ibias ibias e vss npn13G2 Nx=1 m={n}
xr e vss vss rppd w={n*0.5u} l=2u
.ends cml_bias

* TAIL, k x 100 uA
.subckt cml_tail c nbias vss k=10
xq c nbias e vss npn13G2 Nx=1 m={k}
xr e vss vss rppd w={k*0.5u} l=2u
.ends cml_tail

* CLOCK FOLLOWER PAIR
* Clock paths only: data enters every two-level stage at collector level.
.subckt cml_follower ip in op on nbias vcc vss k=4
xqp vcc ip op vss npn13G2 Nx=1
xqn vcc in on vss npn13G2 Nx=1
xtp op nbias vss cml_tail k={k}
xtn on nbias vss cml_tail k={k}
cwp op vss 4f  $ estimated wire load
cwn on vss 4f  $ estimated wire load
.ends cml_follower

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
