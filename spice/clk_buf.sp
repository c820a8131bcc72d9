.subckt clk_buf inp inn outp outn ibias vcc vss  $ ibias 2 x 100 uA
xbias ibias vss cml_bias n=2
xcbias ibias vss cap_cmim w=26u l=26u  $ 1 pF, quiet tail line

xqp outn inp e vss npn13G2 Nx=2  $ 3.2 mA at half the peak-fT density, low base resistance
xqn outp inn e vss npn13G2 Nx=2
xrtail e ctail vss rppd w=4u l=0.5u  $ 50 ohm, holds the tail Vce under 1.6 V at ff_cold
xtail ctail ibias vss cml_tail k=32
xrp vcc outp vss rppd w=2u l=0.45u  $ 94 ohm, 300 mV at 3.2 mA, 20-80 % near 16 ps into the CKD fan-out
xrn vcc outn vss rppd w=2u l=0.45u
.ends clk_buf
