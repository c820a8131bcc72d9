* REFERENCE DIODE, n x 100 uA
* The block's ibias pin sinks n bias units here, and the pin becomes the tail bias line.
* Tails copy it at equal current density (m units of Nx=1 with w scaled), so the
* 114 mV of rppd degeneration sets the ratio and not the Vbe spread.
.subckt cml_bias ibias vss n=1
xq ibias ibias e vss npn13G2 Nx=1 m={n}
xr e vss vss rppd w={n*0.5u} l=2u
.ends cml_bias
