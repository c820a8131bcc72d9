* TAIL, k x 100 uA
.subckt cml_tail c nbias vss k=10
xq c nbias e vss npn13G2 Nx=1 m={k}
xr e vss vss rppd w={k*0.5u} l=2u
.ends cml_tail
